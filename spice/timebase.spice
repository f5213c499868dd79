* 5 MHz trimmed relaxation oscillator
.subckt timebase VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK

Xbias VDD VSS PD PDB VBN VBNC VBP VBPC bias
Xdivider VDD VSS PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
Xcomparator VDD VSS PD PDB VBP VBPC VBN VBNC RAMP VTH CMP CMPB comparator
Xswitches VDD VSS PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE switches
Xenable VDD VSS EN CMP PD PDB CLK PRE VBN enable

* timing capacitor, 0.4 of C_T to VDD with the RAMP parasitics counted
* top plates on RAMP so the bottom plates' substrate capacitance sits on the rails
* C_T is 1.43 pF, which centres the mid-code frequency on its spread over the corners and crossings
XCup RAMP VDD sky130_fd_pr__cap_mim_m3_1 w=13.52 l=20
XCdn RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=20.33 l=20

* estimated wire loads
Cw_ramp RAMP VSS 4f
Cw_cmp CMP VSS 4f
Cw_cmpb CMPB VSS 3f

.ends timebase
