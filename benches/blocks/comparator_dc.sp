comparator tail current against common mode, offset and INN capacitance

.include spice/comparator.spice

* supplies and power-down pins
Vdd VDD 0 {vdd}
Vblock VDD VDDC 0
Vpd PD 0 0
Vpdb PDB 0 {vdd}

* bias stand-in, unit current following the PTAT law
Bbn VDD VBN I={3.2u*(1+0.003*(temper-27))}
XRN VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP RP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRPC VBP VBPC RP VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Bbp VBP 0 I={3.2u*(1+0.003*(temper-27))}
Vrc RC 0 {vdd-0.2}
XRC VBPC VBPC RC VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Bbc VBPC 0 I={3.2u*(1+0.003*(temper-27))}

* inputs through their source impedances
Vinn THSRC 0 dc 0.648 ac 1
Rth THSRC INN 63k
Vinp RSRC 0 dc 0.648
Rramp RSRC INP 300

XDUT VDDC 0 PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB comparator
Ccmp CMP 0 15f
Ccmpb CMPB 0 10f

.control
let itail_min = 1e9
let vcm_min = 0
echo "vcm_v itail_ua tail_cascode_margin_mv"
foreach vcm 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.648 0.70 0.75 0.80 0.85
  alter Vinn dc = $vcm
  alter Vinp dc = $vcm
  op
  let itail = @m.xdut.xmtc1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmtc2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmtc3.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmtc4.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmtc5.msky130_fd_pr__pfet_01v8[id]
  let itail_ua = abs(itail)*1e6
  let margin_mv = (abs(@m.xdut.xmtc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtc1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "$vcm $&itail_ua $&margin_mv"
  if itail_ua < itail_min
    let itail_min = itail_ua
    let vcm_min = $vcm
  end
end
echo "lowest tail current $&itail_min uA at vcm $&vcm_min V"

* offset and trip-point agreement at 0.648 V, INP swept up then down
alter Vinn dc = 0.648
dc Vinp 0.628 0.668 0.0002
let trip_up = -1
meas dc trip_up when v(CMP)={vdd/2} rise=1
set trip_up = "$&trip_up"
dc Vinp 0.668 0.628 -0.0002
let trip_down = -1
meas dc trip_down when v(CMP)={vdd/2} fall=1
set trip_down = "$&trip_down"
if $trip_up < 0 or $trip_down < 0
  echo "offset: a measure failed"
else
  let offset_up_mv = ($trip_up - 0.648)*1e3
  let offset_down_mv = ($trip_down - 0.648)*1e3
  let trip_gap_mv = ($trip_up - $trip_down)*1e3
  echo "offset at 0.648 V: rising $&offset_up_mv mV falling $&offset_down_mv mV gap $&trip_gap_mv mV"
end

* INN capacitance from the current through the tap resistor
alter Vinp dc = 0.648
ac lin 1 10meg 10meg
let iinn = (v(THSRC) - v(INN))/63k
let cinn_ff = imag(iinn/v(INN))/(2*pi*10meg)*1e15
echo "INN capacitance at the trip point $&cinn_ff fF"
alter Vinp dc = 0.848
ac lin 1 10meg 10meg
let iinn = (v(THSRC) - v(INN))/63k
let cinn_off_ff = imag(iinn/v(INN))/(2*pi*10meg)*1e15
echo "INN capacitance with INP 0.2 V above $&cinn_off_ff fF"
alter Vinp dc = 0.448
ac lin 1 10meg 10meg
let iinn = (v(THSRC) - v(INN))/63k
let cinn_on_ff = imag(iinn/v(INN))/(2*pi*10meg)*1e15
echo "INN capacitance with INP 0.2 V below $&cinn_on_ff fF"
.endc
.end
