bias block bench, power-down release and settled lines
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

* supply and power-down drive
Vdd vdd 0 {vdd}
Vbias vdd vddb 0
Vpd pd_src 0 PWL(0 {vdd} 2u {vdd} 2.005u 0 6u 0 6.005u {vdd})
Vpdb pdb_src 0 PWL(0 0 2u 0 2.005u {vdd} 6u {vdd} 6.005u 0)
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

* PMOS loads, fourteen cascoded units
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
Vp1 vdd dp1 1.0
Vp2 vdd dp2 1.2
Vpmid vdd dpmid 0.9

.option method=gear

.control
save i(vbias) i(vn1) i(vn2) i(vn3) i(vp1) i(vp2) v(vdd) v(vbn) v(vbnc) v(vbp) v(vbpc) v(xn2.mid) v(xp1.mid) v(xbias.start) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id] v(xbias.core_kd) v(xbias.core_pd) v(xbias.core_src) v(xbias.core_nc) v(xbias.core_pc) v(xbias.core_gp) v(xbias.core_gn)
tran 1n 10u 0 5n
let in_03 = -i(vn1)
let in_05 = -i(vn2)
let in_08 = -i(vn3)
let ip_10 = -i(vp1)
let ip_12 = -i(vp2)
let istart_id = @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
meas tran idd avg i(vbias) from=5.5u to=6u
meas tran in1 avg in_03 from=5.5u to=6u
meas tran in2 avg in_05 from=5.5u to=6u
meas tran in3 avg in_08 from=5.5u to=6u
meas tran ip1 avg ip_10 from=5.5u to=6u
meas tran ip2 avg ip_12 from=5.5u to=6u
meas tran istart avg istart_id from=5.5u to=6u
meas tran vbn_run find v(vbn) at=6u
meas tran vbnc_run find v(vbnc) at=6u
meas tran vbp_run find v(vbp) at=6u
meas tran vbpc_run find v(vbpc) at=6u
meas tran vnmid_run find v(xn2.mid) at=6u
meas tran vpmid_run find v(xp1.mid) at=6u
meas tran vstart_run find v(xbias.start) at=6u
meas tran vkd_run find v(xbias.core_kd) at=6u
meas tran vsrc_run find v(xbias.core_src) at=6u
meas tran vpd_run find v(xbias.core_pd) at=6u
meas tran vgp_run find v(xbias.core_gp) at=6u
let ratio_low = ip2/in1
let ratio_high = ip1/in3
print ratio_low ratio_high
meas tran tn_hi when in_05={1.01*in2} cross=last from=2u to=5.9u
meas tran tn_lo when in_05={0.99*in2} cross=last from=2u to=5.9u
meas tran tp_hi when ip_10={1.01*ip1} cross=last from=2u to=5.9u
meas tran tp_lo when ip_10={0.99*ip1} cross=last from=2u to=5.9u

meas tran idd_pd avg i(vbias) from=9u to=10u
meas tran vbn_pd find v(vbn) at=9.95u
meas tran vbp_pd find v(vbp) at=9.95u
wrdata pd_release.txt in_05 ip_10 v(xbias.start) v(vbn) v(vbp) v(vbpc) v(vbnc) v(xbias.core_gp) v(xbias.core_gn) v(xbias.core_nc) v(xbias.core_pc)
.endc
.end
