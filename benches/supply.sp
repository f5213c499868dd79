supply: frequency across 1.62 to 1.98 V at codes 0, 15, 32 and 63
.include spice/timebase.spice
.include benches/harness.inc

.param supply=1.8
Vsupply vsrc 0 {supply}
Ven en_src 0 pwl(0 0 100n 0 105n {supply})

* A 1 ns step reads the period 0.3% short, so the step is held to 0.2 ns.
.tran 1n 4.2u 0 0.2n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd)
foreach code 0 15 32 63
  foreach level 1.62 1.71 1.80 1.89 1.98
    alterparam supply = $level
    alterparam code = $code
    reset
    run
    wrdata supply_c{$code}_v{$level}.txt v(clk) v(vdd)
    destroy all
  end
end
.endc
.end
