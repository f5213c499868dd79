switches bench: small-signal capacitance on RAMP and VTH in each CMP state
.include spice/switches.spice
.include benches/blocks/switches_standin.sp

Vdd VDD 0 dc {vdd} ac 0
Bpdb pdb 0 V = V(VDD)
Bcmph cmph 0 V = V(VDD)
Vcmpl cmpl 0 0

* copy C in the charge state, copy D in the discharge state
XC VDD 0 0 pdb vbn vbnc vbp vbpc cmpl cmph rampc vthc 0 switches
XD VDD 0 0 pdb vbn vbnc vbp vbpc cmph cmpl rampd vthd 0 switches

* RAMP mid-range, VTH at 0.4 VDD
Vrc rampc 0 dc 0.5 ac 0
Vrd rampd 0 dc 0.5 ac 0
Vtc vthc 0 dc {0.4*vdd} ac 0
Vtd vthd 0 dc {0.4*vdd} ac 0

.control
let w = 2*pi*10e6

* total capacitance on RAMP
alter @vrc[acmag] = 1
alter @vrd[acmag] = 1
ac lin 1 10meg 10meg
let cramp_total_charge = -imag(i(vrc))/w
let cramp_total_dis = -imag(i(vrd))/w
print cramp_total_charge cramp_total_dis

* total capacitance on VTH
alter @vrc[acmag] = 0
alter @vrd[acmag] = 0
alter @vtc[acmag] = 1
alter @vtd[acmag] = 1
ac lin 1 10meg 10meg
let cvth_total_low = -imag(i(vtc))/w
let cvth_total_high = -imag(i(vtd))/w
print cvth_total_low cvth_total_high

* share of each that moves with VDD
alter @vtc[acmag] = 0
alter @vtd[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 10meg 10meg
let cramp_vdd_charge = imag(i(vrc))/w
let cramp_vdd_dis = imag(i(vrd))/w
let cvth_vdd_low = imag(i(vtc))/w
let cvth_vdd_high = imag(i(vtd))/w
print cramp_vdd_charge cramp_vdd_dis cvth_vdd_low cvth_vdd_high
.endc
.end
