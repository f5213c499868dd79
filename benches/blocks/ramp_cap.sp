ramp_cap: capacitance on RAMP and on VTH from a 1 MHz AC current, CMP held in each state
.include spice/bias.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/switches.spice

.param state=0
Vsupply VDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt5 TRIM5 0 {vdd}
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vt4 TRIM4 0 0
Vcmp CMPF 0 {state*vdd}
Vcmpb CMPBF 0 {(1-state)*vdd}

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
Xcomparator VDD 0 PD PDB VBP VBPC VBN RAMP VTH CMPX CMPBX comparator
Xswitches VDD 0 PD PDB VBN VBNC VBP VBPC CMPF CMPBF RAMP VTH switches

* timing capacitor as in the top level
XCup RAMP VDD sky130_fd_pr__cap_mim_m3_1 w=15.55 l=20
XCdn RAMP 0 sky130_fd_pr__cap_mim_m3_1 w=23.45 l=20
Cw_ramp RAMP 0 4f

* RAMP held near 0.4 VDD through 100 H, so the 1 MHz current sees only capacitance
Lhold RAMP hold 100
Vhold hold 0 {0.4*vdd - 0.1}
Iac 0 RAMP dc 0 ac 1

.ac lin 1 1meg 1meg
.control
foreach s 0 1
  alterparam state = $s
  reset
  op
  ac lin 1 1meg 1meg
  let cramp = 1/(2*pi*1e6*abs(v(ramp)))*1e12
  echo "state $s c_ramp_pf = $&cramp"
end
.endc
.end
