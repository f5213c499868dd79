jitter: period jitter estimate from .noise at the upper trip point
* The comparator sits at its trip point with the divider on INN, and the noise at the first stage's
* output X is referred to RAMP. The folded comparator is linear over well under a millivolt, so a DC
* loop holds it there: RAMPN follows VTHN plus a small multiple of Z's distance from half the supply,
* through an RC whose pole lies far below the noise band, so that the loop sets the operating point
* and is absent from the noise. The later stages add little once referred to the input. The running oscillator beside it gives the corner's own ramp slope at the upper trip point and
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
* Vk is the loop's gain in V/V, 0 during the transient and set before the noise run
Vk KLOOP 0 dc 0
Bloop FBI 0 V = v(VTHN) + v(KLOOP)*({vdd/2} - v(xcomparatorn.z))
Rloop FBI FB 1e9 noisy=0
Cloop FB 0 1
Vramp RAMPN FB dc 0 ac 1
Xbiasn VDDN 0 PDN PDBN VBNN VBNCN VBPN VBPCN bias
Xdividern VDDN 0 PDBN T0 T1 T2 T3 T4 T5 VTHN divider
Xcomparatorn VDDN 0 PDN PDBN VBPN VBPCN VBNN VBNCN RAMPN VTHN CMPN CMPBN comparator
Ccmpn CMPN 0 15f

.csparam half={vdd/2}
* Starting values for the bias lines. Without them the comparator at its trip point and the bias
* loops converge only through ngspice's transient fallback.
.nodeset v(VBNN)=0.62 v(VBNCN)=0.78 v(VBPN)={vdd-1.12} v(VBPCN)={vdd-1.22}
.control
save v(xdut.ramp) v(xdut.vth) v(xdut.cmp)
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

destroy all
delete all

* KLU breaks .noise, so the noise runs on the sparse solver, and only after the long transient
option sparse
alter Vk dc = 0.01
op
let x_v = v(xcomparatorn.x)
let y_v = v(xcomparatorn.y)
let z_v = v(xcomparatorn.z)
let offset_mv = (v(RAMPN) - v(VTHN))*1e3
echo "held at X $&x_v V, Y $&y_v V, Z $&z_v V, RAMPN - VTHN $&offset_mv mV"
let fmax = 1/(2*$decision_value)
noise v(xcomparatorn.x) Vramp dec 20 1k $&fmax
let input_uv = inoise_total*1e6
echo "input_noise_uv = $&input_uv"
let jitter_ps = 2*sqrt(2)*inoise_total/$slope_value*1e12
echo "period_jitter_ps = $&jitter_ps"
.endc
.end
