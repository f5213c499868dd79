switches_ratio: I_C, I_D and I_H from the real bias, RAMP and VTH held at their mid trip points
.include spice/bias.spice
.include spice/switches.spice

Vsupply VDD 0 {vdd}

* power-down released at 200 ns, so the bias starts as it does after enable
Ven en 0 pwl(0 0 200n 0 201n 1)
Bpd pd_drv 0 V = {vdd}*(1 - V(en))
Bpdb pdb_drv 0 V = {vdd}*V(en)
Rpd pd_drv PD 300
Rpdb pdb_drv PDB 300

* line precharge for the 350 ns after power-down ends, as the enable block drives it
Vpren pren 0 pwl(0 0 200n 0 201n 1 550n 1 551n 0)
Bpre pre_drv 0 V = V(VDD)*V(pren)
Rpre pre_drv PRE 300
Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias

* CMP low until 7 us, then high, 1 ns edges through 300 ohm
Vctl ctl 0 pwl(0 0 7u 0 7.001u 1)
Bcmp cmpdrv 0 V = {vdd}*V(ctl)
Bcmpb cmpbdrv 0 V = {vdd}*(1 - V(ctl))
Rcmp cmpdrv CMP 300
Rcmpb cmpbdrv CMPB 300

* RAMP at 0.4 VDD, VTH at 0.4 VDD - 0.2 V
Vramp rampsrc 0 {0.4*vdd}
Vmramp rampsrc RAMP 0
Vvth vthsrc 0 {0.4*vdd - 0.2}
Vmvth vthsrc VTH 0

Xdut VDD 0 PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE switches

.option method=gear
.tran 5n 10u
.control
save i(vmramp) i(vmvth)
run
meas tran ic_a avg i(vmramp) from=6u to=7u
meas tran id_a avg i(vmramp) from=9u to=10u
meas tran ih_a avg i(vmvth) from=9u to=10u
let ic_ua = -ic_a*1e6
let id_ua = id_a*1e6
let ih_ua = ih_a*1e6
let ratio_pct = 100*(ic_ua/id_ua - 1)
let k_pct = 100*(ih_ua/id_ua - 1)
print ic_ua id_ua ih_ua ratio_pct k_pct
.endc
.end
