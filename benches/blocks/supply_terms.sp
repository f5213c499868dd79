supply_terms: R_TH, I_C, I_D, I_H and the reversal charges at 1.62 and 1.98 V
.include spice/bias.spice
.include spice/divider.spice
.include spice/switches.spice

.param supply=1.8 code=63
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* power-down released at 200 ns, so the bias starts as it does after enable
Vsupply VDD 0 {supply}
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

* divider with its tap loaded by a DC current step
Bt0 TRIM0 0 V = {bit0}*V(VDD)
Bt1 TRIM1 0 V = {bit1}*V(VDD)
Bt2 TRIM2 0 V = {bit2}*V(VDD)
Bt3 TRIM3 0 V = {bit3}*V(VDD)
Bt4 TRIM4 0 V = {bit4}*V(VDD)
Bt5 TRIM5 0 V = {bit5}*V(VDD)
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tap divider
Itap tap 0 pwl(0 0 4u 0 4.01u 1u)

* CMP high from 5 us to 6 us and from 7 us on, 1 ns edges through 300 ohm
Vctl ctl 0 pwl(0 0 5u 0 5.001u 1 6u 1 6.001u 0 7u 0 7.001u 1)
Bcmp cmpdrv 0 V = V(VDD)*V(ctl)
Bcmpb cmpbdrv 0 V = V(VDD)*(1 - V(ctl))
Rcmp cmpdrv CMP 300
Rcmpb cmpbdrv CMPB 300

* RAMP at mid ramp while the currents are read, at the upper trip point for the
* rising CMP edge and at the lower one for the falling edge, 200 mV below
Vroff roff 0 pwl(0 -0.1 4.6u -0.1 4.8u 0 5.4u 0 5.5u -0.1 5.75u -0.1 5.85u -0.2)
Bramp rampsrc 0 V = 0.4*V(VDD) + V(roff)
Vmramp rampsrc RAMP 0
Bvth vthsrc 0 V = 0.4*V(VDD) - 0.2
Vmvth vthsrc VTH 0
Xdut VDD 0 PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE switches

.option method=gear
.control
save i(vmramp) i(vmvth) v(tap) v(vdd)
foreach v 1.62 1.98
  alterparam supply = $v
  foreach c 0 32 63
    alterparam code = $c
    reset
    tran 2n 7.5u 0 2n
    meas tran tap_open find v(tap) at=3.9u
    meas tran tap_load find v(tap) at=4.9u
    let rth_kohm = (tap_open - tap_load)/1u*1e-3
    let tap_ratio = tap_open/$v
    echo "rth_kohm_$c = $&rth_kohm at $v V"
    echo "tap_ratio_$c = $&tap_ratio at $v V"
  end

  * currents in uA
  let iramp = -i(vmramp)*1e6
  let ivth = i(vmvth)*1e6
  meas tran ic_ua avg iramp from=4.2u to=4.6u
  meas tran id_top avg iramp from=5.15u to=5.4u
  meas tran id_neg avg iramp from=5.55u to=5.75u
  meas tran ic2_ua avg iramp from=6.5u to=7u
  meas tran ih_ua avg ivth from=5.5u to=6u
  meas tran ih_off avg ivth from=4.5u to=5u
  let id_ua = -id_neg
  let ratio_pct = 100*(ic_ua/id_ua - 1)
  let k_pct = 100*(ih_ua/id_ua - 1)
  echo "ic_ua = $&ic_ua at $v V"
  echo "id_ua = $&id_ua at $v V"
  echo "ih_ua = $&ih_ua at $v V"
  echo "ratio_pct = $&ratio_pct at $v V"
  echo "k_pct = $&k_pct at $v V"

  * charge beyond the settled currents in the 100 ns after each CMP edge
  meas tran q_rise_raw integ iramp from=5u to=5.1u
  meas tran q_fall_raw integ iramp from=6u to=6.1u
  meas tran qh_rise_raw integ ivth from=5u to=5.1u
  meas tran qh_fall_raw integ ivth from=6u to=6.1u
  let q_rise_fc = (q_rise_raw*1e-6 - id_top*1e-6*100e-9)*1e15
  let q_fall_fc = (q_fall_raw*1e-6 - ic2_ua*1e-6*100e-9)*1e15
  let qh_rise_fc = (qh_rise_raw*1e-6 - ih_ua*1e-6*100e-9)*1e15
  let qh_fall_fc = (qh_fall_raw*1e-6 - ih_off*1e-6*100e-9)*1e15
  echo "q_rise_fc = $&q_rise_fc at $v V"
  echo "q_fall_fc = $&q_fall_fc at $v V"
  echo "qh_rise_fc = $&qh_rise_fc at $v V"
  echo "qh_fall_fc = $&qh_fall_fc at $v V"
end
.endc
.end
