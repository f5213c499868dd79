bias block bench, unit currents after a 50 mV, 1 ns supply step
.include spice/bias.spice

* unit mirror devices
.subckt nunit d g gc vss
XMu mid g vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc d gc mid vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends nunit

.subckt nbare d g vss
XMu d g vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends nbare

.subckt punit d g gc vdd
XMu mid g vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc d gc mid vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends punit

* stepped supply through the rail resistance
.param step=0.05 tstep=4u
Vsupply vsrc 0 PWL(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+step})
Rrail vsrc vdd 1
Vbias vdd vddb 0

* power-down released at 100 ns, PDB referred to the rail
Vpd pd_src 0 PWL(0 {vdd} 100n {vdd} 105n 0)
Vpdb vdd pdb_src PWL(0 {vdd} 100n {vdd} 105n 0)
Rpd pd_src pd 1k
Rpdb pdb_src pdb 1k

Xbias vddb 0 pd pdb vbn vbnc vbp vbpc bias

* NMOS loads, four cascoded units and two bare units
Xn1 dn1 vbn vbnc 0 nunit
Xn2 dn2 vbn vbnc 0 nunit
Xn3 dn3 vbn vbnc 0 nunit
Xn4 dnmid vbn vbnc 0 nunit
Xn5 dnmid vbn 0 nbare
Xn6 dnmid vbn 0 nbare
Vn1 dn1 0 0.3
Vn2 dn2 0 0.5
Vn3 dn3 0 0.8
Vnmid dnmid 0 0.5

* PMOS loads, fourteen cascoded units, drains referred to the rail
Xp1 dp1 vbp vbpc vdd punit
Xp2 dp2 vbp vbpc vdd punit
Xp3 dpmid vbp vbpc vdd punit
Xp4 dpmid vbp vbpc vdd punit
Xp5 dpmid vbp vbpc vdd punit
Xp6 dpmid vbp vbpc vdd punit
Xp7 dpmid vbp vbpc vdd punit
Xp8 dpmid vbp vbpc vdd punit
Xp9 dpmid vbp vbpc vdd punit
Xp10 dpmid vbp vbpc vdd punit
Xp11 dpmid vbp vbpc vdd punit
Xp12 dpmid vbp vbpc vdd punit
Xp13 dpmid vbp vbpc vdd punit
Xp14 dpmid vbp vbpc vdd punit
Vp1 vdd dp1 1.1
Vp2 vdd dp2 1.2
Vpmid vdd dpmid 0.9

* The currents are compared against a run without the step, so the start-up
* tail cancels, and the tolerances are tight because 0.1% is 3 nA.
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
save i(vn2) i(vp1) v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc)
tran 1n 4.6u 0 2n
let in_step = -i(vn2)
let ip_step = -i(vp1)
let vbn_step = v(vbn)
let vbnc_step = v(vbnc)
let vbp_step = v(vdd) - v(vbp)
let vbpc_step = v(vdd) - v(vbpc)
alterparam step = 0
reset
tran 1n 4.6u 0 2n
let dn = (tran1.in_step + i(vn2)) / (-i(vn2)) * 100
let dp = (tran1.ip_step + i(vp1)) / (-i(vp1)) * 100
let dvbn = (tran1.vbn_step - v(vbn)) * 1000
let dvbnc = (tran1.vbnc_step - v(vbnc)) * 1000
let dvbp = (tran1.vbp_step - v(vdd) + v(vbp)) * 1000
let dvbpc = (tran1.vbpc_step - v(vdd) + v(vbpc)) * 1000
let in_quiet = -i(vn2)
let ip_quiet = -i(vp1)
meas tran in_pre find in_quiet at=3.99u
meas tran ip_pre find ip_quiet at=3.99u
meas tran dn_20 find dn at=4.021u
meas tran dn_50 find dn at=4.051u
meas tran dn_100 find dn at=4.101u
meas tran dn_500 find dn at=4.501u
meas tran dp_20 find dp at=4.021u
meas tran dp_50 find dp at=4.051u
meas tran dp_100 find dp at=4.101u
meas tran dp_500 find dp at=4.501u
meas tran dn_max max dn from=4.02u to=4.6u
meas tran dn_min min dn from=4.02u to=4.6u
meas tran dp_max max dp from=4.02u to=4.6u
meas tran dp_min min dp from=4.02u to=4.6u
meas tran vbn_20 find dvbn at=4.021u
meas tran vbn_100 find dvbn at=4.101u
meas tran vbnc_20 find dvbnc at=4.021u
meas tran vbnc_100 find dvbnc at=4.101u
meas tran vbp_20 find dvbp at=4.021u
meas tran vbp_100 find dvbp at=4.101u
meas tran vbpc_20 find dvbpc at=4.021u
meas tran vbpc_100 find dvbpc at=4.101u
wrdata step_diff.txt dn dp dvbn dvbnc dvbp dvbpc
.endc
.end
