comparator_loops: small-step response of the first-stage output X and the second-stage output Y
.include spice/comparator.spice

* A slow ramp up and down finds the trip point first, offset included, as the mean of its two
* crossings; the second run steps INP by 1 mV through it.
.param vcm={0.4*vdd} vstep=1m vtrip={0.4*vdd} find_trip=1
.param t_step=200n

* supplies and power-down pins
Vdd VDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}

* bias stand-in, unit current following the PTAT law, so the bench needs no start-up time
Bbn VDD VBN I={3.2u*(1+0.003*(temper-27))}
XRN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Bbnc VDD VBNC I={3.2u*(1+0.003*(temper-27))}
XRNC VBNC VBNC 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=4 ad=0.17 as=0.17 pd=1.78 ps=1.78
XRP RP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPC VBP VBPC RP VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Bbp VBP 0 I={3.2u*(1+0.003*(temper-27))}
Vrc RC 0 {vdd-0.2}
XRC VBPC VBPC RC VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Bbc VBPC 0 I={3.2u*(1+0.003*(temper-27))}
Cbn VBN 0 1p
Cbnc VBNC 0 1p
Cbp VBP VDD 1p
Cbpc VBPC VDD 1p

* threshold tap held
Vth THSRC 0 {vcm}
Rth THSRC INN 63k
Cthu INN VDD 40f
Cthd INN 0 60f

* INP: 20 mV/us up and down through the tap, or a 1 mV step with a 0.1 ns edge centred on the trip point
Bin RSRC 0 V={find_trip > 0.5 ? vcm-15m+30m*min(max((time-0.1u)/1.5u,0),1)-30m*min(max((time-1.7u)/1.5u,0),1) : vtrip+vstep*(min(max((time-t_step)/0.1n,0),1)-0.5)}
Rramp RSRC INP 300

XDUT VDD 0 PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB comparator
Ccmp CMP 0 15f
Ccmpb CMPB 0 10f

.option method=gear
.tran 0.1n 3.3u
.control
save v(INP) v(CMP) v(xdut.x) v(xdut.y) v(VDD)
run
let supply = -1
meas tran supply find v(VDD) at=0.05u
let half = supply/2
* kept as a string, because the step run below is a new plot that no longer holds half
set half_value = $&half
let t_up = -1
let t_down = -1
meas tran t_up when v(CMP)=$&half rise=1 from=0.1u
meas tran t_down when v(CMP)=$&half fall=1 from=1.7u
if t_up < 0 or t_down < 0
  echo "no trip point found"
  quit
end
let vin_up = 0
let vin_down = 0
meas tran vin_up find v(INP) at=$&t_up
meas tran vin_down find v(INP) at=$&t_down
let vin = (vin_up + vin_down)/2
echo "trip point $&vin V, rising $&vin_up V, falling $&vin_down V"
alterparam vtrip = $&vin
alterparam find_trip = 0
reset
tran 2p 300n 150n
let cmp_before = 0
let cmp_after = 0
meas tran cmp_before find v(CMP) at=199.9n
meas tran cmp_after find v(CMP) at=299.9n
if cmp_before > $half_value or cmp_after < $half_value
  echo "the step did not switch CMP"
  quit
end
foreach node x y
  let before = 0
  let after = 0
  meas tran before find v(xdut.$node) at=199.9n
  meas tran after find v(xdut.$node) at=299.9n
  let swing = after - before
  let swing_mv = swing*1e3

  * overshoot past the final value, in percent of the swing
  let extreme = after
  if swing > 0
    meas tran extreme max v(xdut.$node) from=200n to=299.9n
  else
    meas tran extreme min v(xdut.$node) from=200n to=299.9n
  end
  let overshoot_pct = (extreme - after)/swing*100

  * 10 to 90% time, and the last exit from a 2% band about the final value
  let level10 = before + 0.1*swing
  let level90 = before + 0.9*swing
  let band_high = after + 0.02*abs(swing)
  let band_low = after - 0.02*abs(swing)
  let t10 = -1
  let t90 = -1
  let exit_high = 200n
  let exit_low = 200n
  meas tran t10 when v(xdut.$node)=$&level10 cross=1 from=200n
  meas tran t90 when v(xdut.$node)=$&level90 cross=1 from=200n
  meas tran exit_high when v(xdut.$node)=$&band_high cross=last from=200n
  meas tran exit_low when v(xdut.$node)=$&band_low cross=last from=200n
  if t10 < 0 or t90 < 0
    echo "$node: a measure failed"
  else
    let rise_ns = (t90 - t10)*1e9
    let settle_ns = (max(exit_high, exit_low) - 200n)*1e9
    echo "$node: swing $&swing_mv mV, 10 to 90% in $&rise_ns ns"
    echo "{$node}_overshoot_pct = $&overshoot_pct"
    echo "{$node}_settle_ns = $&settle_ns"
  end
end
.endc
.end
