* stand-in bias for the switches benches
* Each unit reference is cascoded like the outputs, and each cascode gate comes
* from a cascode-size diode stacked on 0.15 V (NMOS) or VDD - 0.2 V (PMOS).
* The unit current follows the PTAT law, 2.6 uA at -40 C, 3.2 uA at 27 C, 4 uA at 105 C.

* NMOS lines
Bbn VDD vbn I = 3.2u + 9.556n*(temper-27) + 8.97p*(temper-27)*(temper-27)
XBNC vbn vbnc xbn 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBNA xbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBNB xbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bbnc VDD vbnc I = 3.2u + 9.556n*(temper-27) + 8.97p*(temper-27)*(temper-27)
XBND vbnc vbnc nref 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vnref nref 0 0.15

* PMOS lines
Bbp vbp 0 I = 3.2u + 9.556n*(temper-27) + 8.97p*(temper-27)*(temper-27)
XBPC vbp vbpc xbp VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBPA xbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Bbpc vbpc 0 I = 3.2u + 9.556n*(temper-27) + 8.97p*(temper-27)*(temper-27)
XBPD vbpc vbpc pref VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Vpref VDD pref 0.2

* line decoupling
Cbn vbn 0 2p
Cbnc vbnc 0 2p
Cbp vbp VDD 2p
Cbpc vbpc VDD 2p
