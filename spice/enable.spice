* enable input, power-down drivers and clock buffer
.subckt enable VDD VSS EN CMP PD PDB CLK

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

* clock gate, NAND of CMP and PDB
* 2 um series fingers so the gate node edge stays near 0.3 ns into the buffer's 25 fF
XMG1 gate CMP gn VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG2 gn PDB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3 gate CMP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4 gate PDB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer into 0.2 pF
* 4/8 um for edges under 1 ns at ss -40 C
XMBn CLK gate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBp CLK gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
Cw_pd PD VSS 20f
Cw_pdb PDB VSS 20f
Cw_clk CLK VSS 10f

.ends enable
