comparator power-down current and parked outputs

.include spice/comparator.spice

* supplies, power-down asserted, bias lines at their rails
Vdd VDD 0 {vdd}
Vblock VDD VDDC 0
Vpd PD 0 {vdd}
Vpdb PDB 0 0
Vbp VBP 0 {vdd}
Vbpc VBPC 0 {vdd}
Vbn VBN 0 0

* divider tap pulled high and ramp held at VSS in power-down
Vinn THSRC 0 {vdd}
Rth THSRC INN 63k
Vinp RSRC 0 0
Rramp RSRC INP 300

XDUT VDDC 0 PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB comparator
Ccmp CMP 0 15f
Ccmpb CMPB 0 10f

.control
save i(Vblock) v(CMP) v(CMPB) v(xdut.s) v(xdut.x) v(xdut.y) v(xdut.d2) v(xdut.yc)
tran 1n 2u
let ipd = -1
meas tran ipd avg i(Vblock) from=1u to=2u
let ipd_na = ipd*1e9
echo "power-down supply current $&ipd_na nA"
meas tran vcmp find v(CMP) at=2u
meas tran vcmpb find v(CMPB) at=2u
meas tran vs find v(xdut.s) at=2u
meas tran vx find v(xdut.x) at=2u
meas tran vy find v(xdut.y) at=2u
meas tran vd2 find v(xdut.d2) at=2u
meas tran vyc find v(xdut.yc) at=2u
.endc
.end
