buffer_delay: enable block, CMP to CLK into 0.2 pF, and the Schmitt thresholds
.include spice/enable.spice
.include spice/bias.spice
Vsupply VDD 0 {vdd}
Ven enr 0 pwl(0 0 100n 0 1.1u {vdd} 1.2u {vdd} 2.2u 0)
Ren enr EN 1k
Vcmp cmpr 0 pulse(0 {vdd} 0 0.5n 0.5n 100n 200n)
Rcmp cmpr CMP 300
* the bias, whose VBN times the hold-off
Xbias VDD 0 PD PDB VBN VBNC VBP VBPC bias
Xenable VDD 0 EN CMP PD PDB CLK PRE VBN enable
Cclk CLK 0 0.2p
.tran 0.05n 2.4u
.meas tran schmitt_up_v find v(EN) when v(PDB)={vdd/2} rise=1
.meas tran schmitt_down_v find v(EN) when v(PDB)={vdd/2} fall=1
* edges timed from 1.5 us, once the clock hold-off after enable has ended at every corner
.meas tran rise_time trig v(CLK) val={0.1*vdd} td=1.5u rise=1 targ v(CLK) val={0.9*vdd} td=1.5u rise=1
.meas tran fall_time trig v(CLK) val={0.9*vdd} td=1.5u fall=1 targ v(CLK) val={0.1*vdd} td=1.5u fall=1
.meas tran delay_up_time trig v(CMP) val={vdd/2} td=1.5u rise=1 targ v(CLK) val={vdd/2} td=1.5u rise=1
.meas tran delay_down_time trig v(CMP) val={vdd/2} td=1.5u fall=1 targ v(CLK) val={vdd/2} td=1.5u fall=1
.meas tran rise_ns param='rise_time*1e9'
.meas tran fall_ns param='fall_time*1e9'
.meas tran delay_up_ns param='delay_up_time*1e9'
.meas tran delay_down_ns param='delay_down_time*1e9'
.end
