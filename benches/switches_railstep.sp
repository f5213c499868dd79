switches_railstep: I_C, I_D and I_H through a 50 mV, 1 ns rail step of each sign, CMP held low and high
.include spice/bias.spice
.include spice/switches.spice

* steps of each sign with CMP low, then with CMP high, 4 us apart, from 8 us when the lines have settled
.param step=0.05
Vsupply VDD 0 pwl(0 {vdd} 8u {vdd} 8.001u {vdd+step} 12u {vdd+step} 12.001u {vdd}
+ 20u {vdd} 20.001u {vdd+step} 24u {vdd+step} 24.001u {vdd})

* power-down released at 200 ns, so the bias starts as it does after enable
Ven en 0 pwl(0 0 200n 0 201n 1)
Bpd pd_drv 0 V = V(VDD)*(1 - V(en))
Bpdb pdb_drv 0 V = V(VDD)*V(en)
Rpd pd_drv PD 300
Rpdb pdb_drv PDB 300

* line precharge for the 350 ns after power-down ends, as the enable block drives it
Vpren pren 0 pwl(0 0 200n 0 201n 1 550n 1 551n 0)
Bpre pre_drv 0 V = V(VDD)*V(pren)
Rpre pre_drv PRE 300
Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias

* CMP and CMPB from the rails, as the comparator's inverters drive them, 1 ns edges through 300 ohm
Vctl ctl 0 pwl(0 0 16u 0 16.001u 1)
Bcmp cmpdrv 0 V = V(VDD)*V(ctl)
Bcmpb cmpbdrv 0 V = V(VDD)*(1 - V(ctl))
Rcmp cmpdrv CMP 300
Rcmpb cmpbdrv CMPB 300

* RAMP and VTH at their mid trip points, moving with 0.4 of the rail as the oscillator's divisions do
Bramp rampsrc 0 V = 0.4*V(VDD)
Vmramp rampsrc RAMP 0
Bvth vthsrc 0 V = 0.4*V(VDD) - 0.2
Vmvth vthsrc VTH 0

Xdut VDD 0 PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE switches

.option method=gear
.tran 0.2n 28u 0 0.2n
.control
save i(vmramp) i(vmvth)
run
let ic = -i(vmramp)
let idis = i(vmramp)
let ih = i(vmvth)

* each current's largest departure from 5 ns after a step, against its settled value 3.7 to 3.95 us after it
let worst_ic = 0
let worst_id = 0
let worst_ih = 0
foreach t0 8u 12u 20u 24u
  let ta = $t0 + 5n
  let tb = $t0 + 3.7u
  let tc = $t0 + 3.95u
  meas tran c_set avg ic from=$&tb to=$&tc
  meas tran c_hi max ic from=$&ta to=$&tb
  meas tran c_lo min ic from=$&ta to=$&tb
  meas tran d_set avg idis from=$&tb to=$&tc
  meas tran d_hi max idis from=$&ta to=$&tb
  meas tran d_lo min idis from=$&ta to=$&tb
  meas tran h_set avg ih from=$&tb to=$&tc
  meas tran h_hi max ih from=$&ta to=$&tb
  meas tran h_lo min ih from=$&ta to=$&tb
  let c_dev = 100*max(abs(c_hi - c_set), abs(c_lo - c_set))/abs(c_set)
  let d_dev = 100*max(abs(d_hi - d_set), abs(d_lo - d_set))/abs(d_set)
  let h_dev = 100*max(abs(h_hi - h_set), abs(h_lo - h_set))/abs(h_set)
  if $t0 < 16u
    let worst_ic = max(worst_ic, c_dev)
  else
    let worst_id = max(worst_id, d_dev)
    let worst_ih = max(worst_ih, h_dev)
  end
end
let ic_step_pct = worst_ic
let id_step_pct = worst_id
let ih_step_pct = worst_ih
print ic_step_pct id_step_pct ih_step_pct
.endc
.end
