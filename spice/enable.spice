* enable input, power-down drivers and clock buffer
.subckt enable VDD VSS EN CMP PD PDB CLK PRE VBN

* Schmitt trigger, output high while EN is low
* thresholds 0.90 and 0.61 V at tt, 0.89 and 0.40 V at ss -40 C 1.62 V
XMS1 sp EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 schmitt EN sp VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 schmitt EN sn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 sn EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feedback pair sets the hysteresis, 0.42/1 for about 0.3 V at 1.8 V
XMS5 sp schmitt VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS6 sn schmitt VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PD and PDB drivers
* They switch every power-down gate of the IP, about 0.3 pF, so 2 and 4 um fingers
XMD1n PDB schmitt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1p PDB schmitt VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2n PD PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2p PD PDB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock hold-off after enable
* The comparator can give CMP a 2 ns pulse some 15 ns after its release, with RAMP near 0 V and
* VTH still settling, so the clock gate opens only when ready rises. The same interval is the
* switches' line precharge (PRE), which needs the bias up. So hold is set to VDD in power-down and
* discharged by one VBN unit, and the hold-off starts only once the bias runs, after EN or late on
* a supply ramp alike. VBP would not serve, since the bias's start-up pulls it down. The unit draws
* nothing in power-down or once hold reaches VSS, and XCH to VDD keeps hold high through a ramp.
* ready only falls 5 to 10 ns after PD, so PDB stays on the gate and still cuts CLK at once when
* EN falls.
* 1.1 pF from VDD to 0.41 VDD on one unit holds CLK 196 ns after EN at tt, 135 ns at ff_hot and
* 336 ns at ss_cold
XMHU hold VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCH hold VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* reset, takes hold to VDD within 10 ns of PD, so a short low on EN restarts the full hold-off
XMHr hold PDB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* long channels keep the crowbar current of the slow input ramp under 5 uA
XMH1n holdb hold VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH1p holdb hold VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMH2n holdr holdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH2p holdr holdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH3n ready holdr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH3p ready holdr VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* line precharge, NOR of PD and ready
XMP1p pm PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2p PRE ready pm VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1n PRE PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2n PRE ready VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clock gate, NAND of CMP, PDB and ready
* CMP on top at 2 um and 4 um under it make the stack as strong as two 2 um devices, so the gate node
* edge stays near 0.3 ns into the buffer's 25 fF and CMP sees no extra load
XMG1 gate CMP gn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2 gn PDB gr VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG5 gr ready VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3 gate CMP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4 gate PDB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeps the gate node static while ready is low, it never has to be fast
XMG6 gate ready VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer into 0.2 pF
* 4/8 um for edges under 1 ns at ss -40 C
XMBn CLK gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBp CLK gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
Cw_pd PD VSS 20f
Cw_pdb PDB VSS 20f
Cw_clk CLK VSS 10f
Cw_ready ready VSS 5f
Cw_pre PRE VSS 15f

.ends enable
