comparator_loops: small-step response of the first stage and Y, with the swing clamps closed

.include spice/comparator.spice

.param vcm={0.4*vdd} vstep=1m

* supplies and power-down pins
Vdd VDD 0 {vdd}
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
Cbn VBN 0 1p
Cbp VBP VDD 1p
Cbpc VBPC VDD 1p

* threshold tap held, INP steps by 1 mV through the crossing
Vth THSRC 0 {vcm}
Rth THSRC INN 63k
Cthu INN VDD 40f
Cthd INN 0 60f
Vramp RSRC 0 pwl(0 {vcm-vstep/2} 200n {vcm-vstep/2} 200.1n {vcm+vstep/2})
Rramp RSRC INP 300

XDUT VDD 0 PD PDB VBP VBPC VBN INP INN CMP CMPB comparator
Ccmp CMP 0 15f
Ccmpb CMPB 0 10f

* differences of each loop's nodes, rising for a rising INP
Bstage DSTAGE 0 V=v(xdut.d2)-v(xdut.x)
Bsecond DSECOND 0 V=v(xdut.y)

.option method=gear
.tran 2p 300n 150n
.control
save v(DSTAGE) v(DSECOND)
run
foreach node dstage dsecond
  let before = 0
  let after = 0
  meas tran before find v($node) at=199n
  meas tran after find v($node) at=299n
  let swing = after - before
  let swing_mv = swing*1e3

  * overshoot past the final value, in percent of the swing
  let extreme = after
  if swing > 0
    meas tran extreme max v($node) from=200n to=299n
    let overshoot_pct = (extreme - after)/swing*100
  else
    meas tran extreme min v($node) from=200n to=299n
    let overshoot_pct = (extreme - after)/swing*100
  end

  * 10 to 90% time, and the last exit from a 2% band about the final value
  let level10 = before + 0.1*swing
  let level90 = before + 0.9*swing
  let band_high = after + 0.02*abs(swing)
  let band_low = after - 0.02*abs(swing)
  let t10 = -1
  let t90 = -1
  let exit_high = 200n
  let exit_low = 200n
  meas tran t10 when v($node)=$&level10 cross=1 from=200n
  meas tran t90 when v($node)=$&level90 cross=1 from=200n
  meas tran exit_high when v($node)=$&band_high cross=last from=200n
  meas tran exit_low when v($node)=$&band_low cross=last from=200n
  if t10 < 0 or t90 < 0
    echo "$node: a measure failed"
  else
    let rise_ns = (t90 - t10)*1e9
    let settle_ns = (max(exit_high, exit_low) - 200n)*1e9
    echo "$node: swing $&swing_mv mV, 10 to 90% in $&rise_ns ns"
    echo "{$node}_overshoot_pct = $&overshoot_pct"
    echo "{$node}_settle_ns = $&settle_ns"
  end
end
.endc
.end
