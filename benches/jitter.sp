jitter: period jitter estimate from .noise at the upper trip point
* The comparator sits at its trip point with the divider on INN, and the noise at its second-stage
* output is referred to RAMP. The estimate integrates that input noise up to 1/(2 t_d) with a 10 ns
* decision and takes two independent crossings a period, each costing 2 sigma_v / slope.

Vsupply VDD 0 {vdd}
Vpd PD 0 0
Vpdb PDB 0 {vdd}
Vt5 TRIM5 0 {vdd}
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vt4 TRIM4 0 0
Vramp RAMP 0 dc {0.4*vdd} ac 1

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
Xcomparator VDD 0 PD PDB VBP VBPC VBN RAMP VTH CMP CMPB comparator
Ccmp CMP 0 15f

.option sparse
* Starting values for the bias lines. Without them the comparator at its trip point and the bias
* loops converge only through ngspice's transient fallback.
.nodeset v(VBN)=0.62 v(VBNC)=0.78 v(VBP)={vdd-1.12} v(VBPC)={vdd-1.22}
.control
op
let vstart = v(vth) - 0.01
let vstop = v(vth) + 0.01
dc Vramp $&vstart $&vstop 0.05m
let half = v(vdd)[0]/2
meas dc trip when v(xcomparator.y)=$&half
alter Vramp dc = trip
op
noise v(xcomparator.y) Vramp dec 20 1k 50meg
let input_uv = inoise_total*1e6
echo "input_noise_uv = $&input_uv"
let jitter_ps = 2*sqrt(2)*inoise_total/2e6*1e12
echo "period_jitter_ps = $&jitter_ps"
.endc
.end
