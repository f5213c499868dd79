railstep_scan: the oscillator at mid code with one 50 mV, 1 ns rail step
.include spice/timebase.spice
.include benches/harness.inc

* step=0 gives the quiet run
.param step=0.05 tstep=3u
Vsupply vsrc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+step})
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

.tran 0.2n 3.6u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.cmp)
run
wrdata scan.txt v(clk) v(xdut.cmp)
.endc
.end
