* trial comparator, a PMOS second stage between VSS-referred clamps like the adopted one, with capacitive positive feedback from Z to X (not in the top level; the design notes give its loop-delay table)

.subckt comparator VDD VSS PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB

* tail, 2 PMOS units and their cascodes, 6.4 uA
XMT1 tail1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 tail2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC1 S VBPC tail1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC2 S VBPC tail2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* The n-well is tied to S, so the threshold does not rise at the top of the input range.
* two W=8 per side, gm/ID 18 at L=0.35, ss_m40: 0.20 uA/um, VSG 0.5 V
XM1A FP INP S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B FP INP S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A FN INN S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B FN INN S S sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold sinks, 3 NMOS units per side, 9.6 uA
* The cascodes carry 6.4 uA at balance and 3.2 uA at least, so neither side starves.
XMSP1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP2 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP3 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN1 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN3 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes of the unit, 0.40 uA/um at balance
XMCP1 D VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP2 D VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN1 X VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN2 X VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage load
* gm/ID 13 at L=0.5, tt_27: 0.80 uA/um, the density of XMP2
XMLD D D VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLX X D VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* 0.80 uA/um like XMLD, so it trips with X at the load's balanced level
XMP2 Y X feed VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* source feed, 6 PMOS units in triode at rest
* They limit XMP2 to 19.2 uA, so XMCH can never push more into FN than the sinks take.
* Without the limit a low X let Y lift FN above S, and the pair conducted in reverse and held.
XMF1 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF2 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF3 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF4 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF5 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF6 feed VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load, 4 NMOS units, 12.8 uA
XMYU1 yc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYU2 yc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYU3 yc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMYU4 yc VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one cascode for both units keeps the drain load on Y small
XMYC Y VBNC yc VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* third stage
* gm/ID 14 at L=0.5, tt_27: 3.2 uA/um, trips with Y near 0.74 V
XMN3 Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load, 2 PMOS units, 6.4 uA
XMZU1 zc VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMZU2 zc VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMZC Z VBPC zc VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* swing clamps
* Y rests on either clamp, both set from VSS, and each returns the first stage's surplus
* so X rests near the trip. XMCL passes it from X into Y once Y falls to VBNC less a
* threshold, which stays below X at every corner. XMCH passes it from Y into FN once Y
* rises a PMOS threshold above VSS, which starves the X cascode.
* gm/ID 17 at L=0.5 with the full tail, 1.6 uA/um
XMCL X VBNC Y VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate on VSS and well on Y, so no body effect
XMCH FN VSS Y Y sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Z clamp
* A long diode holds Z near 1.3 V, so the falling decision does not start from a level
* that moves with VDD.
XMZD Z Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverters
* The first trips at 0.6 to 0.7 V, inside the swing of Z from VSS to its clamp. A weaker
* pull-up tripped lower but left ZB slow to rise on the falling decision.
* The switches get CMP one stage ahead of CMPB.
XMI1N ZB Z VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1P ZB Z VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N CMP ZB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI2P CMP ZB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI3N CMPB CMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3P CMPB CMP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* positive feedback
* Z moves with X, so a few fF from Z back to X push X on once the decision reaches Z.
* On either rest Z is held, by XMN3 or by XMZD, which opens the loop, and being
* capacitive it adds no static hysteresis.
XCF X Z sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* power-down parking
* X is pulled to VDD and Y and Z to VSS, which stops XMP2 and holds CMP low
XMPS S PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPX X PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPY Y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ Z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cw_x X VSS 8f
Cw_y Y VSS 8f
Cw_s S VSS 5f
Cw_fp FP VSS 5f
Cw_fn FN VSS 5f
Cw_d D VSS 5f
Cw_z Z VSS 5f
Cw_zb ZB VSS 5f

.ends comparator
