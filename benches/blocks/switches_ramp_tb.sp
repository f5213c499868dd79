switches bench: ramp on the split timing capacitor, CMP at 5 MHz, tap through R_TH
.include spice/switches.spice
.include benches/blocks/switches_standin.sp

Vdd VDD 0 {vdd}
Vsb VDD vddb 0
Bpdb pdb 0 V = V(VDD)

* CMP and CMPB at 5 MHz with 0.5 ns edges through 300 ohm
Vctl ctl 0 pulse(0 1 100n 0.5n 0.5n 99.5n 200n)
Bcmp cmpdrv 0 V = V(VDD)*V(ctl)
Bcmpb cmpbdrv 0 V = V(VDD)*(1 - V(ctl))
Rcmp cmpdrv cmp 300
Rcmpb cmpbdrv cmpb 300

* timing capacitor split 40 / 60
Cup ramp VDD 0.64p
Cdn ramp 0 0.96p

* tap through R_TH to 0.4 VDD
Btap tapdrv 0 V = 0.4*V(VDD)
Rth tapdrv vth 63k

XS vddb 0 0 pdb vbn vbnc vbp vbpc cmp cmpb ramp vth 0 switches

.ic v(ramp)={0.4*vdd-0.2}
.option method=gear

.control
save v(ramp) v(vth) v(cmp) i(vsb) v(vdd)
tran 50p 1.1u
meas tran ramp_lo1 find v(ramp) at=600.5n
meas tran ramp_hi1 find v(ramp) at=700.5n
meas tran ramp_lo2 find v(ramp) at=800.5n
meas tran ramp_hi2 find v(ramp) at=900.5n
meas tran ramp_lo3 find v(ramp) at=1000.5n
let swing_up = ramp_hi2 - ramp_lo1
let swing_down = ramp_hi2 - ramp_lo3
let drift_per_period = ramp_lo3 - ramp_lo2
let slope_up = swing_up/100n
let slope_down = swing_down/100n
meas tran vth_hi find v(vth) at=899n
meas tran vth_lo find v(vth) at=999n
let vth_step = vth_hi - vth_lo
meas tran isup avg i(vsb) from=700n to=900n
print swing_up swing_down drift_per_period slope_up slope_down vth_hi vth_lo vth_step isup
wrdata ramp.txt v(ramp) v(vth) v(cmp)
.endc
.end
