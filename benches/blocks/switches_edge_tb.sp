switches bench: switching edges and a 50 mV supply step, RAMP on a driven ramp
.include spice/switches.spice
.include benches/blocks/switches_standin.sp

* supply with a 50 mV, 1 ns step up at 450 ns and down at 551 ns
Vdc vdc 0 {vdd}
Vstep VDD vdc pulse(0 50m 450n 1n 1n 100n 1u)
Vsb VDD vddb 0
Bpdb pdb 0 V = V(VDD)

* CMP and CMPB at 5 MHz with 0.5 ns edges through 300 ohm
Vctl ctl 0 pulse(0 1 100n 0.5n 0.5n 99.5n 200n)
Bcmp cmpdrv 0 V = V(VDD)*V(ctl)
Bcmpb cmpbdrv 0 V = V(VDD)*(1 - V(ctl))
Rcmp cmpdrv cmp 300
Rcmpb cmpbdrv cmpb 300

* RAMP follows the 2 V/us triangle between the trip points and 0.4 of a supply step
Vtri tri 0 pulse({0.4*vdd-0.2} {0.4*vdd} 0 100n 100n 0 200n)
Bramp rampdrv 0 V = V(tri) + 0.4*(V(VDD) - {vdd})
Vmr rampdrv ramp 0

* VTH held at the middle of its swing, so the sink current is seen at the pin
Btap tapdrv 0 V = 0.4*V(VDD) - 0.1
Vmh tapdrv vth 0

XS vddb 0 0 pdb vbn vbnc vbp vbpc cmp cmpb ramp vth 0 switches

* Gear integration, because trapezoidal rings in the branch current of a source on a capacitive node
.option method=gear

.control
save v(cmp) v(cmpb) i(vmr) i(vmh) i(vsb) v(xs.yc) v(xs.sdd) v(xs.sh) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vdd)
tran 10p 620n
let iramp = -i(vmr)
let ivth = i(vmh)
let half = 0.5*v(vdd)[0]

* rising CMP edge at 300 ns, discharge starts
meas tran tr_cmp when v(cmp)=half rise=2
meas tran ir_old avg iramp from=270n to=295n
meas tran ir_new avg iramp from=320n to=345n
let thr_r = ir_old + 0.9*(ir_new - ir_old)
let t_end_r = tr_cmp + 20n
meas tran tr_90 when iramp=thr_r cross=last from=$&tr_cmp to=$&t_end_r
let t_start_r = tr_cmp - 5n
meas tran qr_raw integ iramp from=$&t_start_r to=$&t_end_r
let qr_fc = (qr_raw - ir_old*5n - ir_new*20n)*1e15
let dr_ns = (tr_90 - tr_cmp)*1e9
meas tran ir_pk_max max iramp from=$&tr_cmp to=$&t_end_r
meas tran ir_pk_min min iramp from=$&tr_cmp to=$&t_end_r

* falling CMP edge at 400 ns, charge starts
meas tran tf_cmp when v(cmp)=half fall=2
meas tran if_old avg iramp from=370n to=395n
meas tran if_new avg iramp from=420n to=445n
let thr_f = if_old + 0.9*(if_new - if_old)
let t_end_f = tf_cmp + 20n
meas tran tf_90 when iramp=thr_f cross=last from=$&tf_cmp to=$&t_end_f
let t_start_f = tf_cmp - 5n
meas tran qf_raw integ iramp from=$&t_start_f to=$&t_end_f
let qf_fc = (qf_raw - if_old*5n - if_new*20n)*1e15
let df_ns = (tf_90 - tf_cmp)*1e9
meas tran if_pk_max max iramp from=$&tf_cmp to=$&t_end_f
meas tran if_pk_min min iramp from=$&tf_cmp to=$&t_end_f

* I_H edges on VTH
meas tran ih_on avg ivth from=320n to=395n
meas tran ih_off avg ivth from=220n to=295n
let thr_h = ih_off + 0.9*(ih_on - ih_off)
meas tran th_90 when ivth=thr_h cross=last from=$&tr_cmp to=$&t_end_r
let dh_ns = (th_90 - tr_cmp)*1e9
meas tran qh_raw integ ivth from=$&t_start_r to=$&t_end_r
let qh_fc = (qh_raw - ih_off*5n - ih_on*20n)*1e15
let thr_hf = ih_on + 0.9*(ih_off - ih_on)
meas tran thf_90 when ivth=thr_hf cross=last from=$&tf_cmp to=$&t_end_f
let dhf_ns = (thf_90 - tf_cmp)*1e9
meas tran qhf_raw integ ivth from=$&t_start_f to=$&t_end_f
let qhf_fc = (qhf_raw - ih_on*5n - ih_off*20n)*1e15

* supply step, I_C at 450 ns and I_D at 551 ns
* The settled change compares the same point of the previous ramp, because the
* load on RAMP and so the measured current shift along the ramp.
meas tran ic_pre avg iramp from=425n to=449n
meas tran ic_post avg iramp from=470n to=495n
meas tran ic_hi max iramp from=449n to=470n
meas tran ic_lo min iramp from=449n to=470n
meas tran qc_raw integ iramp from=449n to=480n
let qc_step_fc = (qc_raw - ic_pre*31n)*1e15
let dic_settled = ic_post/ir_old - 1
meas tran id_pre avg iramp from=525n to=550n
meas tran id_post avg iramp from=571n to=596n
meas tran id_hi max iramp from=550n to=571n
meas tran id_lo min iramp from=550n to=571n
meas tran qd_raw integ iramp from=550n to=581n
let qd_step_fc = (qd_raw - id_pre*31n)*1e15
let did_settled = id_post/if_old - 1

* block supply current over one period
meas tran isup avg i(vsb) from=200n to=400n

print dr_ns qr_fc df_ns qf_fc dh_ns qh_fc dhf_ns qhf_fc
print ic_hi ic_lo qc_step_fc dic_settled id_hi id_lo qd_step_fc did_settled
wrdata edge.txt iramp ivth v(cmp) v(xs.yc) v(xs.sdd) v(xs.sh)
.endc
.end
