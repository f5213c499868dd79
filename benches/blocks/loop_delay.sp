loop delay: comparator and switches, RAMP forced at the ramp's own slope
.include spice/bias.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/switches.spice

.param slope=2.0 supply={vdd}
.param code=32
* optional rail step, step_mv at step_at for 1 ns edges (0 for none)
.param step_mv=0 step_at=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* The ramp reaches 0.45 V below the tap so that it passes the lowest trip point,
* code 0 at ff, 105 C, 1.62 V, with some 60 ns to spare.
.param top={0.4*supply+0.06} bottom={0.4*supply-0.45}
.param rise_time={(top-bottom)/(slope*1e6)}

Vsupply VDD 0 pwl(0 {supply} {max(step_at,1n)} {supply} {max(step_at,1n)+1n} {supply+step_mv*1m})
* released from power-down, so the bias starts as it does in the part
Vpd PD 0 pwl(0 {supply} 100n {supply} 105n 0)
Vpdb PDB 0 pwl(0 0 100n 0 105n {supply})
* line precharge for the 350 ns after power-down ends, as the enable block drives it
Vpre PRE 0 pwl(0 0 100n 0 105n {supply} 455n {supply} 460n 0)

* trim code
Vt0 TRIM0 0 {bit0*supply}
Vt1 TRIM1 0 {bit1*supply}
Vt2 TRIM2 0 {bit2*supply}
Vt3 TRIM3 0 {bit3*supply}
Vt4 TRIM4 0 {bit4*supply}
Vt5 TRIM5 0 {bit5*supply}

Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
* the comparator's own supply current is read through Vcomp
Vcomp VDD VDDCMP 0
Xcomparator VDDCMP 0 PD PDB VBP VBPC VBN VBNC RAMP VTH CMP CMPB comparator
Xswitches VDD 0 PD PDB VBN VBNC VBP VBPC CMP CMPB RAMP VTH PRE switches

* RAMP forced through 100 ohm, its current through Vsense shows when the switches reverse
* The forced ramp takes 0.4 of a rail step, as the split timing capacitor gives it.
Vramp ramp_src 0 pwl(0 {bottom} 1u {bottom} {1u+rise_time} {top} {1u+2*rise_time} {bottom})
Bramp ramp_drive 0 V=v(ramp_src)+0.4*(v(VDD)-supply)
Vsense ramp_r ramp_drive 0
Rramp ramp_r RAMP 100
* the enable block's clock gate
Cclk_load CMP 0 10f

.option method=gear
.tran 0.2n {1.2u+2*rise_time}
.meas tran cross_up when v(RAMP)=v(VTH) rise=1 td=0.9u
.meas tran flip_up when i(Vsense)=0 fall=1 td={1u+0.5*rise_time}
.meas tran cross_down when v(RAMP)=v(VTH) fall=1 td={1u+rise_time}
.meas tran flip_down when i(Vsense)=0 rise=1 td={1.01u+rise_time}
.meas tran delay_rise_ns param='(flip_up-cross_up)*1e9'
.meas tran delay_fall_ns param='(flip_down-cross_down)*1e9'
.meas tran loop_d_ns param='2*(delay_rise_ns+delay_fall_ns)'

* cross-check of the reversal times against CMP at half the supply
.meas tran cmp_up when v(CMP)={supply/2} rise=1 td=0.9u
.meas tran cmp_down when v(CMP)={supply/2} fall=1 td={1u+rise_time}
.meas tran cmp_rise_ns param='(cmp_up-cross_up)*1e9'
.meas tran cmp_fall_ns param='(cmp_down-cross_down)*1e9'

* input pair source-drain voltage at the upper and lower trip points, the lower side,
* and the fold nodes (the sinks' drains) at the lower trip point
.meas tran trip_upper_v find v(VTH) when v(RAMP)=v(VTH) rise=1 td=0.9u
.meas tran trip_lower_v find v(VTH) when v(RAMP)=v(VTH) fall=1 td={1u+rise_time}
.meas tran vsd_upper_p find par('v(xcomparator.s)-v(xcomparator.fp)') when v(RAMP)=v(VTH) rise=1 td=0.9u
.meas tran vsd_upper_n find par('v(xcomparator.s)-v(xcomparator.fn)') when v(RAMP)=v(VTH) rise=1 td=0.9u
.meas tran vsd_lower_p find par('v(xcomparator.s)-v(xcomparator.fp)') when v(RAMP)=v(VTH) fall=1 td={1u+rise_time}
.meas tran vsd_lower_n find par('v(xcomparator.s)-v(xcomparator.fn)') when v(RAMP)=v(VTH) fall=1 td={1u+rise_time}
.meas tran pair_vsd_upper_v param='min(vsd_upper_p,vsd_upper_n)'
.meas tran pair_vsd_lower_v param='min(vsd_lower_p,vsd_lower_n)'
.meas tran fold_p_lower_v find v(xcomparator.fp) when v(RAMP)=v(VTH) fall=1 td={1u+rise_time}
.meas tran fold_n_lower_v find v(xcomparator.fn) when v(RAMP)=v(VTH) fall=1 td={1u+rise_time}
.meas tran fold_lower_v param='min(fold_p_lower_v,fold_n_lower_v)'

* comparator supply current, averaged over the ramp and both decisions
.meas tran comparator_ua avg par('-i(Vcomp)*1e6') from=1u to={1u+2*rise_time}
.end
