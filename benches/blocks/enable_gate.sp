enable block: clock hold-off after EN rises, the cut when EN falls, and its supply current
.option method=gear

.include spice/enable.spice
.include spice/bias.spice

Vdd VDDS 0 {vdd}
Vblock VDDS VDD 0

* EN through 1 k: on at 100 ns, off at 2.6 us, back on after a 30 ns low, off again at 3.5 us
Ven ENS 0 pwl(0 0 100n 0 105n {vdd} 2.6u {vdd} 2.605u 0 2.635u 0 2.64u {vdd} 3.5u {vdd} 3.505u 0)
Ren ENS EN 1k

* CMP held high through the comparator's output resistance, so CLK follows the gate alone
Vcmp CMPS 0 {vdd}
Rcmp CMPS CMP 2k

* the power-down lines of every block, and the clock load
Cpd PD 0 0.3p
Cpdb PDB 0 0.3p
Cclk CLK 0 0.2p

* the bias, whose VBN times the hold-off, outside the block's current
Xbias VDDS 0 PD PDB VBN VBNC VBP VBPC bias
XDUT VDD 0 EN CMP PD PDB CLK PRE VBN enable

.tran 0.1n 4.5u
.meas tran holdoff_time trig v(EN) val={vdd/2} rise=1 targ v(CLK) val={vdd/2} rise=1
.meas tran cut_time trig v(EN) val={vdd/2} fall=1 targ v(CLK) val={vdd/2} fall=1
.meas tran holdoff_again_time trig v(EN) val={vdd/2} rise=2 targ v(CLK) val={vdd/2} rise=2
.meas tran cut_again_time trig v(EN) val={vdd/2} fall=2 targ v(CLK) val={vdd/2} fall=2
* the hold-off capacitor's charging tail has died away by 2.2 us, even at ss_cold
.meas tran run_current avg i(Vblock) from=2.2u to=2.59u
.meas tran pdown_current avg i(Vblock) from=4.3u to=4.5u
.meas tran holdoff_ns param='holdoff_time*1e9'
.meas tran cut_ns param='cut_time*1e9'
.meas tran holdoff_again_ns param='holdoff_again_time*1e9'
.meas tran cut_again_ns param='cut_again_time*1e9'
.meas tran run_na param='run_current*1e9'
.meas tran pdown_na param='pdown_current*1e9'
.end
