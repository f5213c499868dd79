* switches: steered ramp currents and switched hysteresis sink
.subckt switches VDD VSS PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE

* I_C and I_D come from local mirrors at lower gm/ID and larger area rather than from
* VBP and VBN, whose reference units run near gm/ID 18 and carry 1 to 1.5% of current
* mismatch each. I_C / I_D then depends only on the groups XMPC, XMPR, XMNR and XMND,
* and k only on XMNH against XMND. VBP and VBPC are left unconnected inside.

* feed, a copy of the bias block's NMOS unit
XMFU xf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFC gp VBNC xf VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS mirror, one array of six W=14 L=17 halves in the order D C R R C D
* gm/ID 8 at tt_27, 1.6 uA a half, Vdsat 0.21 V. The C and R groups set I_C / I_D mismatch, and
* at four times the first cut's area the pfets' share of it is halved. Their 12 pF on gp is
* precharged at enable. gp sits about 0.29 V above VSS at ss_m40, 1.62 V, enough for the cascoded
* feed. XMPS and XMPD act as common-gate cascodes with their gates at VSS, so the units need no
* cascode of their own.
XMPDA gp gp VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=17 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPDB gp gp VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=17 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPCA yc gp VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=17 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPCB yc gp VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=17 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPRA yr gp VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=17 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPRB yr gp VDD VDD sky130_fd_pr__pfet_01v8 W=14 L=17 ad=4.06 as=4.06 pd=28.58 ps=28.58

* NMOS reference, self-biased cascode
* The drop across XRNC sets the unit drains 15 to 20 mV above their Vdsat (0.15 V at tt).
* Its tempco and the PTAT current raise the drains with Vdsat at 105 C.
XRNC gc gu VSS sky130_fd_pr__res_high_po w=0.69 l=87
XMNRC gu gc sr VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* series replica of XMDS and XMHS, so all three unit drains sit one switch drop below their cascodes
XMNRS sr VDD xr VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS mirror, one array of six W=10.5 L=14 halves in the order R D H H D R
* gm/ID 13 at tt_27, 1.6 uA a half, Vdsat 0.13 V. A lower gm/ID would not leave the cascode
* saturated at 0.28 V at ff, 105 C, 1.62 V. Twice the first cut's area; more gate on gu than this
* makes the rail-step error of gc worse.
XMNRA xr gu VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=14 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMNRB xr gu VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=14 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMNDA xd gu VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=14 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMNDB xd gu VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=14 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMNHA xh gu VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=14 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMNHB xh gu VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=14 ad=3.045 as=3.045 pd=21.58 ps=21.58

* charge steering
* gm/ID 14 at L=0.15, ss_m40: 3.0 uA/um, so 2 um holds yc near VSG = 1 V while dumping
XMPS RAMP CMP yc VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VSS CMPB yc VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of XMPS, so XMPR sees the drain voltage of XMPC
* Without it I_C / I_D read -0.7% at ss_m40 from the PMOS units' output conductance.
XMPRS gc VSS yr VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge steering below two cascodes
* I_D is switched at the unit drain like I_H. RAMP then sees one cascode drain in both
* phases, and no dump node that swings with VDD is let onto RAMP at a reversal.
* gm/ID 6 at L=0.15, tt_27: 63 uA/um, so 1 um in triode drops about 3 mV
XMDS sdd CMP xd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 20 at L=0.5, tt_27: 0.4 uA/um, Vdsat 0.06 V
XMNDC RAMP gc sdd VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDD sdx CMPB xd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDDC VDD gc sdx VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hysteresis steering below two cascodes
* I_H is switched at the unit drain between a cascode to VTH and one to VDD, so xh
* stays put, and VTH sees one cascode drain in both phases.
XMHS sh CMP xh VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC VTH gc sh VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHD sd CMPB xh VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHDC VDD gc sd VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror line decoupling
* A rail step must leave each line's gate drive alone within 0.25% of the current, so each line carries
* some 300 to 600 times the capacitance that it keeps to the other rail, to CMP and to CMPB. Gate
* capacitors at L=10, 8.3 fF/um2 in inversion, four times the MIM density. gu carries 7 pF of mirror
* gates and gets none, since more on gu alone makes gc's error worse.
* gp: two units beside 12 pF of mirror gates
XCP1 VDD gp VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP2 VDD gp VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gc: seven units, about 5.5 pF to VSS
XCC1 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC2 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC3 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC4 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC5 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC6 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC7 VSS gc VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* line precharge
* The decoupled lines would slew for 3 to 4 us on the mirrors' own 3.2 uA. While PRE is high (the
* clock hold-off, which starts once the bias runs) each line is tied to a replica at 16 times the
* current, then let go. The replicas run at L=2 instead of the mirrors' 17 and 14. XQND is 1.4
* times the scaled width, because at the scaled width it left gu 20 to 24 mV high at every corner.
* gp, gu and gc are let go within about 6 mV of their settled levels, 16 mV at ff_hot.
XQIN preb PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQIP preb PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* gp replica, 16 x (W/L of XMPDA and XMPDB), fed by 16 units of XMFU since the kit bins no
* nfet_01v8 over W=100
XQPD gpr gpr VDD VDD sky130_fd_pr__pfet_01v8 W=52.7 L=2 ad=15.28 as=15.28 pd=106 ps=106
XQFS gpr PRE qf VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU1 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU2 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU3 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU4 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU5 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU6 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU7 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU8 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU9 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU10 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU11 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU12 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU13 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU14 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU15 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQFU16 qf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gu and gc replica, 16 x the reference leg, XRNC scaled to a sixteenth with its heads counted
XQPC gcr gpr VDD VDD sky130_fd_pr__pfet_01v8 W=52.7 L=2 ad=15.28 as=15.28 pd=106 ps=106
XQR gcr gur VSS sky130_fd_pr__res_high_po w=1.41 l=9.1
XQND gur gur VSS VSS sky130_fd_pr__nfet_01v8 W=66 L=2 ad=19.14 as=19.14 pd=132.6 ps=132.6
* transmission gates, about 2 kohm at ss, -40 C with the lines near 0.8 V
XQTPN gp PRE gpr VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQTPP gp preb gpr VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQTUN gu PRE gur VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQTUP gu preb gur VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQTCN gc PRE gcr VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQTCP gc preb gcr VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down
* L=1 for low off leakage at 105 C
XMRS RAMP PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPG gp PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNG gc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNU gu PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends switches
