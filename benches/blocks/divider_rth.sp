divider_rth: tap ratio and Thevenin resistance at mid code
.include spice/divider.spice
Vsupply VDD 0 {vdd}
Vpdb PDB 0 {vdd}
Vt5 TRIM5 0 {vdd}
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vt4 TRIM4 0 0
Xdivider VDD 0 PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTH divider
Ih VTH 0 0
.control
op
let open = v(vth)
alter Ih dc = 1u
op
let rth_ohm = (op1.open - v(vth))/1u
let ratio = op1.open/v(vdd)
echo "rth_ohm = $&rth_ohm"
echo "tap_ratio = $&ratio"
.endc
.end
