Design review
=============

The plan was reviewed before any design work, by reading the requirements, the plan and the kit's
model files and working concrete cases by hand. A second reading of the plan added the last two rows.
Each row below is a failing case that the plan had, the fix that the design carries, and the run or test
that covers it now. Results quoted here are schematic figures from the named run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - At ss, -40 C, 1.62 V the upper trip point is 0.648 V, which leaves 0.87 V of source-gate voltage
       for the input pair. A pfet_01v8 needs 1.11 V for 1 uA at 4/0.5 there, so the pair starves.
     - Blocks freq_midcode, supply_sensitivity and ripple at ss_cold
     - The pair is pfet_01v8_lvt, with its well on the common source. Every other device stays
       nfet_01v8 or pfet_01v8.
     - ``benches/blocks/comparator_dc.sp`` at ss, -40 C sweeps the common mode from 0.3 to 0.85 V and
       prints the tail current, then osc at ss_cold.
   * - 2
     - A first stage that rests at a rail must slew most of the supply on a 2 mV/ns ramp, so each
       decision takes 6 to 11 ns and the loop delay D moves with the supply.
     - Risks supply_sensitivity, and run_current if bought with current
     - The first stage's swing is bounded by clamps from the second stage back to X, D is measured at
       the ramp's own slope, and its change over 1.62 to 1.98 V is budgeted at 0.4% of T.
     - ``benches/blocks/loop_delay.sp`` forces RAMP through VTH at 2.0 and 1.2 V/us with the real bias,
       divider, comparator and switches, at 1.62 and 1.98 V.
   * - 3
     - VTH settles with R_TH C_VTH after I_H switches. Tap capacitors large enough to swamp the
       parasitics raise the frequency and at 0.5 k C_T remove the hysteresis.
     - Blocks function_tt, freq_midcode, model_agreement
     - C_VTH is the parasitics plus a 22 fF MIM plate to VDD, which sets the tap's fast division to
       0.4 of a rail step.
     - osc at tt against 2 R_TH C_T (``benches/blocks/ramp_cap.sp`` for C_T), and
       ``benches/blocks/railstep.sp`` with a 50 mV, 1 ns rail step in each phase.
   * - 4
     - The mid-code window ignored the I_C / I_D ratio, the delay spread, the MIM edge term and the poly
       width. With them, 3.5 to 6.5 MHz is missed at ff, -40 C and at ss, 105 C.
     - Blocks freq_midcode at those points
     - The locked corners are typical, slow and cold, fast and hot. I_C / I_D is held within 1%. The
       other temperature ends are crossing runs.
     - osc at the three corners. The crossing runs are not built yet and are listed as pending.
   * - 5
     - A 3 us osc run holds its ninth rising edge only at 3.01 us at ss_cold, so the measure fails on a
       working circuit or keeps a stale value.
     - Blocks freq_midcode and duty at ss_cold
     - osc runs 5 us, and the measurement prints nothing with fewer than nine full-swing rising edges.
     - ``tests/test_waveform.py`` (eight edges must fail, nine must pass) and osc at ss_cold.
   * - 6
     - The start-up figures pass on a broken oscillator. With the comparator inputs swapped CLK sticks
       high and reads as an early edge. A start-up leg left on moves neither frequency nor duty.
     - Lets enable_time and powerup_time pass falsely
     - An edge counts only if it starts four periods within 5% of the settled period. A clock that
       never settles reads as the run's length after enable, a lower bound that fails the row. powerup
       also prints the settled supply current and the start-up leg's current.
     - The planted fault ``tests/faults/swapped_comparator_inputs.patch`` must fail enable_time, and
       ``tests/test_bench.py`` has the stuck-high case.
   * - 7
     - RAMP keeps a tracking error as charge until the opposite step and VTH adds its own, so 2% on each
       costs 1.3% of a period at the ss_cold slope.
     - Risks ripple at ss_cold
     - RAMP minus VTH must move by at most 0.5% of a step. Bias lines keep little capacitance to other
       nodes.
     - ``benches/blocks/railstep.sp``. Marked for the corner work: the ss_cold run and the ripple
       sweep at 2.9 MHz are not yet recorded there.
   * - 8
     - At ff, 105 C, 1.62 V a part trimmed to code 11 has a lower trip point of 0.31 V, and 0.27 V at
       code 0 at ss, 105 C.
     - Minor, no binding row runs trimmed codes away from tt
     - The discharge and I_H sinks stay in saturation down to 0.28 V.
     - The switches bench shows the sinks 0.19% low at 0.28 V at tt. The crossing run at codes 11, 32
       and 63 is marked for the corner work.
   * - 9
     - With TRIM5 beside the rail, code 15 leaves TRIM3 to TRIM0's switches with 1.155 V of gate drive
       at ss, -40 C, 1.62 V, so their segments short only at the high supply and R_TH moves about 5%.
       The supply bench ran only code 32.
     - Blocks supply_sensitivity at trimmed codes
     - TRIM0 sits at the rail in both legs and TRIM5 farthest from it, so code 32 is the worst for gate
       drive. The supply bench runs codes 0, 15, 32 and 63 and prints the worst.
     - supply at every corner, ``freq_change_c0_pct`` to ``freq_change_c63_pct``.
   * - 10
     - The model's parameters describe no response to a rail step, so with the nominal split it shows
       almost no ripple deviation and its long ripple sweeps prove nothing.
     - Blocks the model's ripple sweeps
     - The model must take the step division of RAMP and VTH and the delay and currents against VDD
       from block benches, and be compared with the transistors at one ripple frequency.
     - Not built yet. The model and its ripple comparison are on the pending list.

