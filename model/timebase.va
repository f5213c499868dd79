// Timebase behavioural model, ports as the top level: VDD VSS EN TRIM0 to TRIM5 CLK
`include "constants.vams"
`include "disciplines.vams"

module timebase_model(VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, CLK);
    inout VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, CLK;
    electrical VDD, VSS, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, CLK;
    electrical ramp, vth, latch, drive, supply_fast_c, supply_slow_c, supply_fast_d, supply_slow_d;

    // supply at which the block benches were run
    parameter real vfit = 1.8 from (0:inf);

    // timing capacitor, and its share to VDD as a rail step sees it, with CMP low and high
    parameter real ct_low = 1.28e-12 from (0:inf);
    parameter real ct_high = 1.28e-12 from (0:inf);
    parameter real up_low = 0.4 from [0:1];
    parameter real up_high = 0.4 from [0:1];

    // divider tap at codes 0, 32 and 63, linear in code between
    parameter real tap0 = 0.4 from (0:1);
    parameter real tap32 = 0.4 from (0:1);
    parameter real tap63 = 0.4 from (0:1);
    parameter real rth0 = 80e3 from (0:inf);
    parameter real rth32 = 63e3 from (0:inf);
    parameter real rth63 = 45e3 from (0:inf);
    parameter real cvth_low = 140e-15 from (0:inf);
    parameter real cvth_high = 140e-15 from (0:inf);
    parameter real vth_up_low = 0.3 from [0:1];
    parameter real vth_up_high = 0.3 from [0:1];
    // RAMP to VTH through the input pair, CMP low and high
    parameter real cpair_low = 0.0 from [0:inf);
    parameter real cpair_high = 0.0 from [0:inf);

    // ramp and hysteresis currents at vfit, and their relative change per volt of supply:
    // static, and a band-pass part that rises in tau_fast and fades in tau_slow
    parameter real ic = 3e-6 from (0:inf);
    parameter real id = 3e-6 from (0:inf);
    parameter real k = 1.0 from (0:inf);
    parameter real ic_static = 0.0;
    parameter real id_static = 0.0;
    parameter real ic_dynamic = 0.0;
    parameter real id_dynamic = 0.0;
    parameter real ic_tau_fast = 5e-9 from (0:inf);
    parameter real ic_tau_slow = 150e-9 from (0:inf);
    parameter real id_tau_fast = 5e-9 from (0:inf);
    parameter real id_tau_slow = 150e-9 from (0:inf);

    // comparator: overdrive taken up before each decision, then a lag, and the lag's change per volt
    parameter real vrise = 5e-3;
    parameter real vfall = 5e-3;
    parameter real trise = 9e-9 from (0:inf);
    parameter real tfall = 6e-9 from (0:inf);
    parameter real trise_supply = 0.0;
    parameter real tfall_supply = 0.0;
    parameter real feedback = 4.0 from (1:inf);
    parameter real tlatch = 5e-12 from (0:inf);

    // everything else the part draws while running, and the clock output
    parameter real iq = 60e-6 from [0:inf);
    parameter real rout = 500 from (0:inf);
    parameter real rreset = 20e3 from (0:inf);

    real supply, on, code, tap, rth, rtop, rbottom, state, lag;
    real icharge, idischarge, headroom_up, headroom_down;
    real ct, up, cvth, vth_up;
    real fold, hold, span, centre, overdrive, settled;
    integer iteration;

    analog function real level;
        input x, half;
        real x, half;
        begin
            level = 0.5 * (1.0 + tanh((x - half) / 0.05));
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);
        on = level(V(EN, VSS), 0.5 * supply);

        // trim code and divider
        code = level(V(TRIM0, VSS), 0.5 * supply) + 2 * level(V(TRIM1, VSS), 0.5 * supply)
            + 4 * level(V(TRIM2, VSS), 0.5 * supply) + 8 * level(V(TRIM3, VSS), 0.5 * supply)
            + 16 * level(V(TRIM4, VSS), 0.5 * supply) + 32 * level(V(TRIM5, VSS), 0.5 * supply);
        if (code < 32) begin
            tap = tap0 + (tap32 - tap0) * code / 32;
            rth = rth0 + (rth32 - rth0) * code / 32;
        end else begin
            tap = tap32 + (tap63 - tap32) * (code - 32) / 31;
            rth = rth32 + (rth63 - rth32) * (code - 32) / 31;
        end
        rtop = rth / tap;
        rbottom = rth / (1 - tap);

        // comparator state: a latch with positive feedback, then the lag to the switches
        // The latch flips where the input passes centre + fold span and centre - fold span, which are
        // +vrise and -vfall. settled is its level with no input, the root of q = tanh(feedback q).
        settled = 1.0;
        for (iteration = 0; iteration < 12; iteration = iteration + 1)
            settled = tanh(feedback * settled);
        fold = feedback * sqrt(1 - 1 / feedback) - atanh(sqrt(1 - 1 / feedback));
        span = max((vrise + vfall) / (2 * fold), 0.2e-3);
        centre = 0.5 * (vrise - vfall);
        overdrive = on * (V(ramp, vth) - centre) / span - (1 - on) * 20;
        I(latch) <+ 1e-3 * (V(latch) - tanh(overdrive + feedback * V(latch)));
        I(latch) <+ 1e-3 * tlatch * ddt(V(latch));
        hold = 0.5 * (1 + tanh((V(latch) - V(drive)) / 0.2));
        lag = max(tfall + tfall_supply * (supply - vfit), 0.1e-9)
            + (max(trise + trise_supply * (supply - vfit), 0.1e-9)
               - max(tfall + tfall_supply * (supply - vfit), 0.1e-9)) * hold;
        // The lag follows a sharpened copy of the latch, which stays put until the latch flips.
        I(drive) <+ 1e-3 * (V(drive) - tanh(4 * V(latch)) / tanh(4 * settled)) / lag;
        I(drive) <+ 1e-3 * ddt(V(drive));
        state = min(max(0.5 * (1 + V(drive)), 0), 1);

        // supply memory of the mirror lines
        I(supply_fast_c) <+ 1e-3 * (V(supply_fast_c) - supply);
        I(supply_fast_c) <+ 1e-3 * ic_tau_fast * ddt(V(supply_fast_c));
        I(supply_slow_c) <+ 1e-3 * (V(supply_slow_c) - supply);
        I(supply_slow_c) <+ 1e-3 * ic_tau_slow * ddt(V(supply_slow_c));
        I(supply_fast_d) <+ 1e-3 * (V(supply_fast_d) - supply);
        I(supply_fast_d) <+ 1e-3 * id_tau_fast * ddt(V(supply_fast_d));
        I(supply_slow_d) <+ 1e-3 * (V(supply_slow_d) - supply);
        I(supply_slow_d) <+ 1e-3 * id_tau_slow * ddt(V(supply_slow_d));

        // ramp currents, which fade as RAMP nears a rail
        headroom_up = 0.5 * (1 + tanh((V(VDD, ramp) - 0.15) / 0.03));
        headroom_down = 0.5 * (1 + tanh((V(ramp, VSS) - 0.1) / 0.03));
        icharge = on * ic * (1 + ic_static * (V(supply_slow_c) - vfit)
            + ic_dynamic * (V(supply_fast_c) - V(supply_slow_c)));
        idischarge = on * id * (1 + id_static * (V(supply_slow_d) - vfit)
            + id_dynamic * (V(supply_fast_d) - V(supply_slow_d)));

        // timing capacitor
        ct = ct_low + (ct_high - ct_low) * state;
        up = up_low + (up_high - up_low) * state;
        I(ramp, VDD) <+ ct * up * ddt(V(ramp, VDD));
        I(ramp, VSS) <+ ct * (1 - up) * ddt(V(ramp, VSS));
        I(VDD, ramp) <+ icharge * (1 - state) * headroom_up;
        I(ramp, VSS) <+ idischarge * state * headroom_down;
        I(ramp, VSS) <+ (1 - on) * V(ramp, VSS) / rreset;

        // divider tap, cut from VSS while disabled, with I_H = k I_D sunk while CMP is high
        cvth = cvth_low + (cvth_high - cvth_low) * state;
        vth_up = vth_up_low + (vth_up_high - vth_up_low) * state;
        I(VDD, vth) <+ V(VDD, vth) / rtop;
        I(vth, VSS) <+ V(vth, VSS) * (on / rbottom + 1e-12);
        I(vth, VDD) <+ cvth * vth_up * ddt(V(vth, VDD));
        I(vth, VSS) <+ cvth * (1 - vth_up) * ddt(V(vth, VSS));
        I(vth, VSS) <+ k * idischarge * state;
        I(ramp, vth) <+ (cpair_low + (cpair_high - cpair_low) * state) * ddt(V(ramp, vth));

        // steered currents dumped to the rails, and the rest of the supply current
        I(VDD, VSS) <+ icharge * state + (1 + k) * idischarge * (1 - state) + on * iq;

        // clock, CMP gated by EN
        I(CLK, VSS) <+ (V(CLK, VSS) - supply * state * on) / rout;
    end
endmodule
