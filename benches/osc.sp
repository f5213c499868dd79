osc: mid code, 5 us from enable
.include spice/timebase.spice
.include benches/harness.inc

Vsupply vsrc 0 {vdd}
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

* A 1 ns step reads the period 0.3% short, so the step is held to 0.2 ns.
.tran 1n 5.1u 0 0.2n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(xdut.ramp) v(xdut.vth) i(vsupply)
run
wrdata osc.txt v(clk) v(vdd) v(xdut.ramp) v(xdut.vth) i(vsupply)
.endc
.end
