ramp_cap: capacitance on RAMP and VTH and their fast division of a rail step, CMP held in each state
.include spice/bias.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/switches.spice

.param state=0 code=32
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
Vsupply VDD 0 dc {vdd} ac 0
Vpd PD 0 0
Bpdb PDB 0 V = V(VDD)
Bt0 TRIM0 0 V = {bit0}*V(VDD)
Bt1 TRIM1 0 V = {bit1}*V(VDD)
Bt2 TRIM2 0 V = {bit2}*V(VDD)
Bt3 TRIM3 0 V = {bit3}*V(VDD)
Bt4 TRIM4 0 V = {bit4}*V(VDD)
Bt5 TRIM5 0 V = {bit5}*V(VDD)
Bcmp CMPF 0 V = {state}*V(VDD)
Bcmpb CMPBF 0 V = {1-state}*V(VDD)

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
Xcomparator VDD 0 PD PDB VBP VBPC VBN VBNC RAMP VTH CMPX CMPBX comparator
Xswitches VDD 0 PD PDB VBN VBNC VBP VBPC CMPF CMPBF RAMP VTH 0 switches

* timing capacitor as in the top level
XCup RAMP VDD sky130_fd_pr__cap_mim_m3_1 w=12.07 l=20
XCdn RAMP 0 sky130_fd_pr__cap_mim_m3_1 w=18.15 l=20
Cw_ramp RAMP 0 4f

* RAMP held near 0.4 VDD through 100 H, so an AC current sees only capacitance
Lhold RAMP hold 100
Vhold hold 0 {0.4*vdd - 0.1}
Iramp 0 RAMP dc 0 ac 0
Ivth 0 VTH dc 0 ac 0

* At 10 GHz the 63 kohm tap resistance carries under 0.2% of the capacitive current,
* so the divisions read there are the capacitive ones that a 1 ns step sees.
.control
foreach s 0 1
  alterparam state = $s
  reset
  op
  let vbn_v = v(vbn)
  echo "vbn_$s = $&vbn_v"
  alter @iramp[acmag] = 1
  ac lin 1 10g 10g
  let c_ramp_pf = 1/(2*pi*1e10*abs(v(ramp)))*1e12
  echo "c_ramp_pf_$s = $&c_ramp_pf"
  alter @iramp[acmag] = 0
  alter @ivth[acmag] = 1
  ac lin 1 10g 10g
  let c_vth_ff = 1/(2*pi*1e10*abs(v(vth)))*1e15
  echo "c_vth_ff_$s = $&c_vth_ff"
  alter @ivth[acmag] = 0
  alter @vsupply[acmag] = 1
  ac lin 1 10g 10g
  let div_ramp = real(v(ramp))
  let div_vth = real(v(vth))
  alter @vsupply[acmag] = 0
  echo "div_ramp_$s = $&div_ramp"
  echo "div_vth_$s = $&div_vth"
end
.endc
.end
