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

Second review, after the first cut
----------------------------------

The first cut was read again against the revised plan, its netlists, benches and design notes, and
cases were worked by hand. Rows S1 to S7 are that review's cases, and rows F1 to F8 are findings from
reading the first cut's waveforms and sign-off run. Figures are from the sign-off run of 2026-12-24
(comparator and switches extracted, the other blocks schematic) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The pair's headroom was set at the mid-code lower trip point. At code 0 the lower trip point is
       0.31 to 0.32 V at ff, 105 C, 1.62 V, so the pair keeps far less than 0.15 V.
     - Blocks supply_sensitivity at ff_hot
     - Two comparators with the headroom were tried (at least 0.176 V at codes 0 and 32). Neither was
       adopted, because both missed the delay targets. The adopted comparator keeps 0.028 V at code 0
       and 0.043 V at code 32 at ff_hot, 1.62 V.
     - ``make loop-delay`` (``tools/loop_delay_table.py``) prints the pair's source-drain voltage at
       both trip points at codes 0 and 32. Open: supply_sensitivity is on the pending list.
   * - S2
     - VTH's fast division depended on the comparator state (0.40 against 0.344), and only one half of
       the tap's split followed the MIM corner.
     - Keeps ripple open
     - I_H is switched below its cascode and both halves of the split are MIM. The held-state bench
       read 0.398 and 0.403 in the two states at tt, but the running oscillator read VTH at 0.35 in both
       phases at ss_cold against RAMP's 0.40, and the rail-step scan's worst periods came from I_H
       following the rail through the switches' mirror lines, not from the comparator (row T1). The
       split was set again from the differenced scan (row T8).
     - ``make railstep-scan`` at the three corners and both signs, whose tables are in the design notes.
       ``benches/blocks/ramp_cap.sp`` holds one state and cannot show the I_H term.
   * - S3
     - The delay budget ignored the other supply terms (trim switches, currents, divisions, dump nodes).
     - Blocks supply_sensitivity at ss_cold
     - The trim switches are four times wider. The budget table, term by term, is in the design notes.
     - ``benches/blocks/supply_terms.sp`` at the three corners, and the supply bench (0.31% at ss_cold).
   * - S4
     - Centring the mid code on the window's middle ignores the passives' lopsided spread.
     - Blocks freq_midcode at the ff, -40 C crossing
     - C_T is 1.28 pF, which puts the lowest and highest mid-code frequencies over the corners and
       crossings at nearly equal ratios inside the window.
     - ``make crossings``, table in the design notes.
   * - S5
     - CI could pass 30 minutes with the drawn blocks and the mismatch rows at three corners.
     - Partly wrong (8 cores)
     - The jitter bench reads its noise at the first stage's output with a coarser trip sweep, which
       took it from about 16 minutes to under 2 at tt.
     - ``.ci/run`` prints its wall time.
   * - S6
     - The ramp and hysteresis mirrors ran at gm/ID 14 to 18 and copied the bias block's references,
       so k and I_C / I_D varied by 2 to 4% (one sigma).
     - Left the mismatch rows with no margin
     - Local mirrors in the switches at long L. Sigma of I_C / I_D is 0.68, 0.92 and 0.50%, and of k
       0.72, 0.95 and 0.54% at tt, ss_cold and ff_hot, extracted.
     - signoff/switches.toml rows ratio_sigma and k_sigma (20 samples a corner), and the mismatch rows of
       signoff/timebase.toml at three corners.
   * - S7
     - The rising decision waits for X to slew on over 100 fF, the falling one slows without pair
       headroom, and Y trips a VDD/2 inverter.
     - Blocks supply_sensitivity and ripple
     - Not fixed. The fourth attempt (two comparators) is recorded in the design notes.
     - ``make loop-delay``, and signoff/comparator.toml rows decision_rise and decision_fall (open).
   * - F1
     - The oscillator benches ran with trapezoidal integration, which rang at every CMP edge.
     - Spikes on CLK and false currents
     - Every signoff bench runs with gear (``[spice] options``), and so do the block benches.
     - Every run of signoff/timebase.toml. The tt frequency moved by 0.3% on the first cut.
   * - F2
     - tools/kit.py fell back to a fixed kit path when PDK_ROOT was unset.
     - A run could use another kit silently
     - It stops with a message naming PDK_ROOT.
     - ``tests/test_kit.py``.
   * - F3
     - The jitter bench took a fixed 2 V/us slope and a 10 ns decision.
     - The estimate did not follow the corner
     - The bench runs the oscillator beside the noise circuit and takes the ramp's slope at the upper
       trip point and the decision time from it (2.38 V/us and 12.0 ns at tt, extracted).
     - jitter at tt in signoff/timebase.toml, still labelled an estimate.
   * - F4
     - Local loops (the comparator's swing clamps and the bias loop) had no stability evidence.
     - Specification asks for it
     - A 5% current step into the bias core, with the unit current's overshoot and settling, as two
       rows of signoff/timebase.toml, and a 1 mV input step at the comparator's trip point, with the
       first and second stages' overshoot, as two rows of signoff/comparator.toml.
     - bias_loop_overshoot (at most 0.38%) and bias_loop_settling (at most 211 ns) at the three corners.
       first_stage_overshoot and second_stage_overshoot show none at the three corners, extracted, and
       the stages settle within 2% in 77 to 94 ns.
   * - F5
     - Case 7 of the first review (RAMP minus VTH within 0.5% of a rail step) was open at ss_cold.
     - Risks ripple
     - The tap's split is MIM on both sides and balanced to RAMP's division.
     - ``make railstep-scan`` at ss_cold. The ripple row is still open.
   * - F6
     - Case 8 of the first review (sinks at the lower trip point at ff, 105 C, 1.62 V at codes 11, 32 and
       63) was open.
     - Minor
     - The sinks keep 13 to 15 mV above their saturation voltages at 0.28 V there.
     - ``benches/blocks/supply_terms.sp`` and ``benches/switches_ratio.sp``. A trimmed-code crossing
       run at codes 11 and 63 was not made.
   * - F7
     - Drawn mirror units folded into narrow fingers copy a different model bin.
     - Moves I_C by 17%
     - Mirror units and feeds are drawn as one finger of the schematic's width.
     - signoff/switches.toml row ratio on the extracted layout.
   * - F8
     - The rail-step tracking and decision sensitivity now depend on the switches' local mirror lines.
     - Ripple rose from 1.75% to 3.81% at ss_cold, 2.9 MHz
     - Fixed with row T1. gp is decoupled to VDD and gc to VSS, and the lines are precharged during the
       clock hold-off so that the start stays fast.
     - Rows ic_step, id_step and ih_step of signoff/switches.toml, and the ripple row of
       signoff/timebase.toml at nine points.

Third review, after the drawn core
----------------------------------

The ripple and loop-delay waveforms of the extracted oscillator were read cycle by cycle, and three
diagnostic runs changed the netlist in ways that are not designs (ideal capacitors on the switches'
mirror lines, an ideal buffer in front of the comparator's INN, the first-stage mirror swapped to
nfet_01v8_lvt) to separate the causes. A reviewer who had no part in the revision then read the
plan and the netlists and worked cases by hand, which gave rows T6 to T8. Figures are from the runs
that each row names, made on 2026-12-24, for rows T3 to T7 and T9 on 2026-12-25 with the folded
comparator, and for row T11 on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - At ss_cold, 2.9 MHz, two of 40 periods lost 4.11% and 2.88%, each with a step 13 to 18 ns before
       CMP fell. Ideal 2 pF on gp, gu and gc brought the nine ripple points to 0.51 to 1.18%, so I_H and
       I_D follow a rail step through the switches' mirror lines. The comparator's own response is not
       the cause.
     - Blocked ripple (4.08% against 1.5%)
     - gp is decoupled to VDD and gc to VSS with gate capacitors, and gu carries the larger NMOS mirror
       gates.
       On the extracted switches a 50 mV step moves I_C, I_D and I_H by at most 0.23, 0.14 and 0.14%
       from 5 ns on, and the ripple row reads 0.26 to 1.25% at its nine points (sign-off run of
       2026-12-25, folded comparator).
     - Rows ic_step, id_step and ih_step of signoff/switches.toml, and the ripple row of
       signoff/timebase.toml at its nine points.
   * - T2
     - With the lines decoupled the first steady cycle came 3.6 us after enable at ss_cold.
     - Would block enable_time
     - The lines are precharged from replicas at 16 times the current while the clock hold-off lasts.
       The hold-off is timed by a VBN unit, so it runs only once the bias does, after EN and on a
       supply ramp alike. The replicas draw nothing in power-down or once released.
     - enable_time, powerup_time and pdown_current of signoff/timebase.toml.
       In the sign-off run of 2026-12-25 the first settled edge comes 0.53 to 1.01 us after enable and
       0.08 to 0.69 us after a supply ramp, and the part draws 9.8 nA in power-down at tt.
   * - T3
     - The comparator's decision rows run both decisions at 0.4 VDD, while the oscillator's falling
       decision happens at the lower trip point, where the pair keeps 43 mV at ff, 105 C, 1.62 V.
     - The rows cannot see the cause of the supply miss
     - ``benches/comparator_decision.sp`` now runs the falling decision at the lower trip point of code 0
       at the corner (the divider's tap at code 0 less a cascoded copy of the bias unit) and the rising
       one at the upper trip point.
     - Rows decision_rise and decision_fall of signoff/comparator.toml. On the drawn comparator they
       read 10.8 to 13.1 ns and 6.7 to 10.1 ns against 4 ns, and stay open.
   * - T4
     - At ff, 105 C, code 32 the falling decision takes 15.3 ns at 1.62 V and 11.0 ns at 1.98 V, and the
       rising decision 10.3 to 11.2 ns everywhere.
     - Blocks supply_sensitivity (4.50% against 1%)
     - The pair is folded into VBN sinks, and the folded stage drives a PMOS second stage whose output
       rests between two clamps referred to VSS and trips an NMOS stage.
       At ff, 105 C, code 32 the falling decision now takes 7.4 ns at 1.62 V and 7.0 ns at 1.98 V, and
       D moves by +0.34 to +0.77 ns there (``make loop-delay``, extracted). The decisions in the loop still
       take 7.0 to 14.8 ns against 4 ns, because Y rests about 0.2 V from the next trip.
     - ``make loop-delay`` and the supply row of signoff/timebase.toml (0.25, 0.38 and 0.83% at tt, ss_cold and ff_hot, sign-off run of 2026-12-25).
   * - T5
     - The drawn comparator carries 27 fF of wiring on X and 48 fF on Y, against 2 and 3 fF estimated.
     - Adds to every decision
     - The folded comparator is drawn with X, Y and D each in one channel and no spine.
     - The comparator's extraction: X 6.4 fF and Y 7.2 fF of wiring (design notes, "Folded comparator
       drawn compact"); DRC, LVS and extraction of signoff/comparator.toml pass.
   * - T6
     - A diode-connected first-stage load cannot give the pair its headroom at code 0 at ff, 105 C,
       1.62 V.
     - Would block supply_sensitivity at ff_hot
     - The first stage is folded into low-voltage NMOS sinks with VBNC cascodes.
     - ``benches/blocks/loop_delay.sp`` at code 0, ff, 105 C, 1.62 V: the pair keeps 0.202 V at 2.0 V/us
       and 0.192 V at 1.2 V/us, and 0.591 V at ss, 105 C, code 0, 1.62 V; the fold nodes sit at 0.137 to
       0.233 V (extracted).
   * - T7
     - The trial points of the comparator attempts ran ss, -40 C only at 1.62 V and never ran ss, 105 C,
       code 0, 1.62 V.
     - Risks supply_sensitivity at ss_cold and tt
     - Every comparator of the fifth attempt ran both supplies at each corner, both slopes and codes 0
       and 32, and ss, 105 C, code 0, 1.62 V, with a 50 mV rail step at each crossing.
     - The loop-delay tables of the three candidates and of the drawn comparator in the design notes.
   * - T8
     - A division read off the ripple bench's own waveforms carries the ramp's slope during the edge and
       VTH's settling after each I_H switch, which are as large as the error sought.
     - Would tune the tap on wrong readings
     - Divisions are read by ``timebase.railstep.step_division`` from one stepped run differenced
       against the same deck without the step, and the tap's split was set from that reading.
       The divisions agree within 0.010 at tt and ss_cold and differ by 0.013 at ff_hot with CMP high,
       which stays on the pending list. A single step during the falling decision still moves its
       period by up to 1.15% against the 0.5% target (first cut's comparator, not run again), and stays
       open.
     - ``tests/test_railstep.py`` and ``make railstep-scan`` at three corners and both signs.
   * - T9
     - A comparator that decides in a few ns shortens every period by 15 to 25 ns and widens the
       untrimmed spread, already 3.508 to 6.499 MHz over the crossings.
     - Would move freq_midcode at the crossings out of its window
     - On the drawn blocks the folded comparator's D at tt is about 2 ns shorter than the first cut's
       and about 11 ns shorter at ff_hot. C_T is 1.43 pF, set from the schematic. Centring it on the
       extracted spread (about 1.34 pF) would shorten the period by 6% and raise every ripple figure
       in proportion, so two crossings stay under 3.5 MHz and are listed.
     - ``make crossings`` with each crossing's supply change: 3.432 to 5.965 MHz, supply change -0.70 to
       +1.04% (design notes, "Crossings").
   * - T10
     - Ripple within 2.5% of the clock locked the clock to it (2.22% at ss_cold).
     - Blocks ripple
     - Low clamp drawn from XM. The string's top leg sits in an n-well on VDD, and the tap split is
       35 / 53 fF.
     - Row ripple_near_clock, signoff/timebase.toml.
   * - T11
     - Ripple at 0.955 to 0.97 f0 landed in both decisions, 1.64% at ss_cold.
     - Blocks ripple
     - A 6.5 fF plate from D to VSS balances the first-stage mirror.
     - Row ripple_near_clock, ``make ripple-near-sweep``.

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
