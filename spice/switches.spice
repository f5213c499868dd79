* switches: steered ramp currents and switched hysteresis sink
.subckt switches VDD VSS PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH

* The three sources never stop. Each cascode drain is steered by a pair of
* small switches to RAMP or VTH, or to a dump at the far rail, so a CMP edge
* moves only a few fF at the cascode drain and the mirrors never restart.
* Switching at the cascode drain costs about 3 mV of headroom at 0.28 V
* and keeps the cascode drain off VTH.

* charge source I_C
* gm/ID 14 at L=2, tt_27: 0.195 uA/um, 16 um carries 3.2 uA
XMPU pu VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID about 15 at L=0.5, tt_27: 0.2 uA/um
XMPC yc VBPC pu VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/ID 14 at L=0.15, ss_m40: 3.0 uA/um, so 2 um holds yc near VSG = 1 V as a common gate
XMPR RAMP CMP yc VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VSS CMPB yc VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS mirror units
* I_D and I_H are each two W=4 L=2 halves in parallel (W=8 L=2 in all), so the
* four halves and the array's dummies can be drawn as one ABBA common centroid.
* gm/ID 18 at L=2, tt_27: 0.45 uA/um, 8 um carries 3.2 uA
XMDA xd VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB xd VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHA xh VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHB xh VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
* gm/ID about 20 at L=0.5, tt_27: 0.4 uA/um between the 18 and 22 points
XMDC yd VBNC xd VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHC yh VBNC xh VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* discharge steering
* gm/ID 6 at L=0.15, tt_27: 63 uA/um, so 1 um in triode drops about 3 mV
XMDR RAMP CMP yd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 6 to 10 at L=1, tt_27: 7.6 uA/um, a follower whose VGS with body
* effect parks yd near the upper trip point while dumping (0.82 V at tt)
XMDD VDD CMPB yd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis steering
* one narrow drain on VTH, 2 fF on the tap while CMP is low and 11 fF while high
XMHS VTH CMP yh VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHD VDD CMPB yh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down reset
* L=1 for low off leakage at 105 C
XMRS RAMP PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire load
Cw_ramp RAMP VSS 2f
Cw_vth VTH VSS 1f
Cw_yc yc VSS 1f
Cw_yd yd VSS 1f
Cw_yh yh VSS 1f
.ends switches
