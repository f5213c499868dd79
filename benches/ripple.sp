ripple: 50 mV square ripple on the rail through 1 ohm, 1 ns edges
.include spice/timebase.spice
.include benches/harness.inc

* ripple from 3.5 us, after eight reference periods
.param ripple_mhz=2.9 ripple_start=3.5u
.param half={0.5/(ripple_mhz*1e6)}
Vsupply vsrc 0 pulse({vdd} {vdd+0.05} {ripple_start} 1n 1n {half-1n} {2*half})
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

* A 1 ns step reads the period 0.3% short, so the step is held to 0.2 ns.
.tran 1n 15u 0 0.2n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
run
wrdata ripple.txt v(clk) v(vdd)
.endc
.end
