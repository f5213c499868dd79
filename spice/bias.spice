* bias: beta multiplier, start-up and low-voltage cascode bias lines

.subckt bias VDD VSS PD PDB VBN VBNC VBP VBPC

* beta multiplier core
* gm/ID 14 at L=2, tt_27: 0.195 uA/um, 1.07 uA each
XMcorep1 core_gp core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcorep2 core_gn core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gm/ID 21 at L=1, tt_27: 0.27 uA/um, weak inversion for a PTAT current
XMcoren1 core_gn core_gn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight copies of XMcoren1, K = 8
XMcoren2a core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2b core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2c core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2d core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2e core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2f core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2g core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcoren2h core_gp core_gn core_src VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VT ln(8) over 70 kohm sets 1.07 uA, a third of the unit
XRcore core_src VSS VSS sky130_fd_pr__res_high_po w=0.69 l=147

* VBN reference, three core copies into a cascoded unit
XMnrefp1 VBN core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnrefp2 VBN core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnrefp3 VBN core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnrefc VBN VBNC nref_mid VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnrefu nref_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBNC generator, cascode-density diode on a resistor
XMncgenp VBNC core_gp VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode density 0.4 uA/um at L=0.5, gm/ID 17 at tt_27
XMncgend VBNC VBNC ncgen_src VSS sky130_fd_pr__nfet_01v8 W=2.67 L=0.5 ad=0.77 as=0.77 pd=5.92 ps=5.92
* 1.07 uA over 131 kohm puts the unit drain near 0.14 V
XRncgen ncgen_src VSS VSS sky130_fd_pr__res_high_po w=0.69 l=277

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

* VBPC generator, cascode-density diode under a resistor
* unit density 0.4 uA/um at L=2, about 1.07 uA
XMpcgenn VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.67 L=2 ad=0.77 as=0.77 pd=5.92 ps=5.92
* cascode density 0.2 uA/um at L=0.5, gm/ID 16 at tt_27
XMpcgend VBPC VBPC pcgen_src VDD sky130_fd_pr__pfet_01v8 W=5.33 L=0.5 ad=1.55 as=1.55 pd=11.24 ps=11.24
* 1.07 uA over 226 kohm puts the unit drain near VDD - 0.2 V
XRpcgen VDD pcgen_src VSS sky130_fd_pr__res_high_po w=0.69 l=480

* start-up
* The start node is precharged high in power-down and capacitively lifted
* by a supply ramp, and the running core discharges it through XMsense.
XMprecharge start PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCstart start VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMsense start core_gn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XMstart carries the kick current out of the core PMOS gate, and nothing once start is low
XMstart core_gp start start_src VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XMstartvbp and XMstartvbpc slew the heavily loaded PMOS lines while start is high
XMstartvbp VBP start start_src VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstartvbpc VBPC start start_src VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstartenable start_src PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XMpdcorep core_gp PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdcoren core_gn PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbnc VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdvbpc VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* line decoupling
* The core lines get only 50 fF, because a larger cap stores the start-up
* overshoot and stretches the core's recovery.
XCcorep core_gp VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCcoren core_gn VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCvbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCvbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCvbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCvbpc VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* estimated wire load
Cw_core_gp core_gp VSS 2f
Cw_core_gn core_gn VSS 2f
Cw_vbn VBN VSS 2f
Cw_vbnc VBNC VSS 2f
Cw_vbp VBP VSS 2f
Cw_vbpc VBPC VSS 2f
Cw_start start VSS 1f

.ends bias
