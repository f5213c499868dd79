ripple near the clock: 50 mV square ripple within 2.5% of the corner's own clock
.include spice/timebase.spice
.include benches/harness.inc

* The first run, without ripple, measures the settled clock f0 before 6 us; the second runs
* the same deck with the ripple at ripple_ratio times f0 from 6 us. The ripple rides from
* VDD up to VDD + 50 mV, so the rail stays inside 1.62 to 1.98 V.
.param ripple_ratio=1.025 ripple_start=6u
.param ripple_mhz=5 ripple_mv=0
.param half={0.5/(ripple_mhz*1e6)}
Vsupply vsrc 0 pulse({vdd} {vdd+ripple_mv*1m} {ripple_start} 1n 1n {half-1n} {2*half})
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})
* the ratio and the supply as node voltages, for the control block
Vratio ratio 0 {ripple_ratio}
Vlevel level 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(ratio) v(level)
* settled clock: five periods from 3.8 us, before the ripple's start
tran 1n 6u 0 0.2n
let half_vdd = v(level)[0]
meas tran clk_a when v(clk)=half_vdd rise=1 td=3.8u
meas tran clk_b when v(clk)=half_vdd rise=6 td=3.8u
let f0_mhz = 5 / (clk_b - clk_a) / 1e6
let rip_mhz = v(ratio)[0] * f0_mhz
echo "clock_mhz = $&f0_mhz"
echo "ripple_mhz = $&rip_mhz"
alterparam ripple_mhz = $&rip_mhz
alterparam ripple_mv = 50
reset
tran 1n 17.5u 0 0.2n
wrdata ripple_near.txt v(clk) v(vdd)
.endc
.end
