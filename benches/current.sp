current: supply current running, then 5 us after EN falls
.include spice/timebase.spice
.include benches/harness.inc

Vsupply vsrc 0 {vdd}
Ven en_src 0 pwl(0 0 100n 0 105n {vdd} 5.6u {vdd} 5.605u 0)

.tran 1n 11.6u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vsupply)
run
wrdata current.txt v(clk) v(vdd) i(vsupply)
.endc
.end
