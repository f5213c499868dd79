model fit: ramp and hysteresis currents, capacitance on RAMP and VTH, and the currents' answer to a rail step
* The timebase with RAMP and VTH brought out, two copies with RAMP and VTH forced by sources, CMP
* held low (RAMP below the tap) and held high (RAMP above it), and two with VTH left open.
.param supply=1.8 code=32 tap=0.64 apart=0.12 step=0.05
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* supply: a 50 mV step in 1 ns at 3.4 us
Vsupply VDD 0 pwl(0 {supply} 3.4u {supply} 3.401u {supply+step})
Ven EN 0 pwl(0 0 100n 0 105n {supply})
* Trim pins go through 1 k to the stepped rail or to VSS, as in the oscillator benches, because a
* closed trim switch's channel follows its gate through a rail step.
Rt0h TRIM0 VDD {bit0 > 0.5 ? 1k : 1e15}
Rt0l TRIM0 0 {bit0 > 0.5 ? 1e15 : 1k}
Rt1h TRIM1 VDD {bit1 > 0.5 ? 1k : 1e15}
Rt1l TRIM1 0 {bit1 > 0.5 ? 1e15 : 1k}
Rt2h TRIM2 VDD {bit2 > 0.5 ? 1k : 1e15}
Rt2l TRIM2 0 {bit2 > 0.5 ? 1e15 : 1k}
Rt3h TRIM3 VDD {bit3 > 0.5 ? 1k : 1e15}
Rt3l TRIM3 0 {bit3 > 0.5 ? 1e15 : 1k}
Rt4h TRIM4 VDD {bit4 > 0.5 ? 1k : 1e15}
Rt4l TRIM4 0 {bit4 > 0.5 ? 1e15 : 1k}
Rt5h TRIM5 VDD {bit5 > 0.5 ? 1k : 1e15}
Rt5l TRIM5 0 {bit5 > 0.5 ? 1e15 : 1k}

Xlow VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLKL RAMPL VTHL timebase_open
Xhigh VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLKH RAMPH VTHH timebase_open
Cclkl CLKL 0 0.2p
Cclkh CLKH 0 0.2p

* two more copies with VTH left open, for the tap's own division of the supply step, on a supply
* of their own so that supply_a stays the forced copies' current
Vsupplyopen VDDO 0 pwl(0 {supply} 3.4u {supply} 3.401u {supply+step})
Xlowopen VDDO 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLKLO RAMPLO VTHLO timebase_open
Xhighopen VDDO 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLKHO RAMPHO VTHHO timebase_open
Cclklo CLKLO 0 0.2p
Cclkho CLKHO 0 0.2p
Vrlo RAMPLO 0 {tap-apart}
Vrho RAMPHO 0 {tap+apart}

* RAMP moves 50 mV up and back at 2.5 us, VTH at 2.9 us, each edge in 20 ns
Vrl RAMPL 0 pwl(0 {tap-apart} 2.5u {tap-apart} 2.52u {tap-apart+step} 2.7u {tap-apart+step} 2.72u {tap-apart})
Vrh RAMPH 0 pwl(0 {tap+apart} 2.5u {tap+apart} 2.52u {tap+apart+step} 2.7u {tap+apart+step} 2.72u {tap+apart})
Vvl VTHL 0 pwl(0 {tap} 2.9u {tap} 2.92u {tap+step} 3.1u {tap+step} 3.12u {tap})
Vvh VTHH 0 pwl(0 {tap} 2.9u {tap} 2.92u {tap+step} 3.1u {tap+step} 3.12u {tap})

.option method=gear
.tran 0.2n 4u
.control
save i(Vrl) i(Vrh) i(Vvl) i(Vvh) i(Vsupply) v(CLKL) v(CLKH) v(CLKLO) v(CLKHO) v(VTHLO) v(VTHHO)
run

* held currents, as seen by the sources
meas tran ramp_low_a avg i(Vrl) from=2.3u to=2.5u
meas tran ramp_high_a avg i(Vrh) from=2.3u to=2.5u
meas tran tap_low_a avg i(Vvl) from=2.3u to=2.5u
meas tran tap_high_a avg i(Vvh) from=2.3u to=2.5u
meas tran supply_a avg i(Vsupply) from=2.3u to=2.5u
meas tran clk_low_v avg v(CLKL) from=2.3u to=2.5u
meas tran clk_high_v avg v(CLKH) from=2.3u to=2.5u
meas tran clk_low_open_v avg v(CLKLO) from=2.3u to=2.5u
meas tran clk_high_open_v avg v(CLKHO) from=2.3u to=2.5u

* currents while RAMP and VTH move up and back
meas tran ramp_low_up_a avg i(Vrl) from=2.503u to=2.517u
meas tran ramp_low_down_a avg i(Vrl) from=2.703u to=2.717u
meas tran ramp_high_up_a avg i(Vrh) from=2.503u to=2.517u
meas tran ramp_high_down_a avg i(Vrh) from=2.703u to=2.717u
meas tran pair_low_up_a avg i(Vvl) from=2.503u to=2.517u
meas tran pair_low_down_a avg i(Vvl) from=2.703u to=2.717u
meas tran pair_high_up_a avg i(Vvh) from=2.503u to=2.517u
meas tran pair_high_down_a avg i(Vvh) from=2.703u to=2.717u
meas tran tap_low_up_a avg i(Vvl) from=2.903u to=2.917u
meas tran tap_low_down_a avg i(Vvl) from=3.103u to=3.117u
meas tran tap_high_up_a avg i(Vvh) from=2.903u to=2.917u
meas tran tap_high_down_a avg i(Vvh) from=3.103u to=3.117u

* the ramp currents and the open taps through the supply step
set wr_singlescale
set wr_vecnames
wrdata step.txt i(Vrl) i(Vrh) v(VTHLO) v(VTHHO)
.endc
.end
