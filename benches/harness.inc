* bench harness: supply through 1 ohm, TRIM pins through 1 k, 0.2 pF on CLK
* The deck drives vsrc with Vsupply and en_src with Ven.
.param code=32
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

Rsupply vsrc VDD 1
Ren en_src EN 1k

* a trim pin's unused side is 1e15 ohm, so no current flows in it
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

Xdut VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK timebase
Cclk CLK 0 0.2p
