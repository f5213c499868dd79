bias_loop: the beta multiplier's step response with its real unit loads
.include spice/bias.spice

* unit mirror devices
.subckt nunit d g gc vss
XMu mid g vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc d gc mid vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends nunit

.subckt punit d g gc vdd
XMu mid g vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc d gc mid vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends punit

Vsupply vsrc 0 {vdd}
Rrail vsrc vdd 1

* power-down released at 100 ns
Vpd pd_src 0 PWL(0 {vdd} 100n {vdd} 105n 0)
Vpdb pdb_src 0 PWL(0 0 100n 0 105n {vdd})
Rpd pd_src pd 1k
Rpdb pdb_src pdb 1k

Xbias vdd 0 pd pdb vbn vbnc vbp vbpc bias

* loads, about what the comparator and switches hang on the lines
Xn1 dn1 vbn vbnc 0 nunit
Xn2 dn2 vbn vbnc 0 nunit
Xn3 dn3 vbn vbnc 0 nunit
Xn4 dn3 vbn vbnc 0 nunit
Vn1 dn1 0 0.3
Vn2 dn2 0 0.5
Vn3 dn3 0 0.8
Xp1 dp1 vbp vbpc vdd punit
Xp2 dp2 vbp vbpc vdd punit
Xp3 dp2 vbp vbpc vdd punit
Xp4 dp2 vbp vbpc vdd punit
Xp5 dp2 vbp vbpc vdd punit
Xp6 dp2 vbp vbpc vdd punit
Xp7 dp2 vbp vbpc vdd punit
Xp8 dp2 vbp vbpc vdd punit
Vp1 vdd dp1 1.0
Vp2 vdd dp2 0.9

* A 5% current step into the NMOS core diode at 4 us, out again at 6 us. The
* unit current's overshoot past its new value and its ringing show the loop's margin.
Istep xbias.core_gn 0 pwl(0 0 4u 0 4.001u -50n 6u -50n 6.001u 0)

.control
save i(vn1)
tran 0.5n 8u 0 2n
let unit = -i(vn1)
meas tran unit_before avg unit from=3.5u to=3.99u
meas tran unit_after avg unit from=5.6u to=5.99u
meas tran unit_peak max unit from=4u to=5.99u
let change = unit_after - unit_before
let band = unit_before + 0.9*change
meas tran settle_time when unit=$&band cross=last from=4u to=5.99u
let bias_step_pct = 100*change/unit_before
let bias_overshoot_pct = 100*(unit_peak - unit_after)/change
let bias_settle_ns = (settle_time - 4u)*1e9
echo "bias_step_pct = $&bias_step_pct"
echo "bias_overshoot_pct = $&bias_overshoot_pct"
echo "bias_settle_ns = $&bias_settle_ns"
.endc
.end
