powerup: 10 us supply ramp with EN tied to the supply
.include spice/timebase.spice
.include benches/harness.inc

Vsupply vsrc 0 pwl(0 0 10u {vdd})
Ven en_src 0 pwl(0 0 10u {vdd})

.tran 1n 14u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) i(vsupply) @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
run
let startup = @m.xdut.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
wrdata powerup.txt v(clk) v(vdd) i(vsupply) startup
.endc
.end
