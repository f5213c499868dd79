comparator decision time at 2.0 V/us, rising at the upper trip point and falling at the lower one of code 0
.include spice/bias.spice
.include spice/divider.spice
.include spice/comparator.spice

.param slope=2.0 span=0.1
.param ramp_time={2*span/(slope*1e6)}
.param t_start=1.5u

* supply, and the part released from power-down so the bias starts as it does in the part
Vsupply VDD 0 {vdd}
Vpd PD 0 pwl(0 {vdd} 100n {vdd} 105n 0)
Vpdb PDB 0 pwl(0 0 100n 0 105n {vdd})
Vcode0 TRIMLOW 0 0

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias

* Upper trip point: the divider's tap at code 0.
Xtapup VDD 0 PDB TRIMLOW TRIMLOW TRIMLOW TRIMLOW TRIMLOW TRIMLOW INNUP divider

* Lower trip point: the same tap with I_H drawn from it, a cascoded copy of the bias unit,
* which is the lowest trip point the oscillator sees at the corner.
Xtapdn VDD 0 PDB TRIMLOW TRIMLOW TRIMLOW TRIMLOW TRIMLOW TRIMLOW INNDN divider
XMhc INNDN VBNC hsrc 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhu hsrc VBN 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* one comparator a decision, each starting from the state the oscillator leaves it in
Xup VDD 0 PD PDB VBP VBPC VBN VBNC INPUP INNUP CMPUP CMPBUP comparator
Xdn VDD 0 PD PDB VBP VBPC VBN VBNC INPDN INNDN CMPDN CMPBDN comparator

* RAMP rises from below the upper trip point through it; for the other decision it falls
* from the upper trip point through the lower one, as in the oscillator
Vrampup RUPSRC 0 pwl(0 {0.4*vdd-span} {t_start} {0.4*vdd-span} {t_start+ramp_time} {0.4*vdd+span})
Rrampup RUPSRC INPUP 300
Vrampdn RDNSRC 0 pwl(0 {0.4*vdd} {t_start} {0.4*vdd} {t_start+0.5/(slope*1e6)} {0.4*vdd-0.5})
Rrampdn RDNSRC INPDN 300

* switch gates and the clock gate
Ccmpup CMPUP 0 15f
Ccmpbup CMPBUP 0 10f
Ccmpdn CMPDN 0 15f
Ccmpbdn CMPBDN 0 10f

.option method=gear
.tran 0.05n {t_start+0.5/(slope*1e6)+100n}
.control
save v(INPUP) v(INNUP) v(CMPUP) v(INPDN) v(INNDN) v(CMPDN) v(VDD)
run

* A failed measure leaves its sentinel, and then nothing is printed.
let t_cross_up = -1
let t_flip_up = -1
let t_cross_down = -1
let t_flip_down = -1
let supply = -1
let trip_low = -1
meas tran supply find v(VDD) at=0.5u
let half = supply/2
meas tran t_cross_up when v(INPUP)=v(INNUP) rise=1 from=1.4u
meas tran t_flip_up when v(CMPUP)=$&half rise=1 from=1.4u
meas tran t_cross_down when v(INPDN)=v(INNDN) fall=1 from=1.4u
meas tran t_flip_down when v(CMPDN)=$&half fall=1 from=1.4u
meas tran trip_low find v(INNDN) at=1.4u
echo "trip_lower_v = $&trip_low"
if t_cross_up > 0 and t_flip_up > t_cross_up
  let rise_ns = (t_flip_up - t_cross_up)*1e9
  echo "decision_rise_ns = $&rise_ns"
end
if t_cross_down > 0 and t_flip_down > t_cross_down
  let fall_ns = (t_flip_down - t_cross_down)*1e9
  echo "decision_fall_ns = $&fall_ns"
end
.endc
.end
