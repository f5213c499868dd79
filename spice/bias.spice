* bias: beta multiplier, start-up and low-voltage cascode bias lines

.subckt bias VDD VSS PD PDB VBN VBNC VBP VBPC

* beta multiplier core
* gm/ID 14 at L=2, tt_27: 0.195 uA/um, 1.07 uA each
XMcorep1 core_gp core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcorep2 core_pd core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.53 uA/um at L=0.5, kept narrow to hold its drain and overlap capacitance off core_gn
XMcorepc core_gn core_pc core_pd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 21 at L=1, tt_27: 0.27 uA/um, weak inversion for a PTAT current
XMcoren1 core_gn core_gn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight copies of XMcoren1, K = 8
XMcoren2a core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2b core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2c core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2d core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2e core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2f core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2g core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2h core_kd core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.27 uA/um at L=0.5, gm/ID 19 at tt_27
XMcorenc core_gp core_nc core_kd VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 66 kohm with the heads for 1.07 uA, a third of the unit
XRcore core_src VSS VSS sky130_fd_pr__res_high_po w=0.69 l=137

* core cascode gates
* The core cascodes take their gates from narrow long diodes fed by the core, not
* from VBNC and VBPC. A density offset holds at low current, so no starved state is left.
* gm/ID 14 at L=2, tt_27: 0.18 uA/um, half a core branch
XMncorep core_nc core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gm/ID 6 at L=4 scaled to L=8, tt_27: 1.3 uA/um, K-side drains 0.16 V over core_src at ss_cold
XMncored core_nc core_nc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm/ID 21 at L=1, tt_27: 0.27 uA/um, half a core branch
XMpcoren core_pc core_gn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 7 at L=4 scaled to L=8, tt_27: 1.3 uA/um, core PMOS drain 0.23 V below VDD at ss_cold
XMpcored core_pc core_pc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VBN reference, three core copies into a cascoded unit
XMnrefp1 nref_feed core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnrefp2 nref_feed core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnrefp3 nref_feed core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.53 uA/um at L=0.5, gm/ID 14 at tt_27, the density of XMcorepc
XMnrefpc VBN core_pc nref_feed VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnrefc VBN VBNC nref_mid VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnrefu nref_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBNC generator
XMncgenp ncgen_feed core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 0.53 uA/um at L=0.5, gm/ID 14 at tt_27
XMncgenpc VBNC core_pc ncgen_feed VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 8 at L=4, tt_27: 1.8 uA/um, unit NMOS drain 0.14 V at ss_cold
XMncgend VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=4 ad=0.17 as=0.17 pd=1.78 ps=1.78

* VBP reference, two cascoded NMOS units into two cascoded PMOS units
* The reference runs at two units because VBP carries about 3 pF of unit gates,
* and one unit of gm settles it too slowly at ss_cold.
XMprefnu pref_nmid VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprefnc VBP VBNC pref_nmid VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprefc VBP VBPC pref_pmid VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMprefu pref_pmid VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMprefnub pref_nmidb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprefncb VBP VBNC pref_nmidb VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMprefcb VBP VBPC pref_pmidb VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMprefub pref_pmidb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VBPC generator
* unit density 0.4 uA/um at L=2, about 1.07 uA
XMpcgenn pcgen_feed VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.67 L=2 ad=0.77 as=0.77 pd=5.92 ps=5.92
XMpcgennc VBPC VBNC pcgen_feed VSS sky130_fd_pr__nfet_01v8 W=2.67 L=0.5 ad=0.77 as=0.77 pd=5.92 ps=5.92
* gm/ID 8 at L=4, tt_27: 0.43 uA/um, unit PMOS drain 0.13 V below VDD at ss_cold
XMpcgend VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=4 ad=0.73 as=0.73 pd=5.58 ps=5.58

* start-up
* The start node is precharged high in power-down and capacitively lifted
* by a supply ramp, and the running core discharges it through XMsense.
XMprecharge start PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCstart start VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMsense start core_gn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMstart carries the kick current out of the core PMOS gate, and nothing once start is low
XMstart core_gp start start_src VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The PMOS cascode gates and VBP are pulled down while start is high. Their
* diode loads have no series resistor and recover quickly from the overshoot.
* L=2 at minimum width, a weak pull like XMstart
XMstartpc core_pc start start_src VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L=0.5 and W=2 slew VBP across its 3 pF within the start pulse
XMstartvbp VBP start start_src VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstartvbpc VBPC start start_src VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* carries the summed pulls of the start leg
XMstartenable start_src PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBNC is lifted by a follower while start is high, because its generator alone
* slews the line too slowly and VBN overshoots while the reference cascode is starved.
* 1 um at L=0.5, a few uA into VBNC while start is high
XMstartvbnc start_feed start VBNC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstartfeed start_feed PDB VDD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XMpdcorep core_gp PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdcoren core_gn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdcorepc core_pc PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdcorenc core_nc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbnc VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbpc VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line decoupling
XCcorep core_gp VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcoren core_gn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCcorepc core_pc VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCcorenc core_nc VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCvbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCvbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCvbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire load
Cw_core_gp core_gp VSS 2f
Cw_core_gn core_gn VSS 2f
Cw_core_pc core_pc VSS 1f
Cw_core_nc core_nc VSS 1f
Cw_vbn VBN VSS 2f
Cw_vbnc VBNC VSS 2f
Cw_vbp VBP VSS 2f
Cw_vbpc VBPC VSS 2f
Cw_start start VSS 1f
Cw_start_feed start_feed VSS 1f

.ends bias
