comparator decision delay against ramp slope

.include spice/comparator.spice

.param slope=2.0
.param vh={0.4*vdd} vl={0.4*vdd-0.2}
.param tup={0.25u/slope} tdown={0.3u/slope}
.param t1=50n t2={t1+tup} t3={t2+20n} t4={t3+80n} t5={t4+tdown}
.param t6={t5+50n}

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
Cbn VBN 0 1p
Cbp VBP VDD 1p
Cbpc VBPC VDD 1p

* threshold tap through the divider's Thevenin resistance
Vth THSRC 0 PWL(0 {vh} {t3} {vh} {t3+1n} {vl})
Rth THSRC INN 63k
Cthu INN VDD 40f
Cthd INN 0 60f

* ramp, rising decision, falling decision, then 5 MHz toggling
Vramp RSRC 0 PWL(0 {vl} {t1} {vl} {t2} {vh+0.05} {t4} {vh+0.05} {t5} {vl-0.05}
+ {t6} {vl-0.1} {t6+100n} {vl+0.1} {t6+200n} {vl-0.1} {t6+300n} {vl+0.1} {t6+400n} {vl-0.1}
+ {t6+500n} {vl+0.1} {t6+600n} {vl-0.1})
Rramp RSRC INP 300

XDUT VDDC 0 PD PDB VBP VBPC VBN VBNC INP INN CMP CMPB comparator
Ccmp CMP 0 15f
Ccmpb CMPB 0 10f

Bdiff DIFF 0 V=v(INP)-v(INN)

.control
save v(DIFF) v(CMP) i(Vblock)
foreach s 2.0 1.2
  alterparam slope=$s
  reset
  tran 0.02n 1.5u

  * a measure that fails leaves these at -1
  let tcr = -1
  let tor = -1
  let tcf = -1
  let tof = -1
  let iavg = -1
  meas tran tcr when v(DIFF)=0 rise=1
  meas tran tor when v(CMP)={vdd/2} rise=1
  meas tran tcf when v(DIFF)=0 fall=1
  meas tran tof when v(CMP)={vdd/2} fall=1
  let t6 = 50n + 0.25u/$s + 100n + 0.3u/$s + 50n
  meas tran iavg avg i(Vblock) from={t6+100n} to={t6+500n}
  if tcr < 0 or tor < 0 or tcf < 0 or tof < 0 or iavg < 0
    echo "slope $s V/us: a measure failed"
  else
    let rise_ns = (tor - tcr)*1e9
    let fall_ns = (tof - tcf)*1e9
    let sum_ns = rise_ns + fall_ns
    let supply_ua = iavg*1e6
    echo "slope $s V/us rise_ns $&rise_ns fall_ns $&fall_ns sum_ns $&sum_ns supply_5mhz_ua $&supply_ua"
  end
end
.endc
.end
