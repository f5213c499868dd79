railstep_scan: the oscillator at mid code with one 50 mV, 1 ns rail step
.include spice/timebase.spice
.include benches/harness.inc

* step=0 gives the quiet run; the run ends 1 us after the settle time
.param step=0.05 settle=4u tstep={settle+0.3u} inner=0
Vsupply vsrc 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+step})
Ven en_src 0 pwl(0 0 100n 0 105n {vdd})

* inner=1 also writes RAMP and VTH. It is off by default because the model's timebase, which runs
* this deck too, has no such nodes and wrdata stops on a missing vector.
.csparam inner={inner}
.tran 0.2n {settle+1u}
.control
set wr_singlescale
set wr_vecnames
if inner
  save v(clk) v(xdut.cmp) v(xdut.ramp) v(xdut.vth)
else
  save v(clk) v(xdut.cmp)
end
run
if inner
  wrdata scan.txt v(clk) v(xdut.cmp) v(xdut.ramp) v(xdut.vth)
else
  wrdata scan.txt v(clk) v(xdut.cmp)
end
.endc
.end
