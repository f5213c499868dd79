switches bench: power-down with the bias lines at their rails
.include spice/switches.spice

Vdd VDD 0 {vdd}
Vsb VDD vddb 0
Vss vssb 0 0

* power-down levels, CMP parked low by the comparator
Bpd pd 0 V = V(VDD)
Vpdb pdb 0 0
Vcmp cmp 0 0
Bcmpb cmpb 0 V = V(VDD)
Vbn vbn 0 0
Vbnc vbnc 0 0
Bbp vbp 0 V = V(VDD)
Bbpc vbpc 0 V = V(VDD)

* timing capacitor left charged at the upper trip point
Cup ramp VDD 0.64p
Cdn ramp 0 0.96p

* tap leg pulled to VDD, the worst case for the sink's leakage
Rth VDD tapm 63k
Vmh tapm vth 0

XS vddb vssb pd pdb vbn vbnc vbp vbpc cmp cmpb ramp vth vssb switches

.ic v(ramp)={0.4*vdd}
.option method=gear

.control
save v(ramp) i(vsb) i(vss) i(vmh)
tran 1n 3u
meas tran ramp_100n find v(ramp) at=100n
meas tran ramp_end find v(ramp) at=3u
meas tran t_reset when v(ramp)=10m fall=1
meas tran idd_pd avg i(vsb) from=2u to=3u
meas tran iss_pd avg i(vss) from=2u to=3u
meas tran ivth_pd avg i(vmh) from=2u to=3u
print ramp_100n ramp_end t_reset idd_pd iss_pd ivth_pd
.endc
.end
