switches bench: ramp and hysteresis currents against RAMP and VTH
.include spice/switches.spice
.include benches/blocks/switches_standin.sp

Vdd VDD 0 {vdd}
Vpdb pdb 0 {vdd}

* copy C charges, copy D discharges and sinks I_H
Vsc VDD vddc 0
Vsd VDD vddd 0
Vcl cmpl 0 0
Vch cmph 0 {vdd}
XC vddc 0 0 pdb vbn vbnc vbp vbpc cmpl cmph rampc vthc 0 switches
XD vddd 0 0 pdb vbn vbnc vbp vbpc cmph cmpl rampd vthd 0 switches

* RAMP and VTH on one swept source
Vramp drive 0 0.5
Vmc drive rampc 0
Vmd drive rampd 0
Vtc drive vthc 0
Vmh drive vthd 0

.control
dc Vramp 0.2 0.85 0.005
let vsup = v(vdd)[0]
let vtop = 0.4*vsup + 0.05
let icharge = -i(vmc)
let idis = i(vmd)
let ihys = i(vmh)
let rcd = icharge/idis
let rhd = ihys/idis
meas dc ic_030 find icharge at=0.3
meas dc ic_050 find icharge at=0.5
meas dc ic_070 find icharge at=0.7
meas dc ic_top find icharge at=$&vtop
meas dc id_028 find idis at=0.28
meas dc id_030 find idis at=0.3
meas dc id_050 find idis at=0.5
meas dc id_070 find idis at=0.7
meas dc id_top find idis at=$&vtop
meas dc ih_028 find ihys at=0.28
meas dc ih_050 find ihys at=0.5
meas dc ih_top find ihys at=$&vtop
meas dc rcd_030 find rcd at=0.3
meas dc rcd_050 find rcd at=0.5
meas dc rcd_070 find rcd at=0.7
meas dc rcd_top find rcd at=$&vtop
meas dc rcd_max max rcd from=0.3 to=$&vtop
meas dc rcd_min min rcd from=0.3 to=$&vtop
meas dc ic_max max icharge from=0.3 to=$&vtop
meas dc ic_min min icharge from=0.3 to=$&vtop
meas dc id_max max idis from=0.28 to=$&vtop
meas dc id_min min idis from=0.28 to=$&vtop
meas dc rhd_max max rhd from=0.28 to=$&vtop
meas dc rhd_min min rhd from=0.28 to=$&vtop
let id_drop_028 = id_028/id_050 - 1
let ih_drop_028 = ih_028/ih_050 - 1
let span_cross_hi = ic_max/id_min - 1
let span_cross_lo = ic_min/id_max - 1
print vtop id_drop_028 ih_drop_028 span_cross_hi span_cross_lo

* operating points at the lower limit
alter Vramp dc=0.28
op
print @m.xd.xmndc.msky130_fd_pr__nfet_01v8[vds] @m.xd.xmndc.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xd.xmnda.msky130_fd_pr__nfet_01v8[vds] @m.xd.xmnda.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xd.xmhc.msky130_fd_pr__nfet_01v8[vds] @m.xd.xmhc.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xd.xmnha.msky130_fd_pr__nfet_01v8[vds] @m.xd.xmnha.msky130_fd_pr__nfet_01v8[vdsat]
print v(xd.sdd) v(xd.xd) v(xd.sh) v(xd.xh)

* operating points at the upper limit
let vupper = 0.4*v(vdd) + 0.05
alter Vramp dc = vupper
op
print @m.xc.xmpca.msky130_fd_pr__pfet_01v8[vds] @m.xc.xmpca.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xc.xmps.msky130_fd_pr__pfet_01v8[vds] @m.xc.xmps.msky130_fd_pr__pfet_01v8[vdsat]
print v(xc.yc) v(xc.gp) v(xd.yc) v(xc.sdd) v(xc.sh) v(xc.gc) v(xc.gu) v(vbnc) v(vbn)

* supply current in each state
alter Vramp dc=0.5
op
print i(vsc) i(vsd) i(vmc) i(vmd) i(vmh)
.endc
.end
