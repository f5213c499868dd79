model fit: tap voltage and Thevenin resistance of the divider at codes 0, 32 and 63
.param supply=1.8
Vsupply VDD 0 {supply}

* code 0
X0 VDD 0 VDD 0 0 0 0 0 0 TAP0 divider
* code 32
X32 VDD 0 VDD 0 0 0 0 0 VDD TAP32 divider
* code 63
X63 VDD 0 VDD VDD VDD VDD VDD VDD VDD TAP63 divider

Itest0 TAP0 0 0
Itest32 TAP32 0 0
Itest63 TAP63 0 0

.control
op
let open0 = v(tap0)
let open32 = v(tap32)
let open63 = v(tap63)
alter Itest0 dc = 1u
alter Itest32 dc = 1u
alter Itest63 dc = 1u
op
let rth0_ohm = (op1.open0 - v(tap0))/1u
let rth32_ohm = (op1.open32 - v(tap32))/1u
let rth63_ohm = (op1.open63 - v(tap63))/1u
let tap0_v = op1.open0
let tap32_v = op1.open32
let tap63_v = op1.open63
print tap0_v tap32_v tap63_v rth0_ohm rth32_ohm rth63_ohm
.endc
.end
