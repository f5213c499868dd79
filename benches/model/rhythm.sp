model fit: ramp currents while the switches toggle at the clock rate, RAMP forced in a triangle through the trip points
* The timebase without its timing capacitor and with RAMP and VTH brought out. RAMP is driven
* through 100 ohm, so the source's current is the switches' current into RAMP less what the
* parasitic capacitance on RAMP takes.
.param supply=1.8 code=32 rise=100n fall=100n top=0.9 bottom=0.3 cycles=6
.param start=1.6u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

Vsupply VDD 0 {supply}
Ven EN 0 pwl(0 0 100n 0 105n {supply})
Vt0 TRIM0 0 {bit0*supply}
Vt1 TRIM1 0 {bit1*supply}
Vt2 TRIM2 0 {bit2*supply}
Vt3 TRIM3 0 {bit3*supply}
Vt4 TRIM4 0 {bit4*supply}
Vt5 TRIM5 0 {bit5*supply}

Xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK RAMP VTH timebase_open
Cclk CLK 0 0.2p

* a triangle from bottom to top and back, repeated
* A zero pulse width would default to the run's length, so it is 1 ps.
Vramp ramp_src 0 pulse({bottom} {top} {start} {rise} {fall} 1p {rise+fall+1p})
Rramp ramp_src RAMP 100

.option method=gear
.tran 0.1n {start+cycles*(rise+fall)}
.control
save v(RAMP) v(VTH) i(Vramp)
run
set wr_singlescale
set wr_vecnames
wrdata rhythm.txt v(RAMP) v(VTH) i(Vramp)
.endc
.end
