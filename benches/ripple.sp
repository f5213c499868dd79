ripple: 50 mV square ripple on the rail through 1 ohm, 1 ns edges
.include spice/timebase.spice
.include benches/harness.inc

* The ripple rides from VDD up to VDD + 50 mV, so the rail stays inside 1.62 to 1.98 V.
* It starts at 6 us: the period still lengthens by 0.35% over the first 3.5 us at ss_cold
* and has settled by 5 us, so the eight periods before the ripple give a settled reference.
.param ripple_mhz=2.9 ripple_start=6u
.param half={0.5/(ripple_mhz*1e6)}
Vsupply vsrc 0 pulse({vdd} {vdd+0.05} {ripple_start} 1n 1n {half-1n} {2*half})
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

* 40 periods after 6 us, 11 us at the slowest corner
* A 1 ns step reads the period 0.3% short, so the step is held to 0.2 ns.
.tran 1n 17.5u 0 0.2n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
run
wrdata ripple.txt v(clk) v(vdd)
.endc
.end
