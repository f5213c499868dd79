comparator decision time at 2.0 V/us, input ramped through the tap both ways
.include spice/bias.spice
.include spice/comparator.spice

.param slope=2.0
.param tap={0.4*vdd} span=0.1
.param ramp_time={2*span/(slope*1e6)}
.param t_start=1u

* supply, and the part released from power-down so the bias starts as it does in the part
Vsupply VDD 0 {vdd}
Vpd PD 0 pwl(0 {vdd} 100n {vdd} 105n 0)
Vpdb PDB 0 pwl(0 0 100n 0 105n {vdd})

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xdut VDD 0 PD PDB VBP VBPC VBN INP INN CMP CMPB comparator

* tap behind its Thevenin resistance with its split capacitance
Vtap TAPSRC 0 {tap}
Rtap TAPSRC INN 63k
Ctapu INN VDD 40f
Ctapd INN 0 60f

* ramp up through the tap, hold, then down through it
Vramp RAMPSRC 0 pwl(0 {tap-span} {t_start} {tap-span} {t_start+ramp_time} {tap+span}
+ {t_start+ramp_time+100n} {tap+span} {t_start+2*ramp_time+100n} {tap-span})
Rramp RAMPSRC INP 300

* switch gates and the clock gate
Ccmp CMP 0 15f
Ccmpb CMPB 0 10f

.option method=gear
.tran 0.05n {t_start+2*ramp_time+200n}
.control
save v(INP) v(INN) v(CMP) v(VDD)
run

* A failed measure leaves its sentinel, and then nothing is printed.
let t_cross_up = -1
let t_flip_up = -1
let t_cross_down = -1
let t_flip_down = -1
let supply = -1
meas tran supply find v(VDD) at=0.5u
let half = supply/2
meas tran t_cross_up when v(INP)=v(INN) rise=1 from=0.9u
meas tran t_flip_up when v(CMP)=$&half rise=1 from=0.9u
meas tran t_cross_down when v(INP)=v(INN) fall=1 from=0.9u
meas tran t_flip_down when v(CMP)=$&half fall=1 from=0.9u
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
