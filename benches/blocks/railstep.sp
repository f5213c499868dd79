railstep: RAMP and VTH after a 50 mV, 1 ns rail step during a charge phase
.include spice/bias.spice
.include spice/divider.spice
.include spice/comparator.spice
.include spice/switches.spice
.include spice/enable.spice
.include spice/timebase.spice
.include benches/harness.inc

.param step=0.05 tstep=2.5u
Vsupply vsrc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+step})
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

.option method=gear
.tran 0.5n {tstep+300n}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xdut.ramp) v(xdut.vth) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.cmp)
run
wrdata step.txt v(clk) v(vdd) v(xdut.ramp) v(xdut.vth) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.cmp)
alterparam step = 0
reset
run
wrdata quiet.txt v(clk) v(vdd) v(xdut.ramp) v(xdut.vth) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.cmp)
.endc
.end
