jitter: period jitter estimate from .noise at the upper trip point
* The comparator sits at its trip point with the divider on INN, and the noise at the first stage's
* output X is referred to RAMP. The trip point is found in the transient, by a slow ramp up and down
* on RAMPN, because a DC sweep of the folded comparator needs a transient operating point at every
* step. The later stages add little once referred to the input. The running oscillator beside it gives the corner's own ramp slope at the upper trip point and
* the decision time, which bounds the noise bandwidth at 1/(2 t_d). Two independent crossings a
* period each cost 2 sigma_v / slope. Devices are silent in transient, so this is an estimate.
.include spice/timebase.spice
.include benches/harness.inc

* running oscillator, held in power-down at the operating point
Vsupply vsrc 0 {vdd}
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

* comparator at its trip point, on its own supply
Vnoise VDDN 0 {vdd}
Vpd PDN 0 0
Vpdb PDBN 0 {vdd}
Vt5 T5 0 {vdd}
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vt3 T3 0 0
Vt4 T4 0 0
Vramp RAMPN 0 dc {0.4*vdd} ac 1 pwl(0 {0.4*vdd-15m} 0.6u {0.4*vdd-15m} 1.6u {0.4*vdd+15m} 2.6u {0.4*vdd-15m})
Xbiasn VDDN 0 PDN PDBN VBNN VBNCN VBPN VBPCN bias
Xdividern VDDN 0 PDBN T0 T1 T2 T3 T4 T5 VTHN divider
Xcomparatorn VDDN 0 PDN PDBN VBPN VBPCN VBNN VBNCN RAMPN VTHN CMPN CMPBN comparator
Ccmpn CMPN 0 15f

.csparam half={vdd/2}
* Starting values for the bias lines. Without them the comparator at its trip point and the bias
* loops converge only through ngspice's transient fallback.
.nodeset v(VBNN)=0.62 v(VBNCN)=0.78 v(VBPN)={vdd-1.12} v(VBPCN)={vdd-1.22}
.control
save v(xdut.ramp) v(xdut.vth) v(xdut.cmp) v(RAMPN) v(CMPN)
tran 0.2n 2.6u
let below = v(xdut.vth) - v(xdut.ramp)
meas tran t_far when below=0.04 fall=1 from=2u
meas tran t_near when below=0.01 fall=1 from=t_far
meas tran t_cross when below=0 fall=1 from=t_near
meas tran t_flip when v(xdut.cmp)=half rise=1 from=t_cross
let slope = 0.03/(t_near - t_far)
let decision = t_flip - t_cross
let slope_v_per_us = slope/1e6
let decision_ns = decision*1e9
echo "slope_v_per_us = $&slope_v_per_us"
echo "decision_ns = $&decision_ns"
set slope_value = $&slope
set decision_value = $&decision

* trip point of the comparator beside it, the mean of the ramp's two crossings
let t_up = -1
let t_down = -1
meas tran t_up when v(CMPN)=half rise=1 from=0.6u
meas tran t_down when v(CMPN)=half fall=1 from=1.6u
if t_up < 0 or t_down < 0
  echo "no trip point found"
  quit
end
let trip_up = 0
let trip_down = 0
meas tran trip_up find v(RAMPN) at=t_up
meas tran trip_down find v(RAMPN) at=t_down
let trip_mean = (trip_up + trip_down)/2
echo "trip point $&trip_mean V, rising $&trip_up V, falling $&trip_down V"
set trip_value = $&trip_mean
destroy all
delete all

* KLU breaks .noise, so the noise runs on the sparse solver, and only after the long transient
option sparse
alter Vramp dc = $trip_value
op
let fmax = 1/(2*$decision_value)
noise v(xcomparatorn.x) Vramp dec 20 1k $&fmax
let input_uv = inoise_total*1e6
echo "input_noise_uv = $&input_uv"
let jitter_ps = 2*sqrt(2)*inoise_total/$slope_value*1e12
echo "period_jitter_ps = $&jitter_ps"
.endc
.end
