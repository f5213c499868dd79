* comparator: lvt PMOS pair, clamped first stage, NMOS second stage, two inverters

.subckt comparator VDD VSS PD PDB VBP VBPC VBN INP INN CMP CMPB

* tail, five PMOS units
* unit gm/ID 14 at L=2, tt_27: 0.2 uA/um
XMT1 TAIL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 TAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 TAIL3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT4 TAIL4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT5 TAIL5 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode gm/ID 16 at L=0.5, tt_27, and 20 at ss_m40: 0.2 uA/um
XMTC1 S VBPC TAIL1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC2 S VBPC TAIL2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC3 S VBPC TAIL3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC4 S VBPC TAIL4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC5 S VBPC TAIL5 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* The n-well of the pair is tied to S. With the well at VDD the threshold
* rises by about 0.2 V at the top of the input range and the tail cascode
* leaves saturation at ss_cold.
* two W=8 per side, gm/ID 16.5 at L=0.35, ss_m40: 0.4 uA/um, VSG 0.55 V
XM1A X INP S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B X INP S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A D2 INN S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B D2 INN S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage mirror load
* gm/ID 16 at L=0.5, tt_27: 2 uA/um, the same density as XM6
XM3 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 X D2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* swing clamps from Y back to X
* Each conducts only while Y sits near a rail and returns the first stage's
* surplus current to X, so X rests within about 0.25 V of the second stage's
* trip point. Both close a negative loop through XM6.
* passes the full tail near VGS = VBN, gm/ID 18 at L=0.5, tt_27: 1.37 uA/um
XMCN X VBN Y VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* passes the full tail at VSG 1.1 V, gm/ID 10 at L=0.5, tt_27: 2.2 uA/um
XMCP X VBPC Y VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* gm/ID 16 at L=0.5, tt_27: 2 uA/um, trips with X at the mirror's own VGS
XM6 YC X VSS VSS sky130_fd_pr__nfet_01v8 W=11.2 L=0.5 ad=3.25 as=3.25 pd=22.98 ps=22.98
* cascode gated by PDB, gm/ID 16 at L=0.15, tt_27: 5.6 uA/um
XM6C Y PDB YC VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second-stage load, seven PMOS units
XML1 LOAD1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 LOAD2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML3 LOAD3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML4 LOAD4 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML5 LOAD5 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML6 LOAD6 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML7 LOAD7 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC1 Y VBPC LOAD1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC2 Y VBPC LOAD2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC3 Y VBPC LOAD3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC4 Y VBPC LOAD4 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC5 Y VBPC LOAD5 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC6 Y VBPC LOAD6 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC7 Y VBPC LOAD7 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output inverters
* minimum length, PMOS twice the NMOS width for a trip point near VDD/2
XMI1N CMPB Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P CMPB Y VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI2P CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power-down parking
* S, X and Y are pulled to VSS, which cuts the pair off and holds CMP low
XMPS S PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPX X PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPY Y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends comparator
