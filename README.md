# squarewave-timebase

A 5.0 MHz trimmed relaxation oscillator on SKY130 for the management side of an optical-link
transceiver. It clocks the serial management interface and the monitor timers, runs from 1.62 to
1.98 V between -40 and 105 C, and needs no crystal.

A split MIM capacitor on RAMP is charged by I_C and discharged by I_D between two trip points. The
comparator's hysteresis comes from current feedback: while CMP is high, a switched NMOS mirror sinks
I_H = I_D from the res_high_po divider tap VTH and lowers the trip point by I_H R_TH. The hysteresis and
the ramp slope then scale together, so the period follows R_TH C_T and, to first order, neither the
supply nor the bias current:

    T = k R_TH C_T (1 + I_D / I_C) + D

with k = 1, R_TH = 63 kohm at mid code, C_T = 1.6 pF and D the loop delay of the comparator and
switches. The tap sits at 0.4 VDD, and C_T is split 0.4 to VDD and 0.6 to VSS, so RAMP and VTH move
together through a rail step.

```
                 VDD
                  |
 TRIM0..5 --> [ divider ] -- VTH ------------+----------------+
                  |                          | INN            | I_H
                  |                    [ comparator ] -- CMP, CMPB --> [ switches ]
                  |                          | INP            | I_C, I_D
                  |                          +----- RAMP -----+---- C_UP to VDD, C_DN to VSS
 EN ------> [ enable ] -- PD, PDB to every block
                  +------ CLK (buffered CMP, low while disabled)
            [ bias ] ---- VBN VBNC VBP VBPC to comparator and switches
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | high runs the oscillator, low powers every branch down |
| TRIM0 to TRIM5 | input | trim code, TRIM5 most significant, mid code 32, higher code gives a higher frequency, about 1.2% a step |
| CLK | output | clock, held low while EN is low, drives 0.2 pF |

## Results

Figures are from the schematic (transistors with junction areas and estimated wire loads), made by
`signoff run signoff/timebase.toml` at the configuration's corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, low). Nothing is drawn
or extracted yet, and no figure comes from a model.

RESULTS_TABLE

Rows that are missed stay open in `signoff/pending` with their figure and reason. The datasheet, the
layout of the comparator and switches, and the Verilog-A model are not built yet.

## Use

Two commands do everything, from a clone:

    make sim      # the oscillator at tt: frequency, duty and current, and build/osc_tt.png
    make check    # the tests, then signoff run on every configuration in signoff/

`make sim` runs the osc bench at tt through `signoff sim` and plots CLK, RAMP and VTH. `make check`
runs the measurement package's tests with pytest and then `signoff run signoff/timebase.toml`.

The project needs these tools on PATH: ngspice 45, signoff, Python 3.11 with the packages in
`requirements.txt`, and the SKY130 kit under `$PDK_ROOT`. signoff is the project's sign-off: its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `timebase.spice` |
| `benches/` | the signoff benches (plain ngspice decks) and `harness.inc`, the shared sources and loads |
| `benches/blocks/` | block benches, run with `tools/run_deck.py` |
| `timebase/` | the measurement package (edges, periods, duty, settled first edge) and the trim and drift command benches |
| `tools/` | gm/ID table generator and lookup, the model header, the deck runner, plots |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | pytest tests on synthetic waveforms, and the planted faults |

`make tables` writes the gm/ID tables (`build/tables/`) that the device comments cite.
