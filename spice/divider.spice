* threshold divider with rail-end trim segments
.subckt divider VDD VSS PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH

* String at mid code: 157.2 k top, 104.8 k bottom, R_TH 62.9 k, 6.9 uA at 1.8 V.
* A step is 1.2% of the leg at mid code (1.886 k top, 1.258 k bottom), so T is linear in code.
* Lengths from R = 525 + 471 l ohm for w = 0.69 (head included), tt 27 C.

* top leg, TRIM0 beside VDD
* The top leg sits in an n-well tied to VDD, so its body capacitance goes to VDD. Over the
* substrate the whole string's capacitance went to VSS, and a rail step then pulled VTH 2.5% of
* the step under its division for 5 to 40 ns, inside the comparator's decisions.
XRT0 VDD t1 VDD sky130_fd_pr__res_high_po w=0.69 l=2.89
XRT1 t1 t2 VDD sky130_fd_pr__res_high_po w=0.69 l=6.89
XRT2 t2 t3 VDD sky130_fd_pr__res_high_po w=0.69 l=14.90
XRT3 t3 t4 VDD sky130_fd_pr__res_high_po w=0.69 l=30.92
XRT4 t4 t5 VDD sky130_fd_pr__res_high_po w=0.69 l=62.96
XRT5 t5 t6 VDD sky130_fd_pr__res_high_po w=0.69 l=127.0
XRTa t6 t7 VDD sky130_fd_pr__res_high_po w=0.69 l=103.7
XRTb t7 VTH VDD sky130_fd_pr__res_high_po w=0.69 l=103.7

* top trim switches
* W=32 L=0.15: about 75 ohm at ss -40 C. At W=8 their on-resistance moved R_TH at code 32
* by 0.82% between 1.62 and 1.98 V at ss -40 C.
XMT0 t1 TRIMB0 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT1 t2 TRIMB1 t1 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT2 t3 TRIMB2 t2 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT3 t4 TRIMB3 t3 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT4 t5 TRIMB4 t4 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT5 t6 TRIMB5 t5 VDD sky130_fd_pr__pfet_01v8 W=32 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bottom leg, power-down switch then TRIM0 beside VSS
XRBb VTH b7 VSS sky130_fd_pr__res_high_po w=0.69 l=68.7
XRBa b7 b6 VSS sky130_fd_pr__res_high_po w=0.69 l=68.7
XRB5 b6 b5 VSS sky130_fd_pr__res_high_po w=0.69 l=84.3
XRB4 b5 b4 VSS sky130_fd_pr__res_high_po w=0.69 l=41.6
XRB3 b4 b3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.25
XRB2 b3 b2 VSS sky130_fd_pr__res_high_po w=0.69 l=9.57
XRB1 b2 b1 VSS sky130_fd_pr__res_high_po w=0.69 l=4.23
XRB0 b1 b0 VSS sky130_fd_pr__res_high_po w=0.69 l=1.556

* bottom trim switches
* W=16 L=0.15: nfet ID/W at full gate drive is about 3x the pfet's
XMB0 b1 TRIM0 b0 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB1 b2 TRIM1 b1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2 b3 TRIM2 b2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB3 b4 TRIM3 b3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB4 b5 TRIM4 b4 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB5 b6 TRIM5 b5 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down cut
* W=16 L=0.15: about 50 ohm, 0.05% of the bottom leg
XMPD b0 PDB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* trim gate inverters for the top switches
XMI0n TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI0p TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI1n TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1p TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI2n TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI2p TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3n TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3p TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI4n TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4p TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI5n TRIMB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI5p TRIMB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap balance
* Both halves are MIM, so the fast division of a rail step follows the capacitor corner. The split
* is set so that VTH takes the same share of a rail step as RAMP does with CMP high, from 0.5 to
* 40 ns after it, with the top leg's body capacitance and the comparator's input counted.
XCVU VTH VDD sky130_fd_pr__cap_mim_m3_1 w=4.18 l=4.18
XCVD VTH VSS sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

* estimated wire load
Cw_vth VTH VSS 3f

.ends divider