Review runs
-----------

``make review`` runs the cases above that the first cut can show, outside CI, and writes
``build/review/review.txt``. The figures below are from that run on the schematic.

Input range (case 1)
   At ss, -40 C, 1.62 V the tail current stays at 12.77 uA from 0.30 to 0.80 V of common mode and is
   12.74 uA at 0.85 V. The tail cascode keeps 101 mV of margin at 0.698 V. The offset at 0.648 V is
   0.9 mV, with no difference between the rising and falling trip points.

Loop delay (case 2)
   .. list-table::
      :header-rows: 1

      * - Corner
        - Slope (V/us)
        - D at 1.62 V (ns)
        - D at 1.98 V (ns)
        - Change (ns)
      * - tt
        - 2.0
        - 28.69
        - 29.37
        - +0.68
      * - tt
        - 1.2
        - 33.96
        - 34.95
        - +0.99
      * - ss_cold
        - 2.0
        - 32.55
        - 32.38
        - -0.16
      * - ss_cold
        - 1.2
        - 38.56
        - 38.46
        - -0.10
      * - ff_hot
        - 2.0
        - 37.47
        - 31.44
        - -6.04
      * - ff_hot
        - 1.2
        - 41.38
        - 36.83
        - -4.55

   D is 13% of T at tt against the plan's 8%, and its supply change misses 0.4% of T at ff, 105 C
   (and at tt for the 1.2 V/us slope). Case 2 stays open on the pending list as supply_sensitivity.

Tap and period (case 3)
   At tt and mid code R_TH is 63.2 kohm and C_T is 1.614 pF, so 2 R_TH C_T is 204.0 ns. The osc period
   is 218.9 ns, 1.073 times that. VTH drops by 185 mV with a 4.0 ns time constant, which puts C_VTH near
   64 fF, inside the 160 fF limit.

Rail step (case 7)
   RAMP minus VTH moves by 0.04 to 1.0 mV after a 50 mV step at tt and ss_cold, read 20, 50 and 100 ns
   after the step in each phase. The limit of 0.5% of the step is 0.25 mV, so the tracking is not yet
   met. A step that lands at the falling decision matters more: it moves the period by 0.8% at tt.
