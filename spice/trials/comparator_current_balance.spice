* trial comparator, current balance at Y (not in the top level; the design notes give its loop-delay table)

.subckt comparator VDD VSS PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB

* tail, three PMOS units
XMT1 TAIL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 TAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 TAIL3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC1 S VBPC TAIL1 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC2 S VBPC TAIL2 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC3 S VBPC TAIL3 VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair, n-well tied to S
* two W=6 per side, 0.4 uA/um at 4.8 uA, the old pair's density (gm/ID 16.5 at ss_m40)
XM1A FP INP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1B FP INP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2A FN INN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2B FN INN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fold sinks, four NMOS units a side
* 12.8 uA a side against 9.6 uA of tail, so neither fold branch drops below one unit
XMSP1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP2 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP3 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSP4 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN1 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN3 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSN4 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold cascodes
* two unit cascodes a side, 0.5 uA/um at the 8 uA balance, fold nodes 0.13 to 0.22 V
XMCP1 OP VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCP2 OP VBNC FP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN1 Y VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCN2 Y VBNC FN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS mirror, current balance at Y
* 2 uA/um at L=0.5, strong inversion for a short mirror pole on OP
XMMP MP OP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMN MN OP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirror is cascoded so that both halves see the same drain voltage. Without
* it the offset at Y moves with the supply and shifts every decision.
* 1 uA/um at L=0.5, half the unit cascode's width to keep Y small
XMMPC OP VBPC MP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMNC Y VBPC MN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trip stage
* 6.4 uA/um at L=0.15, so Y trips near 0.74 V at tt, well above the fold cascode's drain floor.
* XMI1N runs at the same density, so the first gate trips where Z equals the rest level of Y.
XMZ ZC Y VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gated by PDB, keeps the swing of Z off the gate of XMZ
XMZC Z PDB ZC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load, four PMOS units under one unit cascode
* One cascode at 0.8 uA/um instead of four keeps about 20 fF of drain off Z.
XML1 ZL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 ZL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML3 ZL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML4 ZL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMLC Z VBPC ZL VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Y clamps
* Each closes a loop through XMZ only while Z sits away from the trip of the
* next gate, and carries the fold's surplus between Y and Z. Before each decision
* Y then rests near the trip of XMZ, and Z within about 0.3 V of the next gate's trip.
* Y above the trip: diode from Y into Z, on once Z falls a threshold below Y
XMKN Z Y Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Y below the trip: Z feeds Y once it rises a PMOS threshold above the fold node.
* The gate sits on FN, a sink's drain, so the onset is referred to VSS and stays above Y.
XMKP Y FN Z Z sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Near the trip both clamps carry almost nothing, and Y and Z alone form two
* integrators in a loop, which rings or chatters. XMRF keeps a conductance
* between them, so the loop stays damped. At balance no current flows in it,
* so Z sits at the rest level of Y and the decision point does not depend on it.
XMRF Y PDB Z VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output gates
* The first gate is three cascoded PMOS units over XMI1N, so it trips where
* XMI1N carries 9.6 uA whatever the supply. A series PMOS switch was dropped
* because it starved the feed of headroom at ss_cold, 1.62 V.
XMI1Q1 AQ VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1Q2 AQ VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1Q3 AQ VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMI1QC A VBPC AQ VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 6.4 uA/um, the density of XMZ
XMI1N A Z VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI1D A PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS-heavy, so its trip sits below half the supply
XMI2N CMPB A VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P CMPB A VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* drives the switches' steering gates and the clock gate
XMI3N CMP CMPB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3P CMP CMPB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down parking
* With the bias lines parked every unit is off. A is held low, so CMP is low and CMPB high.
XMPS S PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPY Y PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPZ Z PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
CwY Y VSS 8f
CwZ Z VSS 8f
CwS S VSS 5f
CwFP FP VSS 5f
CwFN FN VSS 5f
CwOP OP VSS 5f
CwA A VSS 5f

.ends comparator
