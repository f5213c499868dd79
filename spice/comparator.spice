* comparator: folded lvt PMOS pair, PMOS second stage between VSS-referred clamps, NMOS third stage

.subckt comparator VDD VSS PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB

* tail, two PMOS units
XMT1 TAIL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 TAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC1 S VBPC TAIL1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC2 S VBPC TAIL2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* The n-well is tied to S. With the well at VDD the body effect would leave the tail
* cascode out of saturation at the upper trip point at ss, -40 C.
* two W=8 per side, 0.2 uA/um at balance, gm/ID 16 at L=0.35, tt_27
XM1A FP INP S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B FP INP S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A FN INN S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B FN INN S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold sinks, four NMOS units a side
* Four units against a two-unit tail leave each cascode at least two units, which keeps
* the pole at FN well above the high clamp's loop crossover at ss, -40 C.
XMSP1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP2 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP3 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP4 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN1 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN3 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN4 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold cascodes
* three unit cascodes a side, fold nodes 0.14 to 0.24 V over the corners
XMCP1 D VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP2 D VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP3 D VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN1 X VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN2 X VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN3 X VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage PMOS mirror, cascoded
* L=0.15 for a low VSG, which keeps X above Y's low clamp at ss, -40 C, 1.62 V.
* The cascodes make X a high-impedance node, so XM2's larger VSD costs well under
* a millivolt at the input.
* 2.4 uA/um at balance, gm/ID 12, tt_27
XMLD DM D VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLX XM D VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDC D VBPC DM VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLXC X VBPC XM VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, three NMOS units as load
* 2.4 uA/um, the density of XMLD, so it trips at X's balanced level
XM2 Y X VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY1 YM1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMY2 YM2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMY3 YM3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYC1 Y VBNC YM1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYC2 Y VBNC YM2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYC3 Y VBNC YM3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clamp reference, one PMOS unit into a clamp replica over a third-stage replica
XMRU RU VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRUC VCL VBPC RU VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 0.2 uA/um, so XMCL carries under 0.1 uA with Y at the trip against 6.4 uA at rest
XMRC1 VCL VCL VREF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRC2 VCL VCL VREF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one unit at the density of XM3
XMR3 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* low clamp
* Y rests under the trip while X's surplus flows into it, drawn from the mirror's
* cascode source rather than from X. At ss, -40 C, 1.62 V X sits within 40 mV of Y
* near the trip, and a clamp from X itself then joined X to Y in triode, which made
* the decisions there follow VDD; XM stays 0.5 V or more above Y at every corner.
XMCL XM VCL Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* high clamp
* a diode from Y into the fold node, on about 0.2 V over the trip
XMCH Y Y FN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* FN guard
* Without it the diode can lift FN past S at power-up, and a state with the pair
* reversed and the mirror off then holds. Far below threshold at FN's normal level.
XMFC FN FN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor, about 3 fF
* The high clamp's loop through Y, FN and X kept a limit cycle at ss, -40 C, 1.98 V
* without it, because its three poles lie close together.
XCM X Y sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* mirror balance, about 6.5 fF
* X carries more capacitance to VSS-side nodes than D (the Miller capacitor, the fold cascodes' and
* clamps' wiring). On a rail step inside a decision the mirror then left X short of charge, XM2
* conducted harder and Y ran ahead. A plate on D evens the two sides. A larger one slows D and
* raises X's overshoot.
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* third stage
* 1.07 uA/um at L=0.15, gm/ID 20, tt_27, three copies of XMR3
XM3A ZC Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3B ZC Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3C ZC Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode on VCL
* Its gate is on VCL rather than PDB, so ZC sits near VREF at every supply. On a gate
* that follows VDD the short XM3's drain-induced barrier lowering moved Y's trip with
* the supply. VCL is pulled low in power-down, which also opens this path.
XM3K Z VCL ZC VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* third-stage load, three PMOS units under one cascode
* One cascode takes two thirds of the cascode drain capacitance off Z, the slowest node.
XMZ1 ZM VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMZ2 ZM VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMZ3 ZM VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMZC Z VBPC ZM VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output inverters
XMI1N CMPB Z VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P CMPB Z VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI2P CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* power-down parking
* X and D are pulled high, so XM2 is off; Y, Z, VCL and S are pulled low.
XMPX X PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD D PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPY Y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPZ Z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPC VCL PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS S PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
