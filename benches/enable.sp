enable: first full-swing edge after EN rises on a settled supply
.include spice/timebase.spice
.include benches/harness.inc

Vsupply vsrc 0 {vdd}
Ven en_src 0 pwl(0 0 300n 0 305n {vdd})

.tran 1n 5.3u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(en)
run
wrdata enable.txt v(clk) v(vdd) v(en)
.endc
.end
