Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come from
the block benches under ``benches/blocks`` on the schematic unless an entry says otherwise, and the runs
named by date were made on 2026-12-24.

Bias
----

VBNC generator could not start
   The first VBNC generator took its current from VBP. The VBN and VBP references both need VBNC before
   they conduct, so the loop had a second zero-current state that the start-up did not cover. VBNC is now
   fed from a copy of the beta-multiplier core current.

Slow recovery from power-down
   288 fF of decoupling on the core gates stored the start-up overshoot and stretched recovery to
   0.52 to 0.74 us. The core gates were cut to 50 fF, and the four bias lines kept their 290 fF each.
   That held for the uncascoded core. The cascoded core now carries about 200 fF on each core gate,
   800 fF on VBN and VBNC and 290 fF on VBP and VBPC, and its recovery is covered by the entry on the
   cascoded lines below.

VBP settled too slowly at ss, -40 C
   VBP carries about 3 pF of PMOS unit gates. A single diode-connected reference unit gave a 75 ns time
   constant and 0.69 us of settling. The reference now has two units, and the start-up also pulls VBP
   down, which brings settling to 0.42 us.

VBPC starved the PMOS reference
   A 1 uA sink slews VBPC down slowly after power-down, so the reference cascode starved, VBP undershot and
   the PMOS loads overshot to twice their current. The start node now pulls VBPC down as well
   (XMstartvbpc).

Bias generator over its current budget
   Two VBP reference units put the first bias block at 13.8 uA at tt against a 13 uA share, and the
   cascoded core brings it to 14.9 uA. Halving the cascode generator currents met the share but slowed
   ss, -40 C settling to 0.67 us, so it was not kept. The IP's 120 uA limit is unaffected.

Power-down current read from trapezoidal ringing
   The trapezoidal integrator rang by about 47 nA on the power-down supply current, which hides a
   nanoampere figure. The bias bench uses ``method=gear``.

Current switches
----------------

Trapezoidal ringing at the CMP edges
   The current of the source holding RAMP alternated by 500 uA at each CMP edge. The switch benches use
   ``method=gear``.

Bias decoupling started empty under ``uic``
   With ``uic`` the bias line capacitors began at 0 V, the PMOS source came up fully on and drove RAMP to
   1 V. The ramp bench dropped ``uic`` and holds RAMP with ``.ic`` through the operating point.

Dump follower parked the cascode drain too high
   At W=1 L=0.15 the NMOS dump follower held the discharge cascode drain 0.25 to 0.43 V above the upper
   trip point, and the drain's charge went into RAMP at each discharge start (1.8 fC at tt, 3.0 fC at
   ff, 105 C). At W=0.42 L=1 it parks the drain near the trip point and the charge is 0.4 fC at tt.

``temper`` rejected in ``.param``
   ngspice 45 does not accept ``temper`` in a ``.param`` expression. The stand-in bias's temperature law
   is a B-source.

False settled error after a rail step at ff, 105 C
   The first step bench compared the current at two different points of the ramp, and the load on RAMP
   changes along the ramp at ff, 105 C, so it showed a 0.19% settled change in I_C that was not there.
   The bench now compares the same point of the previous ramp.

Ramp current ratio set by the bias block's references
   The first cut copied VBP and VBN straight into I_C and I_D, so the mismatch of the bias block's own
   PMOS and NMOS reference units, at gm/ID 14 to 18, went into I_C / I_D. Over 20 samples of
   ``benches/switches_ratio.sp`` the ratio had a sigma of 2.9, 3.9 and 2.2% at tt, ss_cold and ff_hot,
   and k one of 3.2, 4.0 and 2.5%. The switches now build their own mirrors. One copy of the bias unit
   feeds a local PMOS diode, two PMOS groups copy it (I_C, and the feed of a local NMOS reference), and
   I_D and I_H copy that reference. Only the switches' own groups then enter the ratio.

Large mirror units slowed the start after enable
   With the local mirrors at W=14 L=17 (PMOS) and W=15 L=20 (NMOS) the sigma fell to 0.4 to 0.7%, but
   the 13 pF of PMOS gates on gp slewed on 3.2 uA for about 3 us after enable, and the oscillator at
   ss_cold never settled within the enable bench (first edge read as 5.0 us). At a quarter of the area
   (W=7 L=8.5 and W=7.5 L=10) the first settled edge comes 0.94 us after enable at ss_cold, and the
   sigma over 20 samples is 0.68, 0.92 and 0.50% for I_C / I_D and 0.72, 0.95 and 0.54% for k, at tt,
   ss_cold and ff_hot, on the extracted layout (``signoff run signoff/switches.toml``). That is under
   the 1% aim but not well under it at ss_cold. The line precharge later allowed the larger PMOS
   units again (see the entry on the mismatch sample below).

Bias left in its zero-current state by a DC start
   With a plain operating point the bias block stayed off at ss_cold in ``benches/switches_ratio.sp``
   and ``benches/blocks/ramp_cap.sp``, so their currents read near zero. The ratio bench now releases
   the bias from a power-down pulse at 200 ns, as the part does. ``ramp_cap.sp`` still starts from its
   operating point, so its ss_cold figures are not used.

Sinks at 0.28 V with strong inversion
   gm/ID 6 to 10 does not fit the 0.28 V lower trip point. Two stacked NMOS at gm/ID 10 need about
   0.31 V at ff, 105 C. The units run at gm/ID 13 with long L, and the drop across the res_high_po in
   the local reference (XRNC) holds the unit drains 15 to 20 mV above their saturation voltage at ff,
   105 C, 1.62 V.

PMOS output conductance skewed I_C / I_D
   I_C's unit drain sits at the common-gate level of the charge switch (1.04 V at ss, -40 C) while the
   reference group drained into the cascode gate line (0.80 V). At 3.7%/V this read -0.72% at ss_cold.
   A replica of the charge switch (XMPRS) gives both groups the same drain voltage, and the ratio is
   +0.2 to +0.35% at every corner.

VTH capacitance changed with the comparator state
   The first cut steered I_H at the cascode drain, so the switch put 2 fF on VTH while CMP was low and
   11 fF while high, against a 22 fF plate to VDD, and the tap's fast division of a rail step was 0.40 in
   one phase and 0.344 in the other. I_H and I_D are now switched at the unit drain below their
   cascodes, so VTH and RAMP each see one cascode drain in both phases (140.2 and 140.4 fF on VTH at tt
   without the comparator, ``benches/blocks/ramp_cap.sp``). Both halves of the tap's split are MIM, so
   the division follows the capacitor corner, with 16 fF of poly, drain and wiring left out of the MIM.

Mirror lines carried a rail step into I_H
   The rail-step scan of the first drawn core blamed the comparator's own response for the periods lost
   to a step just before the falling decision. That reading was wrong. With ideal 2 pF from gp to VDD
   and from gu and gc to VSS inside the extracted switches, ripple at ss_cold and 2.9 MHz fell from
   4.08% to 0.95%, and an ideal buffer in front of INN changed nothing more. The lines follow a step
   through what they keep to the other rail and settle through about 80 kohm, and I_H reaches VTH only
   while CMP is high, so the tap's division collapsed in that phase alone. A held-state bench such as
   ``benches/blocks/ramp_cap.sp`` cannot see this term. gp now carries gate capacitors to VDD and gc to
   VSS, and ``benches/switches_railstep.sp`` reads each current from 5 ns after a 50 mV, 1 ns step of
   either sign. The first sizing (12 units of 10 x 10 um on gp, 4 on gc, 3 on gu) gave I_C 0.19%, I_D
   0.16% and I_H 0.27% at ss_cold on the extracted block. With the larger mirrors of a later entry,
   two units on gp beside 12 pF of mirror gates and seven on gc give I_C 0.23%, I_D 0.14% and I_H
   0.14% at ss_cold, the worst corner (``signoff run signoff/switches.toml``).

Unit drain xh coupled to VDD
   That I_H figure came from 1.58 fF of wiring between the hysteresis unit drain xh and VDD. A step
   pushes xh up, the cascode's current dips, and I_H reaches its new level only some 8 ns later. The
   same run with that one capacitor taken out of the extracted netlist gave 0.16%. xh's track now runs beside its own row with a VSS strap between channels, which leaves 0.05 fF to
   VDD, and the final block gives I_H 0.14% (``signoff run signoff/switches.toml``).

More gate on gu made the rail step worse
   The step on gc reaches gu through XRNC, so the larger gu's capacitance, the longer gu keeps gc's
   error. Three gu units alone made the step worse, and NMOS mirror units of W=14.25 L=19 took I_D to
   0.25% and I_H to 0.33% at ss_cold on the schematic (0.05 and 0.08% at W=10.5 L=14). gu carries no
   capacitor beyond its mirror gates.

Mismatch sample moved with the netlist order
   Adding the capacitors and the precharge reordered the extracted netlist, which gives each device
   another draw of the same 20 seeds. Sigma of I_C / I_D at ss_cold went from 0.92 to 1.06% with no
   change to the mirrors, and the committed mirrors gave 1.27% on the schematic with those seeds. The
   1% row was never met with margin. The PMOS groups carry most of it (about 1.1% of the 1.33%
   against 0.7% for the NMOS), because the pfets run at gm/ID 10.5 at ss, -40 C with no room to lower
   it. With the precharge in place the mirrors can be large again: W=14 L=17 PMOS (four times the
   area) and W=10.5 L=14 NMOS (twice) give 0.78, 0.58 and 0.43% at ss_cold, tt and ff_hot on the
   schematic, and k 0.48% at most. On the extracted block the sigma is 0.78% (I_C / I_D) and 0.72%
   (k) at ss_cold, the worst corner.

Decoupled lines slowed the start after enable
   With the capacitors of the first sizing, the first settled edge came 3.92 us after enable at
   ss_cold, because gp slews about 12 pF on the mirrors' own 3.2 uA. During the clock hold-off each line
   is now tied through a transmission gate to a replica at 16 times the current and then let go.

Short replicas left the lines off their levels
   Replicas at L=1 left gp 30 mV from its settled level, and the periods then ran 1 to 1.7% long until
   about 2.5 us. At L=2 gp comes within a few mV, but the NMOS replica XQND, at the scaled width, still
   left gu 20 to 24 mV high at every corner against the L=14 mirror. XQND is now 1.4 times wider, which
   brings gu and gc within 6 mV at tt and ss_cold.

Kit bins stop at W=100
   The feed replica was written as one nfet_01v8 of W=128, beyond every bin of the kit's models. It is
   now sixteen units of W=8 L=2, each a copy of XMFU.

Rail-step bench rang at a 2 ns step
   With a 2 ns maximum time step the currents rang for tens of ns after each rail edge, which looked like
   a line settling. The ringing followed the step size, not the circuit, and went away at 0.2 ns, which
   ``benches/switches_railstep.sp`` uses.

Divider
-------

Trim switches moved R_TH with the supply
   At W=8 the top trim switches lost gate drive at 1.62 V, because the higher bits sit up to 0.4 V below
   VDD, and R_TH at code 32 fell 0.82% from 1.62 to 1.98 V at ss, -40 C (``benches/blocks/supply_terms.sp``).
   At W=32 (PMOS) and W=16 (NMOS) the change is 0.22%, and 0.003% at code 0, where every switch is off.

Tap division read from a held state
   The tap's split was set with ``benches/blocks/ramp_cap.sp``, which holds the comparator in one state
   and gave 0.398 and 0.403. In the running oscillator, from one stepped run differenced against the same
   deck without the step (``make railstep-scan``), VTH's division read 0.35 in both phases at ss_cold
   against RAMP's 0.397 and 0.404, a gap of 2.5 mV for a 50 mV step. Moving about 6 fF from XCVD to XCVU
   closed half of it, so the two plates were swapped (XCVU 4.96 um, XCVD 4.41 um).
   That left RAMP's share 0.017 higher than VTH's while CMP was low at tt, because RAMP's own
   division moves between the phases (the Rail-step scan entry under Oscillator). A further 0.88 um2
   moved to XCVU (5.05 and 4.31 um) centres the two phases at tt and ss_cold, within 0.010. At ff_hot
   they still differ by 0.013 while CMP is high, and the ripple row's worst point went from 0.99% to
   1.23% (ss_cold, 9.7 MHz), still met (two sign-off runs of signoff/timebase.toml, the first with the
   plates swapped only).

String capacitance pulled the tap under its division
   The tap's split was set against the division that VTH reaches within a nanosecond and after its
   R_TH C_VTH settling, and a differenced run that reads VTH over the whole 40 ns after a step showed a
   third term (diagnostic runs of the oscillator deck, not kept in the project, 2026-12-25, ss_cold,
   code 32, comparator and switches extracted, divider schematic). VTH took 0.42 of a 50 mV, 1 ns rail step at 0.5 ns, fell to 0.375 at 8 to 12 ns
   and was back at 0.39 only after 40 ns, while RAMP held 0.397 (CMP high). Inside the string t6 took
   0.54 of the step at 0.5 ns and 0.78, its division, only after about 20 ns. The string is an RC line
   of some 260 kohm with about 170 fF of resistor body capacitance to the substrate, plus the channel of
   each closed trim switch to its gate (about 40 fF for XMT5, gate at VSS). With all of it on VSS the tap lags
   its division by 1.3 to 1.6 mV for tens of nanoseconds, which covers the comparator's decisions.

   The top leg now sits in an n-well tied to VDD, so its body capacitance follows VDD, and the bottom
   leg stays on the substrate. With the old split VTH then took 0.485 at 0.5 ns and fell monotonically
   to 0.40, so the plates were re-split to 35 fF to VDD and 53 fF to VSS (XCVU 4.18 um, XCVD 5.15 um,
   the same C_VTH). VTH then holds 0.392 to 0.401 from 0.5 to 40 ns at ss_cold in both CMP phases, and
   RAMP minus VTH stays within 0.23 mV for 50 mV while CMP is high. While CMP is low it reads 0.58 to
   0.82 mV, because RAMP's own share is 0.41 in that phase. At tt the gap is 0.20 to 0.44 mV (high) and
   0.76 to 0.94 mV (low), at ff_hot 0.24 to 0.55 and 0.50 to 0.91 mV.

   The closed switches' channels move with the code. At ss_cold VTH rises from 0.391 to 0.403 within
   5 ns at code 0 (every switch open) and from 0.387 to 0.394 at code 63, and at tt, code 41 it dips
   from 0.393 to 0.378 at 8 ns. Bottom switches of W=32 flatten code 0 but put a hump of 0.011 at
   code 32, and at W=24 the ripple near the clock read 1.62% at ss_cold and 0.975 f0 (entry "Ripple
   near the clock pulled the clock into lock"), so they stay at W=16.

Layout
------

Folded feed device carried less current
   With the switches' feed XMFU drawn as four W=2 fingers, the extracted block gave I_C 2.62 uA against
   3.17 uA on the schematic. The kit's models are binned by finger width, so the folded device no longer
   copied the bias unit. Mirror units and feeds are drawn as the schematic simulates them, one finger of
   its width.

Latch-up spacing on tall mirror rows
   Magic's deck reported LU.2 and LU.3 (more than 15 um to a tap) across the mirror rows. Each NMOS row
   has a p-tie beyond its channels and each PMOS row n-ties on both sides.

CMP and CMPB coupled onto the cascode gate line
   The first extraction of the switches gave 7.9 fF from CMP to CMPB and 4.8 fF from CMPB to the cascode
   gate line gc, which is fed through a res_high_po and so kicks at each edge. Separate strips for the
   steering pairs and spaced tracks brought these to 0.56 and 0.87 fF.

Comparator
----------

Weak low-side clamp let X run away
   With the low-side swing clamp at W=4 the first-stage node X rose to 1.0 V before the rising decision,
   so the first stage still rested near a rail. The clamp is W=16.

Second stage at a higher current density than the mirror load
   XM6 ran at a higher current density than the diode XM3, which gave 6.3 mV of systematic offset. At
   2 mV/ns that split the decisions into 4.2 ns rising and 18.4 ns falling. Matching both at 2 uA/um
   brought the offset to 0.9 mV.

Diode loads on both sides were too slow
   A first stage with diode loads on both sides has a gain of only gm1/gm3, tiny on a slow ramp, and the
   rising decision took 24 ns. That topology was dropped for the mirror load with swing clamps.

First stage at a rail without clamps
   Without the clamps X rests near 0.05 V or 1.0 V between decisions and each decision takes about
   10 ns, because X must slew most of the supply first.

Pair near triode at the lower trip point, ff, 105 C, 1.62 V
   At the lower trip point (about 0.40 V) the common source is only one lvt VSG above the input while the
   pair's drains sit at an NMOS VGS, so the pair nears triode, the first stage's gain collapses and the
   falling decision slows from 7.1 to 9.9 ns between 1.98 and 1.62 V. D then moves by 6.6 ns across the
   supply range at ff, 105 C, against the 0.85 ns that the 1% supply limit leaves.

Bias currents moved after a rail step
   In the whole oscillator a 50 mV, 1 ns step on VDD left VBP 1 to 2 mV behind VDD and lifted VBN by 1 to
   2 mV for about 100 ns, so I_C, I_D and I_H rose by 2 to 3% within a period and the ripple row missed.
   The cause is inside the beta-multiplier core: the overlap capacitance of the eight K-side devices and
   the mirror's drain couple the step between the core gates, and the loop's positive feedback amplifies
   it. The uncascoded core also gives 11%/V of DC supply dependence. Cascoding the core and the reference
   feeds cut the step error to 0.3 to 0.7% and the DC dependence to about 1%/V.

Cascoded core did not start
   With the core cascodes biased from VBNC and VBPC, which are made from the core current, the all-off
   state is stable once the start pulse ends. The cascoded core stayed at 30 nA after a 10 us supply ramp
   at every corner. The core cascodes now take their gates from two lines of their own, each a long
   narrow diode fed by half a core branch, and the reference feeds no longer use VBPC, so the core does
   not depend on its own outputs. It starts from a 10 us and a 100 us ramp and from a power-down pulse
   at a low supply.

Slow recovery of the cascoded lines after power-down
   The start leg pulled VBPC to 0.07 V and the resistor-fed VBPC generator brought it back with a 0.5 us
   time constant, and VBNC slewed on 1 uA so the VBN reference starved and VBN overshot to 1.0 V. The
   cascode generators are now plain diodes without resistors, a follower lifts VBNC while the start node
   is high, and wider start devices pull VBP and VBPC. Settling after power-down is 0.47 us at ss, -40 C.

Core cascode gates starved the core at ss, -40 C
   A short core cascode gate diode left the core PMOS drain 0.11 V below VDD, which cost 5% of current
   and gave 6.7%/V of supply dependence at ss, -40 C. A W=0.42 L=8 diode gives 0.23 V.

Folded first stage traded one corner for another
   A second comparator with the pair folded into low-voltage NMOS sinks gave the pair its headroom at
   the lower trip point and cut the supply change of D at ff, 105 C from 6.65 to 3.82 ns. The same
   change raised it from 0.15 to 1.31 ns at tt and from 0.93 to 1.19 ns at ss, -40 C, because the
   second stage's output now swings from a VDD-referred clamp to the inverter's trip point. It was not
   taken into the top level. A first inverter whose trip is set by a current ratio is the next step.

Push-pull second stage made the loop slower
   A second stage whose output is set by a current balance, with no VDD-referred trip, held the supply
   change of the loop delay to +0.32, +0.23 and +0.04 ns at tt, ss, -40 C and ff, 105 C. The loop delay
   itself rose to 40, 49 and 34 ns, and at ss, -40 C that puts the untrimmed frequency at the 3.5 MHz
   edge of its window. It also put up to 23 fF on VTH. It was not taken into the top level.

Level-shifted mirror traded the delay for the supply change
   An operating point at the lower trip point, ff, 105 C, 1.62 V, shows the pair with 53 mV of
   source-drain voltage against a 0.2 V saturation voltage, because its drains sit at a full mirror VGS
   of 0.65 V. A bypassed res_high_po shift (94 kohm on one 3.2 uA unit, 200 fF across it) between the
   pair's drains and the mirror gates gives the pair 0.28 V of headroom there. With the Y clamps and a
   first trip stage referred to VSS as well, the comparator's own supply change fell to 0.4 ns or less
   at every corner and slope. In the loop it was still +0.98 ns at tt and +1.14 ns at ff, 105 C, the loop
   delay grew to 50, 59 and 42 ns, and a 50 mV rail step 2 ns before the falling decision moved it by
   4.1 ns at tt. It was not taken into the top level either. The shift alone, with the original clamps,
   left +1.58 ns at tt and +2.87 ns at ff, 105 C, because Y then swings between a VDD-referred clamp and
   a VDD/2 inverter trip.

   Two level shifts came before the resistor. A PMOS source follower moved by 0.33 V over the corners
   against 0.12 V for the NMOS mirror, so at ss, -40 C the pair's drains sat at 0.03 V with the mirror
   in triode. An NMOS diode shift tracked the mirror but left it only 0.05 V above its saturation
   voltage, and the first stage's gain fell to about 4. The resistor needs its bypass capacitor,
   because without it the shift adds 2 to 4 ns of RC delay at the second stage's gate.

   With three comparators tried, the supply sensitivity row stays open with its figure until the rest
   of the specification is built. A shorter decision with a VSS-referred trip is what it needs.

Fourth attempt on the supply change: two comparators, neither adopted
   The fourth attempt tried two comparators against the revised targets (pair source-drain voltage at
   least 0.15 V at every trip point, each decision at most 4 ns at 2.0 V/us, D's change over 1.62 to
   1.98 V at most 0.25 ns at ss_cold and 0.5 ns elsewhere). Both met the headroom and missed the delay
   and supply targets, so the first cut's comparator stays in the top level and supply_sensitivity stays
   open with its figure.

   The first was a differential chain: the lvt pair into NMOS diode loads with a partial cross-coupled
   pair (ratio 0.5), their gates lifted 0.2 V by a res_high_po shift bypassed by 98 fF, a current
   balance at Y through a cascoded PMOS mirror, then an NMOS common-source trip stage. The level shift
   settles slowly (its gate nodes take 4.8 to 6.4 ns from 10 to 90%), and the offset grows from
   -2.5 mV at 1.8 V to -7.3 mV at ff, 105 C, 1.62 V, so each decision took 3 to 14 ns and D at code 32
   and 2.0 V/us moved by -1.8, -2.1 and -2.3 ns from 1.62 to 1.98 V at tt, ss_cold and ff_hot (-6.0 ns
   at ff_hot and 1.2 V/us). A cross-coupled ratio of 0.75 let the far load node collapse to 0.02 V, and
   clamping Y at low impedance made its trip current wander by about 13 mV input-referred.

   The second kept the first cut's topology and changed it step by step on ``loop_delay.sp`` with the
   revised switches. A low-density mirror alone (W=48 L=0.15) doubled the rising decision to 19 ns and
   gave the pair only 77 mV at code 0, ff, 105 C, 1.62 V, because a W=16 lvt pair has 0.22 V of
   source-gate voltage there. Two W=2 devices a side lift the common source by 0.18 V, and with the
   mirror at W=32 L=0.15 the pair keeps at least 0.176 V at every trip point of codes 0 and 32. Y's load
   merged to two units behind one cascode, an NMOS common-source trip stage and a narrow NMOS diode
   that clamps Y's high level to a VSS-referred voltage gave D of 39, 51 and 23 ns at tt, ss_cold and
   ff_hot, moving by +0.36, -0.01 and +2.68 ns at code 32 and 2.0 V/us, and by +1.00 ns at tt and
   code 0. The rising decision stays at 11 to 18 ns because Y rises from near VSS to the trip on about
   3 uA, and the falling decision at ff_hot reads negative (a systematic offset that was not traced).

   In the whole oscillator with the revised switches, ``signoff sim`` of the supply bench at ff_hot
   gave 3.63% for the first cut's comparator (codes 0, 15, 32 and 63: 0.85, 1.81, 2.73 and 3.63%) and
   3.49% for the second (3.49, 2.88, 2.39 and 1.76%). The second also adds 18 ns of D at ss_cold, where
   the untrimmed frequency is closest to its window, so it was not taken. What the supply change needs
   is a rising decision that does not wait for a slow node to cross a reference, at a few ns.

Fifth attempt on the supply change: a folded first stage finished three ways
   Every comparator so far loaded its pair with NMOS diodes or a mirror, and a review of the extracted
   waveforms at ff, 105 C, code 32, 2.0 V/us measured what that costs at the lower trip point. As drawn,
   the falling decision took 15.3 ns at 1.62 V and 11.0 ns at 1.98 V, with 43 and 94 mV of source-drain
   voltage on the pair. With the first-stage mirror and XM6 swapped to nfet_01v8_lvt, as a diagnostic
   and not a design, it took 5.2 and 6.4 ns with 80 and 171 mV. That is the headroom term, worth about
   10 ns there, and a diode-connected load cannot remove it: at code 0 and 1.62 V the trip point falls to
   0.31 V, the lvt pair needs 0.29 V of source-gate voltage, so the drains must sit at 0.45 V or less,
   and the lvt load that gave 80 mV at code 32 would be back in triode at code 0. A load 0.17 V lower in
   weak inversion needs some 55 times the width, all of it on X. So the pair is folded into VBN sinks
   with VBNC cascodes, the fold nodes at a sink's saturation voltage, and three ways of finishing the
   folded stage were tried side by side on ``benches/blocks/loop_delay.sp`` (``tools/loop_delay_table.py
   --comparator FILE``, schematic with 8 fF on the first- and second-stage outputs and 5 fF on the other
   inner nodes). The bench now also reads the fold nodes at the lower trip point, runs ss, 105 C, code 0,
   1.62 V, where the trip point is lowest, and repeats each 2.0 V/us point with a 50 mV, 1 ns rail step
   of each sign at each crossing, the forced ramp taking 0.4 of the step as C_T does.

   A, adopted. The folded stage has a cascoded PMOS mirror whose output X drives a PMOS common-source
   stage at the mirror diode's density, so that stage trips at X's balanced level. Its output Y rests
   between two clamps referred to VSS: a low clamp from X into Y whose gate sits on a replica stack of
   the clamp and the next stage, and a diode from Y into the fold node FN. Y trips an NMOS stage with a
   cascoded PMOS load, then two inverters. Its first round rang in the high clamp's loop at ss, -40 C,
   1.98 V, and D moved by -5.9 to -8.2 ns at ss_cold. A fourth sink a side, which keeps the fold
   cascode's pole away from that loop's crossover, and a 3 fF MIM from X to Y removed the limit cycle.
   Second round (``spice/comparator.spice`` as adopted, 2026-12-25):

    ::

      Loop delay on the schematic, comparator comparator.spice, 2026-12-25 (generated by tools/loop_delay_table.py)

      | Corner | Slope (V/us) | Code | Supply (V) | Rise (ns) | Fall (ns) | D (ns) | D change (ns) | Pair VSD upper (V) | Pair VSD lower (V) | Fold node lower (V) | Rise step (ns) | Fall step (ns) | Comparator (uA) |
      |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
      | tt | 2.0 | 0 | 1.62 | 8.87 | 7.33 | 32.40 |  | 0.746 | 0.594 | 0.172 | -1.71 | -1.77 | 45.7 |
      | tt | 2.0 | 0 | 1.98 | 9.02 | 6.74 | 31.51 | -0.88 | 0.879 | 0.625 | 0.175 | -1.62 | -1.58 | 44.9 |
      | tt | 2.0 | 32 | 1.62 | 8.85 | 7.26 | 32.22 |  | 0.745 | 0.640 | 0.171 | -1.44 | -1.47 | 46.1 |
      | tt | 2.0 | 32 | 1.98 | 9.03 | 6.74 | 31.52 | -0.70 | 0.879 | 0.695 | 0.174 | -1.29 | -1.42 | 45.6 |
      | tt | 1.2 | 0 | 1.62 | 9.88 | 8.10 | 35.94 |  | 0.745 | 0.541 | 0.173 |  |  | 45.0 |
      | tt | 1.2 | 0 | 1.98 | 10.18 | 7.40 | 35.15 | -0.80 | 0.879 | 0.622 | 0.175 |  |  | 44.7 |
      | tt | 1.2 | 32 | 1.62 | 9.88 | 8.04 | 35.84 |  | 0.745 | 0.602 | 0.172 |  |  | 45.6 |
      | tt | 1.2 | 32 | 1.98 | 10.20 | 7.40 | 35.19 | -0.65 | 0.879 | 0.693 | 0.175 |  |  | 45.4 |
      | ss_cold | 2.0 | 0 | 1.62 | 9.11 | 10.19 | 38.61 |  | 0.996 | 0.994 | 0.137 | -2.01 | -9.14 | 34.7 |
      | ss_cold | 2.0 | 0 | 1.98 | 10.32 | 7.97 | 36.58 | -2.03 | 1.131 | 0.924 | 0.141 | -1.92 | -1.55 | 33.6 |
      | ss_cold | 2.0 | 32 | 1.62 | 9.12 | 10.18 | 38.62 |  | 0.995 | 0.994 | 0.137 | -2.00 | -9.13 | 34.7 |
      | ss_cold | 2.0 | 32 | 1.98 | 10.36 | 7.95 | 36.62 | -2.00 | 1.131 | 0.981 | 0.141 | -1.80 | -1.27 | 34.0 |
      | ss_cold | 1.2 | 0 | 1.62 | 9.00 | 12.35 | 42.70 |  | 0.996 | 0.995 | 0.138 |  |  | 34.6 |
      | ss_cold | 1.2 | 0 | 1.98 | 11.27 | 9.01 | 40.55 | -2.15 | 1.131 | 0.921 | 0.141 |  |  | 33.5 |
      | ss_cold | 1.2 | 32 | 1.62 | 9.00 | 12.34 | 42.69 |  | 0.995 | 0.995 | 0.138 |  |  | 34.6 |
      | ss_cold | 1.2 | 32 | 1.98 | 11.27 | 9.04 | 40.62 | -2.07 | 1.131 | 0.979 | 0.141 |  |  | 33.9 |
      | ff_hot | 2.0 | 0 | 1.62 | 8.46 | 5.76 | 28.44 |  | 0.488 | 0.197 | 0.217 | -1.38 | -1.57 | 61.3 |
      | ff_hot | 2.0 | 0 | 1.98 | 8.93 | 5.35 | 28.56 | +0.12 | 0.618 | 0.310 | 0.220 | -1.24 | -1.59 | 61.6 |
      | ff_hot | 2.0 | 32 | 1.62 | 8.46 | 5.76 | 28.43 |  | 0.487 | 0.276 | 0.217 | -0.93 | -1.52 | 62.5 |
      | ff_hot | 2.0 | 32 | 1.98 | 8.93 | 5.40 | 28.66 | +0.23 | 0.617 | 0.395 | 0.220 | -0.28 | -1.57 | 62.9 |
      | ff_hot | 1.2 | 0 | 1.62 | 9.98 | 5.84 | 31.64 |  | 0.487 | 0.190 | 0.218 |  |  | 61.0 |
      | ff_hot | 1.2 | 0 | 1.98 | 10.75 | 5.29 | 32.08 | +0.45 | 0.618 | 0.307 | 0.221 |  |  | 61.3 |
      | ff_hot | 1.2 | 32 | 1.62 | 9.99 | 5.92 | 31.83 |  | 0.487 | 0.271 | 0.218 |  |  | 62.2 |
      | ff_hot | 1.2 | 32 | 1.98 | 10.75 | 5.32 | 32.15 | +0.33 | 0.617 | 0.393 | 0.221 |  |  | 62.6 |
      | ss:105:1.62:nom | 2.0 | 0 | 1.62 | 9.45 | 7.56 | 34.02 |  | 0.659 | 0.508 | 0.234 | -1.34 | -1.55 | 55.2 |

      Rise and fall step: the largest change of that decision's delay when a 50 mV, 1 ns rail step of either sign starts at the RAMP-VTH crossing, the ramp taking 0.4 of it.

   B, a current balance. The fold's two branches meet at Y through a cascoded PMOS mirror, Y trips an
   NMOS stage whose output Z is clamped back to Y (an NMOS diode and a PMOS with its gate on FN), and Z
   drives a first gate fed by cascoded PMOS units, so it trips at an NMOS threshold. Its first round rang
   in the Y-Z clamp loop at tt with a 14.5 ns period and chattered at ss_cold. An NMOS resistor between
   Y and Z, gated by PDB, damps it. Second round (``spice/trials/comparator_current_balance.spice``):

    ::

      Loop delay on the schematic, comparator comparator.spice, 2026-12-25 (generated by tools/loop_delay_table.py)

      | Corner | Slope (V/us) | Code | Supply (V) | Rise (ns) | Fall (ns) | D (ns) | D change (ns) | Pair VSD upper (V) | Pair VSD lower (V) | Fold node lower (V) | Rise step (ns) | Fall step (ns) | Comparator (uA) |
      |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
      | tt | 2.0 | 0 | 1.62 | 5.09 | 5.80 | 21.78 |  | 0.795 | 0.577 | 0.163 | -3.07 | -1.81 | 41.4 |
      | tt | 2.0 | 0 | 1.98 | 4.85 | 5.56 | 20.82 | -0.97 | 0.930 | 0.677 | 0.166 | -2.29 | -1.37 | 44.7 |
      | tt | 2.0 | 32 | 1.62 | 5.09 | 5.80 | 21.77 |  | 0.795 | 0.639 | 0.163 | -1.98 | -2.32 | 40.8 |
      | tt | 2.0 | 32 | 1.98 | 4.85 | 5.61 | 20.92 | -0.86 | 0.930 | 0.748 | 0.166 | -2.32 | -0.68 | 44.0 |
      | tt | 1.2 | 0 | 1.62 | 5.44 | 5.83 | 22.53 |  | 0.795 | 0.560 | 0.163 |  |  | 41.5 |
      | tt | 1.2 | 0 | 1.98 | 4.68 | 5.91 | 21.17 | -1.36 | 0.930 | 0.674 | 0.165 |  |  | 44.5 |
      | tt | 1.2 | 32 | 1.62 | 5.44 | 5.85 | 22.58 |  | 0.794 | 0.627 | 0.163 |  |  | 40.9 |
      | tt | 1.2 | 32 | 1.98 | 4.73 | 5.83 | 21.12 | -1.46 | 0.930 | 0.745 | 0.165 |  |  | 43.7 |
      | ss_cold | 2.0 | 0 | 1.62 | 7.35 | 5.55 | 25.80 |  | 1.036 | 1.034 | 0.128 | -1.96 | -4.10 | 28.9 |
      | ss_cold | 2.0 | 0 | 1.98 | 3.27 | 9.91 | 26.35 | +0.55 | 1.174 | 0.964 | 0.134 | +1.09 | -0.97 | 31.6 |
      | ss_cold | 2.0 | 32 | 1.62 | 7.34 | 5.53 | 25.75 |  | 1.035 | 1.033 | 0.128 | -2.04 | -4.06 | 28.9 |
      | ss_cold | 2.0 | 32 | 1.98 | 3.28 | 9.95 | 26.46 | +0.71 | 1.173 | 1.022 | 0.134 | +1.09 | -1.57 | 31.2 |
      | ss_cold | 1.2 | 0 | 1.62 | 7.95 | 5.89 | 27.68 |  | 1.035 | 1.035 | 0.130 |  |  | 28.8 |
      | ss_cold | 1.2 | 0 | 1.98 | 1.31 | 12.28 | 27.19 | -0.50 | 1.173 | 0.963 | 0.134 |  |  | 31.5 |
      | ss_cold | 1.2 | 32 | 1.62 | 7.95 | 5.89 | 27.67 |  | 1.034 | 1.035 | 0.130 |  |  | 28.8 |
      | ss_cold | 1.2 | 32 | 1.98 | 1.28 | 12.24 | 27.04 | -0.63 | 1.173 | 1.021 | 0.134 |  |  | 31.1 |
      | ff_hot | 2.0 | 0 | 1.62 | 4.08 | 4.46 | 17.09 |  | 0.549 | 0.254 | 0.205 | -2.89 | -1.40 | 60.0 |
      | ff_hot | 2.0 | 0 | 1.98 | 5.30 | 2.84 | 16.28 | -0.81 | 0.680 | 0.370 | 0.205 | -0.22 | -2.13 | 65.7 |
      | ff_hot | 2.0 | 32 | 1.62 | 4.07 | 4.49 | 17.13 |  | 0.548 | 0.335 | 0.205 | -1.81 | -1.12 | 58.9 |
      | ff_hot | 2.0 | 32 | 1.98 | 5.30 | 2.86 | 16.32 | -0.81 | 0.680 | 0.456 | 0.205 | -0.84 | -2.04 | 64.3 |
      | ff_hot | 1.2 | 0 | 1.62 | 4.24 | 4.07 | 16.63 |  | 0.548 | 0.247 | 0.204 |  |  | 59.9 |
      | ff_hot | 1.2 | 0 | 1.98 | 6.08 | 2.19 | 16.54 | -0.08 | 0.680 | 0.365 | 0.204 |  |  | 65.3 |
      | ff_hot | 1.2 | 32 | 1.62 | 4.27 | 4.08 | 16.71 |  | 0.548 | 0.329 | 0.204 |  |  | 58.8 |
      | ff_hot | 1.2 | 32 | 1.98 | 6.10 | 2.18 | 16.55 | -0.16 | 0.679 | 0.452 | 0.205 |  |  | 63.9 |
      | ss:105:1.62:nom | 2.0 | 0 | 1.62 | 5.10 | 6.24 | 22.68 |  | 0.717 | 0.469 | 0.223 | -2.03 | -0.60 | 50.4 |

      Rise and fall step: the largest change of that decision's delay when a 50 mV, 1 ns rail step of either sign starts at the RAMP-VTH crossing, the ramp taking 0.4 of it.

   C, a finish of A's kind worked out separately (a PMOS second stage whose output rests between a
   VBNC-gated low clamp and a PMOS high clamp into FN, an NMOS stage, three inverters), with capacitive
   positive feedback from the NMOS stage's output Z back to X through 2 fF of MIM
   (``spice/trials/comparator_capacitive_feedback.spice``, first round):

    ::

      Loop delay on the schematic, comparator comparator.spice, 2026-12-24 (generated by tools/loop_delay_table.py)

      | Corner | Slope (V/us) | Code | Supply (V) | Rise (ns) | Fall (ns) | D (ns) | D change (ns) | Pair VSD upper (V) | Pair VSD lower (V) | Fold node lower (V) | Rise step (ns) | Fall step (ns) | Comparator (uA) |
      |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
      | tt | 2.0 | 0 | 1.62 | 9.03 | 13.54 | 45.14 |  | 0.746 | 0.569 | 0.170 | -1.50 | -0.83 | 37.8 |
      | tt | 2.0 | 0 | 1.98 | 8.91 | 12.44 | 42.69 | -2.45 | 0.879 | 0.628 | 0.174 | -1.42 | -0.77 | 37.8 |
      | tt | 2.0 | 32 | 1.62 | 9.02 | 13.39 | 44.82 |  | 0.745 | 0.621 | 0.170 | -1.45 | -0.21 | 37.8 |
      | tt | 2.0 | 32 | 1.98 | 8.91 | 12.43 | 42.69 | -2.13 | 0.879 | 0.698 | 0.173 | -1.39 | -0.37 | 37.9 |
      | tt | 1.2 | 0 | 1.62 | 9.05 | 16.03 | 50.17 |  | 0.747 | 0.529 | 0.171 |  |  | 37.6 |
      | tt | 1.2 | 0 | 1.98 | 8.95 | 14.83 | 47.55 | -2.62 | 0.880 | 0.625 | 0.174 |  |  | 37.7 |
      | tt | 1.2 | 32 | 1.62 | 9.05 | 15.96 | 50.03 |  | 0.746 | 0.593 | 0.171 |  |  | 37.7 |
      | tt | 1.2 | 32 | 1.98 | 8.94 | 14.79 | 47.46 | -2.57 | 0.880 | 0.696 | 0.174 |  |  | 37.9 |
      | ss_cold | 2.0 | 0 | 1.62 | 14.39 | 14.94 | 58.65 |  | 0.995 | 0.998 | 0.135 | -1.57 | -13.77 | 28.1 |
      | ss_cold | 2.0 | 0 | 1.98 | 14.00 | 14.18 | 56.37 | -2.28 | 1.131 | 0.926 | 0.140 | -1.46 | -0.75 | 28.1 |
      | ss_cold | 2.0 | 32 | 1.62 | 14.34 | 14.92 | 58.53 |  | 0.994 | 0.998 | 0.135 | -1.33 | -13.71 | 28.1 |
      | ss_cold | 2.0 | 32 | 1.98 | 13.99 | 14.19 | 56.36 | -2.18 | 1.130 | 0.983 | 0.139 | -1.27 | -1.40 | 28.2 |
      | ss_cold | 1.2 | 0 | 1.62 | 15.20 | 17.67 | 65.73 |  | 0.996 | 0.998 | 0.136 |  |  | 28.1 |
      | ss_cold | 1.2 | 0 | 1.98 | 14.80 | 16.97 | 63.54 | -2.19 | 1.131 | 0.924 | 0.141 |  |  | 28.0 |
      | ss_cold | 1.2 | 32 | 1.62 | 15.19 | 17.66 | 65.70 |  | 0.995 | 0.998 | 0.136 |  |  | 28.1 |
      | ss_cold | 1.2 | 32 | 1.98 | 14.80 | 16.95 | 63.51 | -2.19 | 1.131 | 0.982 | 0.140 |  |  | 28.1 |
      | ff_hot | 2.0 | 0 | 1.62 | 2.37 | 12.03 | 28.80 |  | 0.490 | 0.199 | 0.215 | -0.85 | -0.24 | 51.6 |
      | ff_hot | 2.0 | 0 | 1.98 | 2.42 | 10.75 | 26.33 | -2.46 | 0.620 | 0.313 | 0.218 | +0.18 | -0.69 | 52.3 |
      | ff_hot | 2.0 | 32 | 1.62 | 2.36 | 11.91 | 28.54 |  | 0.489 | 0.278 | 0.214 | -0.68 | -0.40 | 51.9 |
      | ff_hot | 2.0 | 32 | 1.98 | 2.40 | 10.71 | 26.23 | -2.31 | 0.619 | 0.398 | 0.218 | -0.71 | -0.37 | 52.6 |
      | ff_hot | 1.2 | 0 | 1.62 | -0.33 | 14.38 | 28.10 |  | 0.490 | 0.191 | 0.215 |  |  | 51.5 |
      | ff_hot | 1.2 | 0 | 1.98 | 0.21 | 12.76 | 25.94 | -2.15 | 0.620 | 0.308 | 0.218 |  |  | 52.2 |
      | ff_hot | 1.2 | 32 | 1.62 | -0.32 | 14.23 | 27.82 |  | 0.490 | 0.272 | 0.215 |  |  | 51.8 |
      | ff_hot | 1.2 | 32 | 1.98 | -0.34 | 12.76 | 24.82 | -3.00 | 0.620 | 0.394 | 0.218 |  |  | 52.4 |
      | ss:105:1.62:nom | 2.0 | 0 | 1.62 | 3.60 | 14.16 | 35.51 |  | 0.659 | 0.474 | 0.233 | -0.61 | -0.78 | 45.5 |

      Rise and fall step: the largest change of that decision's delay when a 50 mV, 1 ns rail step of either sign starts at the RAMP-VTH crossing, the ramp taking 0.4 of it.

   The capacitor moved the decisions by only 0.1 to 0.6 ns. At 4 to 8 fF, and even at 2 fF with a slow or
   1 mV input, the comparator toggled repeatedly near the trip point at every corner (126 CMP edges in a
   slow ramp at tt), because the kick overdrives a clamp loop that swings back through the trip while
   the input's pull is still tiny. Its internal hysteresis without the capacitor, read from a 0.01 V/us
   ramp up and down through a fixed INN, was 0.79, 1.73 and 0.21 mV at tt, ss_cold and ff_hot, and about
   1/sqrt(2) of that at half the slope, so it is mostly decision delay rather than static hysteresis.
   With the capacitor the figure is not valid, since the comparator oscillates.

   In the oscillator (``benches/supply.sp`` on the schematic with the wire estimates above, C_T 1.28 pF,
   each corner's worst of codes 0, 15, 32 and 63) the supply change was 0.135, 1.000 and 0.495% at tt,
   ss_cold and ff_hot for A's second round, 1.198, 0.956 and 1.300% for B's, and 0.356, 5.39 and 0.427%
   for A's first round, whose ss_cold periods had not settled. A was taken because it is the only one
   whose worst figure stays within 1%. B decides faster (4.8 to 5.8 ns at tt) but its damping resistor's
   conductance follows VDD, which leaves D moving by 0.9 to 1.5 ns at tt and ff_hot, and its Y still
   rings at ss_cold after a 1 mV step. C oscillates.

   None of the three meets the comparator's own targets. The pair keeps at least 0.19 V of source-drain
   voltage at the lowest trip point (ff_hot, code 0, 1.2 V/us) and 0.51 V at ss, 105 C, the fold nodes
   sit at 0.137 to 0.234 V, and A draws 45.7 uA at tt. Each decision takes 5.4 to 10.4 ns at 2.0 V/us
   against 4 ns, because Y rests about 0.2 V from the NMOS stage's trip and needs 5 to 8 ns to cross it,
   and Z then rises on three units toward a mid-supply inverter. Rests a few tens of mV from the trip
   do not work with MOS clamps: a clamp's current falls only a decade per 80 to 100 mV, so a clamp that
   close still carries a large part of the stage current at the trip, which costs gain and offset. D
   moves by -0.65 to -0.88 ns at tt, -2.0 to -2.15 ns at ss_cold and +0.12 to +0.45 ns at ff_hot. The
   ss_cold term is the low clamp: at ss, -40 C, 1.62 V, X rests at 0.654 V, below Y's trip of 0.70 to
   0.74 V, so near the trip the clamp also conducts from Y back into X and holds X during the falling
   decision (10.2 ns at 1.62 V against 8.0 ns at 1.98 V). Widening the NMOS stage to lower Y's trip
   (D change -1.84 ns at ss_cold) and an lvt mirror with an lvt second stage to lift X (-1.72 ns, and
   a latched comparator at ff_hot, 1.98 V) did not remove it.

   Outcome, drawn and extracted with C_T at 1.43 pF (sign-off run of 2026-12-25): the supply change is
   0.26, 0.53 and 0.86% at tt, ss_cold and ff_hot, so the specification's supply row is met at every
   corner (4.44% at ff_hot with the first cut's comparator). What remains of it is the ff_hot term, D
   growing by 0.40 to 0.93 ns from 1.62 to 1.98 V (loop-delay table below), and at ss_cold the low
   clamp's reverse conduction. The comparator's own decision rows stay open at 11.2 to 11.7 ns
   (rising) and 6.6 to 11.7 ns (falling) against 4 ns, and its first and second stages overshoot by
   up to 94% and 44% after a 1 mV step at ss_cold (``signoff run signoff/comparator.toml``, same day).

High clamp's loop held a limit cycle at ss, -40 C, 1.98 V
   In the folded comparator the loop from Y through the high clamp into FN, the N-side fold cascode and
   back to X has its three poles close together. With three sinks a side the fold cascode carried one
   unit in the Y-high state, FN's pole was slow, and the loop kept a limit cycle before the falling
   decision (33 direction changes of Y in 145 ns), which moved D by -6 to -8 ns at ss_cold. A fourth sink
   a side doubles that cascode's current, and a 3 fF MIM from X to Y removes the rest. Extra
   capacitance on Y did nothing, and 25 fF on X helped only partly and cost about 1 ns.

Clamp from Y into the fold node latched the comparator
   At power-up the diode from Y into FN carried 15 uA against 9.6 uA of sinks, FN rose past S, the INN
   device conducted in reverse and the mirror stayed off. A short NMOS diode on FN holds it under S in
   that state and is far below threshold at FN's normal level.

Uncascoded short mirror gave the third stage a moving trip
   With an L=0.15 first-stage mirror and no cascode, the second stage tripped 12 to 50 mV above the
   diode's level because its VSD differs from the diode's, and D moved by 19 ns at ff_hot. The mirror is
   cascoded from VBPC, which makes X a high-impedance node. The third stage's cascode had its gate on
   PDB, so its drain followed VDD and the short device's drain-induced barrier lowering moved Y's trip
   with the supply. The gate is on VCL, and D's change at ff_hot went from about -0.6 to +0.16 ns.

Z's cascode drains set the third stage's speed
   Three W=16 cascodes, one a unit, put most of Z's capacitance on it. One cascode for the three units
   made every decision about 1 to 1.5 ns faster.

Clamp loops through high-impedance nodes rang
   In the current-balance and capacitive-feedback candidates, clamps whose current returned through a
   second high-impedance node (a follower gated by Y, a mirror from Z back to X, a clamp through a
   second cascode) rang or oscillated with periods of 8 to 18 ns. Clamps whose current passes through Y
   itself make Y low-impedance while clamped and leave one dominant pole. In the current-balance
   candidate the Y-Z loop still rang at tt with a 14.5 ns period, because near the trip both clamps
   carry almost nothing. An NMOS resistor between Y and Z damps it, but its conductance follows VDD.
   A Miller capacitor from Y to Z damped it too and slowed every decision to 6 to 14 ns.

Positive feedback capacitor made the comparator oscillate
   2 to 8 fF from the NMOS stage's output back to X or to the mirror diode made the comparator toggle
   near its trip point at every corner. The kick overdrives a clamp loop that then swings back through
   the trip while the input's own pull is still a few nA. It was not taken.

Loop-delay bench read a glitch as the falling crossing
   ``benches/blocks/loop_delay.sp`` looked for the falling RAMP-VTH crossing from 0.9 us, before the
   ramp's top. When the switches reverse, VTH steps down and RAMP minus VTH can glitch through zero
   just after the rising decision. With the level-shifted comparator at tt, 1.98 V and 1.2 V/us the
   bench read that glitch and printed a loop delay of 523 ns. The falling crossing is now searched only after the ramp's top.

Low clamp joined X to Y at ss, -40 C, 1.62 V
   The low clamp XMCL took X's surplus from X itself into Y. Its gate VCL sits at 1.465 V at ss, -40 C,
   while X's balanced level there is only 0.57 V (D), so at the falling crossing X (0.662 V) rested
   40 mV above Y (0.623 V) and the clamp sat in triode with 0.84 V on its gate: a conductance from Y
   back to X that took the first stage's gain near the trip, and a lever that followed X, and so VDD.
   Differenced in the running oscillator (extracted blocks, code 32), one +50 mV step 55 ns before the
   falling crossing cut that decision from 13.29 to 11.32 ns, the same as running at 1.67 V (11.35 ns)
   rather than 1.62 V. On ``benches/blocks/loop_delay.sp`` (schematic comparator, extracted switches,
   code 32, 2.0 V/us, 2026-12-25) the falling decision went from 9.71 ns at 1.62 V to 8.29 ns at
   1.67 V and the rising one from 7.85 to 8.92 ns, against 6.45 and 6.39 ns at tt over the same 50 mV.
   Lowering VCL (an lvt reference diode, 0.13 V lower) cured it but cost 2.3 ns of falling decision at
   tt, and a wider or longer clamp moved Y's rest without curing it. The clamp's drain now sits on XM,
   the mirror's cascode source, which carries the same surplus, stays 0.5 V or more above Y and never
   meets Y in triode. The same bench gives 8.03 and 7.88 ns (falling) and 9.15 and 9.12 ns (rising) at
   ss_cold, 1.62 and 1.67 V, and tt is unchanged. Drawn and extracted, the second stage's overshoot
   after a 1 mV step is 2.9% at ss_cold (44% before) and the first stage's 39.5% (94%).

Loop-delay table with the low clamp on XM
   The drawn comparator with the clamp's drain on XM, and the switches, both extracted, with the
   string's top leg on VDD and the tap split of 35 / 53 fF (entry under Divider, ``make loop-delay``).
   The rail-step columns are read at CMP (entry below) and stay within 0.81 ns at every corner. D still
   moves by -2.2 to -2.6 ns over 1.62 to 1.98 V at ss_cold and by up to -1.8 ns at tt (pending), but the
   lever near 1.62 V at ss_cold is gone.

    ::

      Loop delay on drawn blocks extracted, 2026-12-25 (generated by tools/loop_delay_table.py)

      | Corner | Slope (V/us) | Code | Supply (V) | Rise (ns) | Fall (ns) | D (ns) | D change (ns) | Pair VSD upper (V) | Pair VSD lower (V) | Fold node lower (V) | Rise step (ns) | Fall step (ns) | Comparator (uA) |
      |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
      | tt | 2.0 | 0 | 1.62 | 11.44 | 9.14 | 41.16 |  | 0.745 | 0.674 | 0.171 | -0.56 | -0.53 | 46.6 |
      | tt | 2.0 | 0 | 1.98 | 11.35 | 8.33 | 39.36 | -1.81 | 0.879 | 0.628 | 0.175 | -0.56 | -0.43 | 45.2 |
      | tt | 2.0 | 32 | 1.62 | 11.49 | 9.02 | 41.04 |  | 0.745 | 0.696 | 0.171 | -0.44 | +0.40 | 46.8 |
      | tt | 2.0 | 32 | 1.98 | 11.44 | 8.31 | 39.52 | -1.52 | 0.879 | 0.697 | 0.174 | -0.45 | -0.33 | 45.9 |
      | tt | 1.2 | 0 | 1.62 | 12.50 | 10.33 | 45.66 |  | 0.745 | 0.589 | 0.172 |  |  | 45.6 |
      | tt | 1.2 | 0 | 1.98 | 12.90 | 9.32 | 44.44 | -1.22 | 0.879 | 0.624 | 0.175 |  |  | 44.9 |
      | tt | 1.2 | 32 | 1.62 | 12.52 | 10.22 | 45.47 |  | 0.745 | 0.639 | 0.172 |  |  | 46.1 |
      | tt | 1.2 | 32 | 1.98 | 12.87 | 9.33 | 44.40 | -1.07 | 0.879 | 0.695 | 0.175 |  |  | 45.6 |
      | ss_cold | 2.0 | 0 | 1.62 | 13.79 | 10.36 | 48.30 |  | 0.996 | 0.994 | 0.137 | -0.70 | +0.61 | 34.9 |
      | ss_cold | 2.0 | 0 | 1.98 | 13.26 | 9.59 | 45.71 | -2.59 | 1.131 | 0.931 | 0.141 | -0.81 | -0.48 | 33.9 |
      | ss_cold | 2.0 | 32 | 1.62 | 13.73 | 10.32 | 48.10 |  | 0.995 | 0.994 | 0.137 | -0.47 | +0.15 | 34.9 |
      | ss_cold | 2.0 | 32 | 1.98 | 13.21 | 9.58 | 45.58 | -2.52 | 1.131 | 0.986 | 0.141 | -0.39 | -0.34 | 34.3 |
      | ss_cold | 1.2 | 0 | 1.62 | 14.83 | 11.73 | 53.13 |  | 0.996 | 0.995 | 0.138 |  |  | 34.7 |
      | ss_cold | 1.2 | 0 | 1.98 | 14.36 | 10.99 | 50.69 | -2.44 | 1.131 | 0.926 | 0.141 |  |  | 33.6 |
      | ss_cold | 1.2 | 32 | 1.62 | 14.79 | 11.72 | 53.01 |  | 0.995 | 0.995 | 0.138 |  |  | 34.7 |
      | ss_cold | 1.2 | 32 | 1.98 | 14.45 | 10.97 | 50.83 | -2.17 | 1.131 | 0.983 | 0.141 |  |  | 34.0 |
      | ff_hot | 2.0 | 0 | 1.62 | 10.42 | 7.39 | 35.62 |  | 0.488 | 0.202 | 0.218 | -0.35 | -0.21 | 61.5 |
      | ff_hot | 2.0 | 0 | 1.98 | 10.94 | 7.04 | 35.95 | +0.34 | 0.618 | 0.312 | 0.220 | -0.32 | -0.48 | 62.0 |
      | ff_hot | 2.0 | 32 | 1.62 | 10.36 | 7.41 | 35.55 |  | 0.487 | 0.280 | 0.217 | +0.69 | +0.36 | 62.7 |
      | ff_hot | 2.0 | 32 | 1.98 | 10.94 | 7.06 | 36.00 | +0.45 | 0.617 | 0.396 | 0.220 | +0.80 | -0.22 | 63.2 |
      | ff_hot | 1.2 | 0 | 1.62 | 12.19 | 7.90 | 40.18 |  | 0.488 | 0.192 | 0.218 |  |  | 61.1 |
      | ff_hot | 1.2 | 0 | 1.98 | 13.01 | 7.41 | 40.85 | +0.67 | 0.618 | 0.308 | 0.221 |  |  | 61.6 |
      | ff_hot | 1.2 | 32 | 1.62 | 12.16 | 7.94 | 40.20 |  | 0.487 | 0.273 | 0.218 |  |  | 62.3 |
      | ff_hot | 1.2 | 32 | 1.98 | 13.04 | 7.44 | 40.97 | +0.77 | 0.617 | 0.393 | 0.221 |  |  | 62.8 |
      | ss:105:1.62:nom | 2.0 | 0 | 1.62 | 11.89 | 9.35 | 42.47 |  | 0.659 | 0.591 | 0.233 | -0.26 | -0.41 | 56.4 |

      Rise and fall step: the largest change of that decision's delay, read at CMP's half-supply crossing, when a 50 mV, 1 ns rail step of either sign starts at the RAMP-VTH crossing, the ramp taking 0.4 of it.

Loop-delay bench read a rail step's displacement current as the reversal
   The rail-step columns of ``make loop-delay`` took a decision's end from the switches' reversal, the
   zero of the current through RAMP's 100 ohm forcing resistor. A 1 ns rail step drives RAMP up 20 mV
   through that resistor, and the current that charges RAMP's capacitance during the edge is of the
   size of the switches' own, so a step near a crossing read as an early reversal: -13.5 ns at ss_cold
   for a +50 mV step 6 ns before the falling crossing (schematic comparator with the low clamp on XM,
   extracted switches), where CMP itself moved by -0.2 ns. The step columns now read the decision at
   CMP's half-supply crossing. The -10.7 ns recorded for the fifth attempt at ss_cold was read the
   same way; read at CMP on the schematic before the clamp's mend, a step at that crossing moved the
   falling decision by -1.8 and +3.9 ns.

Oscillator
----------

Extracted comparator slower than its estimates
   The drawn comparator carries about ten times the estimated wiring on its inner nodes (X 27 fF
   against 2 fF, Y 48 fF against 3 fF). Its rising decision went from 9.4 to 12.5 ns at tt
   (``benches/comparator_decision.sp``, schematic against extracted), and the loop delay D from about
   29 to 43 ns at 2.0 V/us.

Probes of inner nets that the layout does not label
   Magic names unlabelled inner nets by position, so the extracted comparator has no TAIL1. A
   ``.meas`` on ``v(xcomparator.tail1)`` then made a floating node, and the loop-delay bench's operating
   point failed on the extracted netlist. Benches probe only nets that the extracted netlist keeps
   (S, X, D2 and Y).

Jitter bench slow on the extracted comparator
   With the drawn comparator the jitter bench took about 16 minutes at tt in the sign-off run. The
   operating point at each of 400 points of the trip sweep needed gmin stepping. The noise is now read
   at the first stage's output X, which stays linear within a few mV of the trip, so a 0.5 mV sweep
   serves. At tt, extracted, the input noise read 306 uV against 321 uV at CMP with the fine sweep, and
   the run took under 2 minutes with ``tools/run_deck.py``.

Jitter operating point against a clamp
   With the folded comparator, the jitter bench's sweep no longer found a linear point: the first
   stage is linear over well under a millivolt, and the trip read from a slow ramp up and down on RAMPN
   (the mean of two crossings 1.9 mV apart) left X and Y on the high clamp (Y 0.77 V, above the third
   stage's trip), so ``.noise`` read 881 ps at tt from a clamped stage. A bisection with ``.op`` landed
   in the same state. The bench now holds the comparator linear by a DC loop: RAMPN follows VTHN plus
   0.01 times Z's distance from half the supply, through an RC whose pole (about 1e-10 Hz) lies far
   below the noise band, so the loop sets the operating point and is absent from the noise. At tt,
   extracted (``signoff sim signoff/timebase.toml jitter --corner tt``), the loop held X at 1.066 V, Y
   at 0.644 V and Z at 0.774 V with RAMPN 1.26 mV above VTHN, and the estimate read 795 ps from 625 uV
   input-referred (1 kHz to 45 MHz) on a 2.22 V/us ramp.

Switches' local mirrors brought rail steps into the ramp currents
   With the revised switches and both drawn blocks extracted, ripple at ss_cold and 2.9 MHz rose to
   3.81% (sign-off run), against 1.75% for the first cut. Runs of ``benches/ripple.sp`` at ss_cold and
   2.9 MHz separate the causes: every block on the schematic gave 1.89%, the extracted comparator with
   the schematic switches 2.07%, both extracted 3.56%, and the first cut's switches and divider with
   the schematic comparator 1.12%. So the local PMOS diode line gp and the cascode gate line gc, which
   is fed through a res_high_po, carry a rail step into I_C and I_D. A 200 fF MIM from gp to VDD or from
   gc to VSS alone brought 3.56% to 2.4%. Both together slowed the start after enable so far that the
   bench's reference period still held the first long cycle, and were not taken then. The lines are
   now decoupled and precharged (entries under Current switches).

Mid-code frequency centred on the spread
   With the revised switches and the drawn blocks the mid-code frequency fell to 3.98 MHz at tt. The
   crossings on the extracted oscillator then spanned 2.856 to 5.259 MHz, a ratio of 1.84 against the
   window's 1.86. C_T was cut from 1.61 to 1.28 pF (XCup w=12.07, XCdn w=18.15, l=20) and the tap's
   MIM split scaled with it, which keeps C_VTH at 128 to 131 fF, near 0.1 C_T, and its fast division at
   0.398 and 0.403 in the two comparator states (``benches/blocks/ramp_cap.sp`` on the extracted
   blocks). The lowest and highest frequencies over the corners and crossings are now 3.508 and 6.499
   MHz (table below).

Trim step below its target
   The step averages 1.00% at tt against about 1.2%, and runs from 0.71 to 1.39% on the folded
   comparator (table below; 0.64 to 1.51% on the first cut's). The loop delay, about a fifth of the
   period, does not scale with R_TH, and the binary segments' head and switch resistances give the
   uneven steps. Drawn and extracted, the folded comparator shortens D at tt, code 32 by only 1.7 and
   3.2 ns at 1.62 and 1.98 V (43.0 to 41.3 ns and 42.9 to 39.7 ns, loop-delay tables above and below),
   so the step hardly moved. The trim reaches 5.0 MHz at tt at code 41 (4.979 MHz) and spans 3.47 to 6.50 MHz.
   This is listed on the pending list.

Fourth attempt, loop-delay table
   The first cut's comparator with the revised switches, both extracted (``make loop-delay``). The pair
   keeps only 28 to 94 mV at the lower trip point at ff_hot, which is what the supply row misses on.

    ::

      Loop delay on drawn blocks extracted, 2026-12-24 (generated by tools/loop_delay_table.py)

      | Corner | Slope (V/us) | Code | Supply (V) | Rise (ns) | Fall (ns) | D (ns) | D change (ns) | Pair VSD upper (V) | Pair VSD lower (V) |
      |---|---|---|---|---|---|---|---|---|---|
      | tt | 2.0 | 0 | 1.62 | 12.60 | 10.45 | 46.10 |  | 0.323 | 0.094 |
      | tt | 2.0 | 0 | 1.98 | 12.91 | 8.78 | 43.38 | -2.72 | 0.454 | 0.204 |
      | tt | 2.0 | 32 | 1.62 | 12.66 | 8.84 | 43.00 |  | 0.323 | 0.149 |
      | tt | 2.0 | 32 | 1.98 | 12.95 | 8.47 | 42.86 | -0.14 | 0.454 | 0.271 |
      | tt | 1.2 | 0 | 1.62 | 15.01 | 12.06 | 54.14 |  | 0.324 | 0.096 |
      | tt | 1.2 | 0 | 1.98 | 15.35 | 10.71 | 52.13 | -2.02 | 0.455 | 0.207 |
      | tt | 1.2 | 32 | 1.62 | 15.11 | 10.51 | 51.22 |  | 0.324 | 0.151 |
      | tt | 1.2 | 32 | 1.98 | 15.36 | 10.42 | 51.56 | +0.33 | 0.455 | 0.273 |
      | ss_cold | 2.0 | 0 | 1.62 | 14.88 | 9.31 | 48.38 |  | 0.483 | 0.284 |
      | ss_cold | 2.0 | 0 | 1.98 | 14.77 | 8.93 | 47.39 | -0.99 | 0.616 | 0.412 |
      | ss_cold | 2.0 | 32 | 1.62 | 14.88 | 9.19 | 48.13 |  | 0.482 | 0.337 |
      | ss_cold | 2.0 | 32 | 1.98 | 14.83 | 8.82 | 47.30 | -0.83 | 0.616 | 0.468 |
      | ss_cold | 1.2 | 0 | 1.62 | 17.44 | 11.44 | 57.76 |  | 0.483 | 0.284 |
      | ss_cold | 1.2 | 0 | 1.98 | 17.14 | 11.06 | 56.41 | -1.35 | 0.617 | 0.411 |
      | ss_cold | 1.2 | 32 | 1.62 | 17.23 | 11.31 | 57.09 |  | 0.483 | 0.338 |
      | ss_cold | 1.2 | 32 | 1.98 | 17.43 | 10.96 | 56.79 | -0.31 | 0.617 | 0.467 |
      | ff_hot | 2.0 | 0 | 1.62 | 12.05 | 16.55 | 57.21 |  | 0.165 | 0.028 |
      | ff_hot | 2.0 | 0 | 1.98 | 11.86 | 14.90 | 53.51 | -3.70 | 0.286 | 0.055 |
      | ff_hot | 2.0 | 32 | 1.62 | 12.07 | 15.34 | 54.82 |  | 0.165 | 0.043 |
      | ff_hot | 2.0 | 32 | 1.98 | 11.85 | 11.96 | 47.63 | -7.18 | 0.285 | 0.094 |
      | ff_hot | 1.2 | 0 | 1.62 | 14.57 | 14.54 | 58.22 |  | 0.165 | 0.028 |
      | ff_hot | 1.2 | 0 | 1.98 | 14.03 | 15.88 | 59.83 | +1.61 | 0.287 | 0.055 |
      | ff_hot | 1.2 | 32 | 1.62 | 14.64 | 16.24 | 61.74 |  | 0.165 | 0.043 |
      | ff_hot | 1.2 | 32 | 1.98 | 14.23 | 14.10 | 56.65 | -5.09 | 0.286 | 0.094 |

Fifth attempt, loop-delay table
   The folded comparator, drawn, with the switches, both extracted (``make loop-delay``). Against the
   schematic with estimated wiring each decision is 1.5 to 3 ns slower and D about 8 ns longer, but the
   supply terms hold their sign: D moves by -1.3 to -1.6 ns at tt, -1.9 to -2.8 ns at ss_cold and +0.4 to
   +0.9 ns at ff_hot. The pair keeps at least 0.19 V at every lower trip point, and the fold nodes sit at
   0.137 to 0.233 V. The rail-step columns stay within 1.8 ns except the ss_cold falling decision at
   1.62 V, which read 10.7 ns at the switches' reversal (the entry on the displacement current under
   Comparator corrects that reading).

    ::

      Loop delay on drawn blocks extracted, 2026-12-25 (generated by tools/loop_delay_table.py)

      | Corner | Slope (V/us) | Code | Supply (V) | Rise (ns) | Fall (ns) | D (ns) | D change (ns) | Pair VSD upper (V) | Pair VSD lower (V) | Fold node lower (V) | Rise step (ns) | Fall step (ns) | Comparator (uA) |
      |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
      | tt | 2.0 | 0 | 1.62 | 11.38 | 9.23 | 41.21 |  | 0.745 | 0.674 | 0.171 | -0.68 | -0.73 | 46.6 |
      | tt | 2.0 | 0 | 1.98 | 11.58 | 8.37 | 39.88 | -1.33 | 0.879 | 0.628 | 0.175 | -0.87 | -0.61 | 45.2 |
      | tt | 2.0 | 32 | 1.62 | 11.56 | 9.10 | 41.32 |  | 0.745 | 0.696 | 0.171 | -1.23 | -0.06 | 46.8 |
      | tt | 2.0 | 32 | 1.98 | 11.50 | 8.35 | 39.71 | -1.61 | 0.879 | 0.697 | 0.174 | -1.17 | -0.08 | 45.9 |
      | tt | 1.2 | 0 | 1.62 | 12.66 | 10.43 | 46.18 |  | 0.745 | 0.589 | 0.172 |  |  | 45.6 |
      | tt | 1.2 | 0 | 1.98 | 13.25 | 9.36 | 45.22 | -0.96 | 0.879 | 0.624 | 0.175 |  |  | 44.9 |
      | tt | 1.2 | 32 | 1.62 | 12.71 | 10.29 | 46.00 |  | 0.745 | 0.639 | 0.172 |  |  | 46.1 |
      | tt | 1.2 | 32 | 1.98 | 13.26 | 9.35 | 45.23 | -0.77 | 0.879 | 0.695 | 0.175 |  |  | 45.6 |
      | ss_cold | 2.0 | 0 | 1.62 | 12.40 | 11.94 | 48.67 |  | 0.996 | 0.994 | 0.137 | -1.75 | -10.71 | 34.9 |
      | ss_cold | 2.0 | 0 | 1.98 | 13.23 | 9.69 | 45.85 | -2.82 | 1.131 | 0.931 | 0.141 | -1.02 | -0.71 | 33.9 |
      | ss_cold | 2.0 | 32 | 1.62 | 12.41 | 11.90 | 48.62 |  | 0.995 | 0.994 | 0.137 | -1.76 | -10.63 | 34.9 |
      | ss_cold | 2.0 | 32 | 1.98 | 13.59 | 9.68 | 46.53 | -2.10 | 1.131 | 0.986 | 0.141 | -0.81 | -1.15 | 34.3 |
      | ss_cold | 1.2 | 0 | 1.62 | 12.45 | 14.32 | 53.54 |  | 0.996 | 0.995 | 0.138 |  |  | 34.7 |
      | ss_cold | 1.2 | 0 | 1.98 | 14.73 | 11.08 | 51.64 | -1.90 | 1.131 | 0.926 | 0.141 |  |  | 33.6 |
      | ss_cold | 1.2 | 32 | 1.62 | 12.37 | 14.30 | 53.34 |  | 0.995 | 0.995 | 0.138 |  |  | 34.7 |
      | ss_cold | 1.2 | 32 | 1.98 | 14.40 | 11.08 | 50.96 | -2.38 | 1.131 | 0.983 | 0.141 |  |  | 34.0 |
      | ff_hot | 2.0 | 0 | 1.62 | 10.64 | 7.34 | 35.98 |  | 0.488 | 0.202 | 0.217 | -0.57 | -0.42 | 61.6 |
      | ff_hot | 2.0 | 0 | 1.98 | 11.27 | 6.95 | 36.44 | +0.47 | 0.618 | 0.312 | 0.220 | -0.50 | -0.64 | 62.1 |
      | ff_hot | 2.0 | 32 | 1.62 | 10.71 | 7.36 | 36.14 |  | 0.487 | 0.280 | 0.217 | -1.08 | -0.63 | 62.8 |
      | ff_hot | 2.0 | 32 | 1.98 | 11.28 | 6.99 | 36.53 | +0.40 | 0.617 | 0.396 | 0.220 | -1.21 | -0.63 | 63.3 |
      | ff_hot | 1.2 | 0 | 1.62 | 12.59 | 7.77 | 40.73 |  | 0.488 | 0.192 | 0.218 |  |  | 61.2 |
      | ff_hot | 1.2 | 0 | 1.98 | 13.58 | 7.25 | 41.66 | +0.93 | 0.618 | 0.308 | 0.221 |  |  | 61.7 |
      | ff_hot | 1.2 | 32 | 1.62 | 12.54 | 7.82 | 40.72 |  | 0.487 | 0.273 | 0.218 |  |  | 62.4 |
      | ff_hot | 1.2 | 32 | 1.98 | 13.50 | 7.28 | 41.57 | +0.85 | 0.617 | 0.393 | 0.221 |  |  | 62.9 |
      | ss:105:1.62:nom | 2.0 | 0 | 1.62 | 11.88 | 9.39 | 42.54 |  | 0.659 | 0.591 | 0.233 | -0.33 | -0.62 | 56.4 |

      Rise and fall step: the largest change of that decision's delay when a 50 mV, 1 ns rail step of either sign starts at the RAMP-VTH crossing, the ramp taking 0.4 of it.

Folded comparator drawn compact
   The comparator's cell is 60.3 by 65.6 um (3,991 um2 in signoff's figure), with the pair's quad, the
   first-stage mirror and the second stage in one row and the fold sinks, cascodes and Y's units in the
   row below, so X, Y and D each lie in a single channel with no spine. Gates on X, Y, D, FN and VREF
   leave by a met1 run beside their strip's end, and the source/drain metal on X and Y keeps only the two
   cuts nearest the channel. Magic's extraction gives X 11.07 fF and Y 11.58 fF in all, of which the
   devices alone (the same rows extracted without tracks, stubs or MIM) are 4.64 and 4.39 fF, so the
   wiring is 6.4 and 7.2 fF against 27 and 48 fF in the first cut's cell. The extraction also puts
   2.37 fF of X-Y coupling beside the 3 fF MIM. The P units' centroids sit within half a unit of each
   other (tail 2.5, Z load 2.33, reference 3 in unit positions) rather than on one point, and the
   cascode strips and the far end of Y's units have no dummies.

Rail-step scan
   One 50 mV, 1 ns step on the rail at a time, of either sign, placed before each decision and in the
   middle of each CMP phase, and the change of the period that holds it against the same deck run
   without the step (``make railstep-scan``). RAMP's and VTH's divisions are read from the differenced
   runs 2 to 8 ns after the step (``timebase.railstep.step_division``). The scan of the first drawn core
   put its worst periods (2.35% at tt, 3.50% at ss_cold) down to the comparator's own response, but
   the larger part was I_H following the rail through the switches' mirror lines (entry under Current
   switches). With the lines decoupled, a step 20 ns or more from a decision moves its period by at
   most 0.57%. A step during the falling decision still moves it by up to 1.15% at ss_cold, against a
   0.5% target. That residue is the comparator's. With only the comparator's supply stepped, 8 ns
   before CMP falls at ss_cold, the period moved by -2.9% for +50 mV and +6.1% for -50 mV, so the
   rest of the loop already cancels much of it. It stays open for the comparator revision.

   RAMP's division is 0.017 higher while CMP is low than while it is high. We take it to be the PMOS
   unit drain's capacitance to VDD, which the charge switch passes onto RAMP only in that phase, but no
   run has isolated it yet. One tap split cannot follow both
   phases, and at ff_hot VTH's share falls further while I_H flows. The divisions agree within 0.010
   at tt and ss_cold and differ by 0.013 at ff_hot with CMP high (pending).

    ::

      Rail-step scan at tt, drawn blocks extracted, settled from 4 us, 2026-12-24 (generated by tools/railstep_scan.py)

      Period change against the quiet run, step before the CMP edge

      | Step before edge (ns) | Falling, +50 mV (%) | Falling, -50 mV (%) | Rising, +50 mV (%) | Rising, -50 mV (%) |
      |---|---|---|---|---|
      | 60 | -0.06 | +0.09 | -0.18 | +0.19 |
      | 40 | -0.02 | +0.01 | -0.18 | +0.19 |
      | 30 | +0.06 | -0.06 | -0.23 | +0.22 |
      | 20 | +0.14 | -0.18 | -0.26 | +0.27 |
      | 16 | +0.34 | -0.35 | -0.18 | +0.19 |
      | 12 | -0.07 | -0.05 | +0.09 | -0.11 |
      | 8 | -0.97 | +0.80 | +0.09 | -0.07 |
      | 6 | -0.84 | +0.90 | +0.05 | -0.04 |
      | 4 | -0.53 | +0.64 | +0.01 | +0.01 |
      | 2 | -0.33 | +0.32 | -0.05 | +0.06 |
      | 0 | -0.25 | +0.25 | +0.00 | +0.00 |

      Step in the middle of each CMP phase

      | Phase | Step (mV) | From nearest edge (ns) | Period change (%) | RAMP division | VTH division | RAMP - VTH |
      |---|---|---|---|---|---|---|
      | CMP high | +50 | 51 | -0.05 | 0.395 | 0.399 | -0.004 |
      | CMP high | -50 | 51 | +0.06 | 0.395 | 0.399 | -0.003 |
      | CMP low | +50 | 50 | -0.18 | 0.412 | 0.403 | +0.009 |
      | CMP low | -50 | 50 | +0.18 | 0.412 | 0.403 | +0.009 |

      Worst single step: -0.97% for +50 mV 8 ns before the falling decision (target at most 0.5%, missed)
      Widest RAMP - VTH division: +0.009 at -50 mV, CMP low (target within 0.01, met)

    ::

      Rail-step scan at ss_cold, drawn blocks extracted, settled from 4 us, 2026-12-24 (generated by tools/railstep_scan.py)

      Period change against the quiet run, step before the CMP edge

      | Step before edge (ns) | Falling, +50 mV (%) | Falling, -50 mV (%) | Rising, +50 mV (%) | Rising, -50 mV (%) |
      |---|---|---|---|---|
      | 60 | -0.22 | +0.32 | -0.28 | +0.28 |
      | 40 | -0.13 | +0.21 | -0.31 | +0.31 |
      | 30 | -0.00 | +0.08 | -0.37 | +0.35 |
      | 20 | +0.25 | -0.18 | -0.27 | +0.26 |
      | 16 | +0.04 | -0.06 | +0.02 | -0.06 |
      | 12 | -1.08 | +0.67 | +0.06 | -0.05 |
      | 8 | -1.10 | +1.15 | +0.01 | +0.00 |
      | 6 | -0.83 | +1.01 | -0.03 | +0.04 |
      | 4 | -0.60 | +0.73 | -0.08 | +0.09 |
      | 2 | -0.46 | +0.51 | -0.10 | +0.11 |
      | 0 | -0.38 | +0.38 | +0.00 | +0.01 |

      Step in the middle of each CMP phase

      | Phase | Step (mV) | From nearest edge (ns) | Period change (%) | RAMP division | VTH division | RAMP - VTH |
      |---|---|---|---|---|---|---|
      | CMP high | +50 | 63 | -0.22 | 0.397 | 0.406 | -0.009 |
      | CMP high | -50 | 63 | +0.32 | 0.397 | 0.406 | -0.010 |
      | CMP low | +50 | 62 | -0.28 | 0.414 | 0.409 | +0.005 |
      | CMP low | -50 | 62 | +0.28 | 0.414 | 0.409 | +0.005 |

      Worst single step: +1.15% for -50 mV 8 ns before the falling decision (target at most 0.5%, missed)
      Widest RAMP - VTH division: -0.010 at -50 mV, CMP high (target within 0.01, met)

    ::

      Rail-step scan at ff_hot, drawn blocks extracted, settled from 4 us, 2026-12-24 (generated by tools/railstep_scan.py)

      Period change against the quiet run, step before the CMP edge

      | Step before edge (ns) | Falling, +50 mV (%) | Falling, -50 mV (%) | Rising, +50 mV (%) | Rising, -50 mV (%) |
      |---|---|---|---|---|
      | 60 | -0.52 | +0.57 | -0.08 | +0.08 |
      | 40 | -0.46 | +0.52 | -0.06 | +0.07 |
      | 30 | -0.39 | +0.43 | -0.08 | +0.09 |
      | 20 | -0.23 | +0.25 | -0.13 | +0.13 |
      | 16 | -0.15 | +0.22 | -0.13 | +0.14 |
      | 12 | -0.55 | +0.55 | -0.02 | -0.00 |
      | 8 | -1.04 | +1.06 | +0.11 | -0.11 |
      | 6 | -0.91 | +1.01 | +0.09 | -0.08 |
      | 4 | -0.58 | +0.75 | +0.04 | -0.03 |
      | 2 | -0.22 | +0.29 | -0.02 | +0.02 |
      | 0 | -0.11 | +0.12 | +0.00 | +0.00 |

      Step in the middle of each CMP phase

      | Phase | Step (mV) | From nearest edge (ns) | Period change (%) | RAMP division | VTH division | RAMP - VTH |
      |---|---|---|---|---|---|---|
      | CMP high | +50 | 42 | -0.48 | 0.392 | 0.382 | +0.010 |
      | CMP high | -50 | 42 | +0.53 | 0.392 | 0.379 | +0.013 |
      | CMP low | +50 | 41 | -0.06 | 0.407 | 0.398 | +0.009 |
      | CMP low | -50 | 41 | +0.07 | 0.408 | 0.398 | +0.010 |

      Worst single step: +1.06% for -50 mV 8 ns before the falling decision (target at most 0.5%, missed)
      Widest RAMP - VTH division: +0.013 at -50 mV, CMP high (target within 0.01, missed)

Rail-step scan with the string's top leg on VDD
   The same scan on the drawn comparator with its low clamp on XM and the switches, both extracted, with
   the divider's top leg on VDD and the tap split at 35 / 53 fF (``make railstep-scan``, 2026-12-25).
   While CMP is high VTH now takes RAMP's share within 0.001 at ss_cold, 0.006 at tt and 0.009 at
   ff_hot. While CMP is low RAMP's own share is 0.014 to 0.018 higher, which misses the 0.01 target, and
   the tap is not split to the middle of the two phases, because raising VTH's share by 0.007 raised
   the ripple near the clock at ss_cold from 1.27 to 1.48% (entry "Ripple near the clock pulled the
   clock into lock"). The worst single step is still one inside the falling decision: -1.15% at
   ss_cold, -0.92% at tt and -0.73% at ff_hot, 4 to 6 ns before CMP falls, against the 0.5% target.
   A step 20 ns or more before a decision, or in the middle of a phase, moves its period by at most
   0.39% at ss_cold, 0.22% at tt and 0.13% at ff_hot.

    ::

      Rail-step scan at ss_cold, drawn blocks extracted, settled from 4 us, 2026-12-25 (generated by tools/railstep_scan.py)

      Period change against the quiet run, step before the CMP edge

      | Step before edge (ns) | Falling, +50 mV (%) | Falling, -50 mV (%) | Rising, +50 mV (%) | Rising, -50 mV (%) |
      |---|---|---|---|---|
      | 60 | -0.27 | +0.37 | -0.23 | +0.23 |
      | 40 | -0.19 | +0.31 | -0.24 | +0.23 |
      | 30 | -0.16 | +0.31 | -0.25 | +0.25 |
      | 20 | -0.19 | +0.34 | -0.35 | +0.29 |
      | 16 | -0.33 | +0.44 | -0.37 | +0.13 |
      | 12 | -0.62 | +0.59 | +0.18 | -0.37 |
      | 8 | -1.02 | +0.83 | +0.27 | -0.11 |
      | 6 | -1.15 | +0.94 | +0.11 | -0.00 |
      | 4 | -1.00 | +0.97 | +0.02 | +0.05 |
      | 2 | -0.51 | +0.67 | -0.06 | +0.07 |
      | 0 | -0.36 | +0.34 | +0.00 | +0.01 |

      Step in the middle of each CMP phase

      | Phase | Step (mV) | From nearest edge (ns) | Period change (%) | RAMP division | VTH division | RAMP - VTH |
      |---|---|---|---|---|---|---|
      | CMP high | +50 | 68 | -0.27 | 0.397 | 0.396 | +0.001 |
      | CMP high | -50 | 68 | +0.39 | 0.397 | 0.397 | -0.000 |
      | CMP low | +50 | 67 | -0.24 | 0.413 | 0.398 | +0.014 |
      | CMP low | -50 | 67 | +0.23 | 0.413 | 0.399 | +0.014 |

      Worst single step: -1.15% for +50 mV 6 ns before the falling decision (target at most 0.5%, missed)
      Widest RAMP - VTH division: +0.014 at +50 mV, CMP low (target within 0.01, missed)

Supply budget
   These terms were measured with the first cut's comparator, before the folded one. The terms of the
   supply change from 1.62 to 1.98 V, in percent of the code-63 period (about 145,
   171 and 118 ns at tt, ss_cold and ff_hot), from ``benches/blocks/supply_terms.sp`` and the loop-delay
   table. A positive figure lengthens the period at 1.98 V. The D term is taken at code 32, the nearest
   code the loop-delay table runs, at 2.0 V/us. The supply bench's own figures are 0.96, 0.31 and
   4.42% (sign-off run, worst of codes 0, 15, 32 and 63).

   .. list-table::
      :header-rows: 1

      * - Term
        - tt
        - ss_cold
        - ff_hot
      * - R_TH at code 63 (trim switches)
        - -0.10
        - -0.11
        - -0.09
      * - I_C / I_D
        - +0.08
        - +0.10
        - +0.10
      * - k
        - +0.03
        - +0.03
        - +0.03
      * - Charge into RAMP at the reversals
        - +0.21
        - +0.29
        - +0.48
      * - Tap and RAMP divisions (static supply)
        - 0
        - 0
        - 0
      * - D
        - -0.10
        - -0.49
        - -6.1

Crossings
   Each block's shortest bench, and the oscillator at mid code, at the crossings of the ranges
   (``make crossings``, folded comparator, C_T 1.43 pF, 2026-12-25). The oscillator's last column is the
   change of its frequency from 1.62 to 1.98 V at the same process, temperature and passives. The
   comparator's decision misses its own 4 ns target at all but one crossing, as at the corners (its rows
   are open). The mid-code frequency spans 3.432 to 5.965 MHz, so the two crossings of ff, 105 C with
   high passives fall 1.9% (1.98 V) and 1.3% (1.62 V) under 3.5 MHz, and the supply change at ss, -40 C,
   1.62 V with low passives is 1.04%. These stay on the pending list (entry below on C_T).

    ::

      Crossing runs, the block benches on the schematic, the oscillator with its drawn blocks extracted, 2026-12-25 (generated by tools/crossings.py)

      | Crossing | bias in2 | bias ip1 | divider rth_ohm | divider tap_ratio | comparator decision_rise_ns | comparator decision_fall_ns | switches ratio_pct | switches k_pct | enable rise_ns | enable fall_ns | osc freq_mhz | osc duty_pct | osc supply_change_pct |
      |---|---|---|---|---|---|---|---|---|---|---|---|---|---|
      | ss:-40:1.62:nom | 2.735e-06 | 2.731e-06 | 6.039e+04 | 0.3997 | 5.841 MISS | 9.443 MISS | 0.08402 | -0.2391 | 0.4623 | 0.245 | 4.607 | 50.25 | 0.7505 |
      | ss:105:1.62:high | 3.357e-06 | 3.358e-06 | 7.38e+04 | 0.3998 | 8.886 MISS | 7.498 MISS | 0.06706 | -0.1509 | 0.3998 | 0.2928 | 3.548 | 50.25 | -0.1548 |
      | ss:105:1.62:low | 4.598e-06 | 4.599e-06 | 5.533e+04 | 0.3999 | 7.439 MISS | 5.622 MISS | 0.1043 | -0.1859 | 0.3998 | 0.2928 | 5.796 | 50.21 | -0.01407 |
      | ss:-40:1.62:low | 3.276e-06 | 3.272e-06 | 5.154e+04 | 0.3997 | 3.616 | 10.05 MISS | 0.09839 | -0.244 | 0.4623 | 0.245 | 5.965 | 50.23 | 1.036 MISS |
      | ff:105:1.62:low | 4.41e-06 | 4.412e-06 | 5.708e+04 | 0.4 | 7.305 MISS | 4.963 MISS | 0.1468 | -0.1683 | 0.3332 | 0.2488 | 5.661 | 50.12 | -0.6707 |
      | ff:105:1.62:high | 3.221e-06 | 3.223e-06 | 7.615e+04 | 0.3999 | 8.457 MISS | 7.033 MISS | 0.1148 | -0.1375 | 0.3332 | 0.2488 | 3.456 MISS | 50.19 | -0.6971 |
      | ff:-40:1.98:low | 3.15e-06 | 3.153e-06 | 5.302e+04 | 0.3999 | 6.721 MISS | 4.897 MISS | -0.1108 | -0.1816 | 0.2593 | 0.1729 | 5.901 | 50.13 | -0.2019 |
      | ff:-40:1.98:high | 2.274e-06 | 2.277e-06 | 7.073e+04 | 0.3999 | 7.961 MISS | 6.893 MISS | -0.1368 | -0.1756 | 0.2593 | 0.1729 | 3.605 | 50.2 | -0.3324 |
      | ff:105:1.98:high | 3.227e-06 | 3.232e-06 | 7.612e+04 | 0.3999 | 8.997 MISS | 6.595 MISS | -0.128 | -0.101 | 0.2742 | 0.2186 | 3.432 MISS | 50.03 | -0.6971 |

C_T held at 1.43 pF by the ripple row
   With the folded comparator on the schematic (estimated wiring) the crossings spanned 3.964 to 6.928
   MHz at C_T 1.28 pF, and C_T was raised to 1.43 pF to centre them (XCup w=13.52, XCdn w=20.33, l=20).
   The drawn comparator then added about 8 ns to D, and on the extracted blocks the crossings span 3.432
   to 5.965 MHz, whose centre needs about 1.34 pF. At 1.43 pF the ripple row reads 1.478% at ss_cold and
   2.9 MHz against 1.5%, the worst of its nine points. A step's effect on a period there is a fixed time
   (the comparator's answer at the falling crossing, 10.7 ns of delay for a 50 mV step at ss_cold,
   1.62 V in the loop-delay table), so a shorter period raises the figure in proportion, to about 1.55%
   at 1.34 pF by that scaling (not simulated). The locked ripple row comes first, so C_T stays at 1.43
   pF. The mid-code frequency at the corners is then 4.55, 3.68 and 5.62 MHz at tt, ss_cold and
   ff_hot, and 3.55 to 5.72 MHz over the 60 mismatch samples (sign-off run).

Trim sweep
   On the folded comparator with its low clamp on XM and the decoupled switches, both extracted, with
   C_T at 1.43 pF, the divider's top leg on VDD and the tap split at 35 / 53 fF (``make trim-sweep``).

    ::

      Trim sweep at tt on drawn blocks extracted, 2026-12-25 (generated by tools/trim_sweep.py)

      | Code | Frequency (MHz) | Step (%) |
      |---|---|---|
      | 0 | 3.4753 |  |
      | 1 | 3.5002 | 0.72 |
      | 2 | 3.5260 | 0.74 |
      | 3 | 3.5516 | 0.72 |
      | 4 | 3.5801 | 0.80 |
      | 5 | 3.6062 | 0.73 |
      | 6 | 3.6342 | 0.78 |
      | 7 | 3.6615 | 0.75 |
      | 8 | 3.6926 | 0.85 |
      | 9 | 3.7210 | 0.77 |
      | 10 | 3.7507 | 0.80 |
      | 11 | 3.7797 | 0.77 |
      | 12 | 3.8118 | 0.85 |
      | 13 | 3.8420 | 0.79 |
      | 14 | 3.8737 | 0.82 |
      | 15 | 3.9042 | 0.79 |
      | 16 | 3.9411 | 0.95 |
      | 17 | 3.9731 | 0.81 |
      | 18 | 4.0074 | 0.86 |
      | 19 | 4.0408 | 0.83 |
      | 20 | 4.0773 | 0.90 |
      | 21 | 4.1119 | 0.85 |
      | 22 | 4.1480 | 0.88 |
      | 23 | 4.1835 | 0.85 |
      | 24 | 4.2246 | 0.98 |
      | 25 | 4.2610 | 0.86 |
      | 26 | 4.3009 | 0.93 |
      | 27 | 4.3393 | 0.89 |
      | 28 | 4.3815 | 0.97 |
      | 29 | 4.4211 | 0.91 |
      | 30 | 4.4637 | 0.96 |
      | 31 | 4.5044 | 0.91 |
      | 32 | 4.5532 | 1.09 |
      | 33 | 4.5970 | 0.96 |
      | 34 | 4.6430 | 1.00 |
      | 35 | 4.6877 | 0.96 |
      | 36 | 4.7370 | 1.05 |
      | 37 | 4.7837 | 0.99 |
      | 38 | 4.8327 | 1.02 |
      | 39 | 4.8813 | 1.01 |
      | 40 | 4.9368 | 1.14 |
      | 41 | 4.9876 | 1.03 |
      | 42 | 5.0419 | 1.09 |
      | 43 | 5.0950 | 1.05 |
      | 44 | 5.1531 | 1.14 |
      | 45 | 5.2086 | 1.08 |
      | 46 | 5.2676 | 1.13 |
      | 47 | 5.3245 | 1.08 |
      | 48 | 5.3929 | 1.28 |
      | 49 | 5.4533 | 1.12 |
      | 50 | 5.5184 | 1.19 |
      | 51 | 5.5824 | 1.16 |
      | 52 | 5.6522 | 1.25 |
      | 53 | 5.7192 | 1.19 |
      | 54 | 5.7894 | 1.23 |
      | 55 | 5.8585 | 1.19 |
      | 56 | 5.9395 | 1.38 |
      | 57 | 6.0131 | 1.24 |
      | 58 | 6.0924 | 1.32 |
      | 59 | 6.1702 | 1.28 |
      | 60 | 6.2558 | 1.39 |
      | 61 | 6.3382 | 1.32 |
      | 62 | 6.4256 | 1.38 |
      | 63 | 6.5099 | 1.31 |

      Step: least 0.72%, mean 1.00%, greatest 1.39%

Ripple concentrated at the falling decision
   With the cascoded bias the rail-step error of RAMP minus VTH fell from 4.8 mV to 0.6 mV at tt, yet
   ripple still reached 1.58% at 2.9 MHz. A scan of one 50 mV step across the period showed that a step
   anywhere in the charge or discharge phase moves the period by at most 0.24%, but a step at the falling
   decision moves it by 0.82%. At the lower trip point the comparator's pair is near triode and turns the
   common-mode step into a differential error. This is open, with the comparator's supply change of D at
   ff, 105 C, which has the same cause.

Ramp capacitance bench fell back to a transient operating point when cold
   With the comparator and switches extracted, ``benches/blocks/ramp_cap.sp`` at tt, 1.8 V found no
   operating point at -40 C (8 of 8 tries) or at -10 C (6 of 8), and ngspice fell back to a transient
   one. The comparator then sat in a state that put 37 fF more on RAMP with CMP high (1.3175 pF against
   1.2802 pF at 27 C), which made the C_T part of the drift split +1.15% at -40 C. The curves now take
   C_T from a transient bench in ``tools/datasheet_curves.py``: the bias is released from power-down,
   CMP is held, and RAMP is swept up and down at the ramp's slope, the capacitance being the difference
   of the rising and falling source currents (1.2855, 1.2873 and 1.2917 pF at -40, 27 and 105 C).

Project tools integrated trapezoidally
   signoff's header carries ``method=gear`` from ``signoff/timebase.toml``, but the header that
   ``tools/kit.py`` writes for the project's own runs carried no method, so the trim sweep, the crossing
   runs and the rail-step scans recorded above were made with trapezoidal integration, which rings at
   the CMP edges. With gear, code 32 at tt gives 4.9339 MHz against 4.9139, the code nearest 5.0 MHz moves
   from 34 to 33, and the trim step runs 0.71 to 1.46% with a mean of 1.01% (``make curves``). The kit
   header now sets gear and the seed as signoff's does. The tables above are kept as they were run.

Oscillator benches' 1 ns step read the period short
   ``.tran 1n`` leaves the largest time step at 1 ns. At tt, code 32, extracted blocks, the oscillator
   gave 4.9339, 4.9248, 4.9186 and 4.9178 MHz at largest steps of 1, 0.5, 0.2 and 0.1 ns, so the 1 ns
   step read the period 0.33% short. The osc, supply and ripple benches and the command benches'
   oscillator deck now hold the step to 0.2 ns, which is within 0.02% of 0.1 ns and takes about three
   times as long.

Ripple bench took its reference before the period had settled
   The ripple bench started its ripple at 3.5 us and took the reference from the eight periods before.
   At ss_cold, code 32, extracted blocks, the period was still lengthening then (270.50, 271.11,
   271.60, 271.85 and 272.04 ns for the periods ending between 2.2 and 3.3 us) against a settled
   272.17 ns, so the reference was 0.35% short (0.21% at tt, 0.07% at ff_hot). The ripple now starts at
   6 us and the run ends at 17.5 us, 40 periods later at the slowest corner.

Ripple near the clock pulled the clock into lock
   The ripple row samples 0.73, 2.9 and 9.7 MHz, none near a corner's own clock. With the ripple at
   f0 (1 +- 1/40) (``benches/ripple_near.sp``, which measures f0 in a first run without ripple), each
   period holds one rising and one falling rail edge at nearly the same phase for many cycles, and the
   clock locked to the ripple: 2.22% at ss_cold and 1.025 f0 (``signoff sim``, extracted comparator, before
   the low clamp's mend, and switches, 2026-12-25), the whole mistuning. In locked runs (schematic comparator, with and without
   the low clamp's mend under Comparator) the rail's rising edge lands 5 ns
   before CLK falls and its falling edge 5 ns before CLK rises, that is inside both decisions. Steps
   there, differenced against the same deck without them (ss_cold, schematic comparator with the low
   clamp mended, extracted switches), still moved a decision by up to 1.7 ns, and counted twice in the
   period because the ramp turns at a different level. Running single blocks from a quiet rail did not
   remove it (comparator -2.0 ns, its first stage and XM2 -2.2, switches -1.75, enable -1.74, VBP and
   VBPC following the rail ideally -1.72, against -1.73 with all on the rail); the bias on a quiet rail
   gave -0.35 ns, but only by moving every PMOS unit's current. Inside the decision VTH took 23 mV of a
   50 mV step within 1 ns against RAMP's 20 mV: the tap's fast division. The tap split was then set in
   the running oscillator. Runs of ``benches/ripple_near.sp`` with the extracted comparator (low clamp
   on XM) and switches (2026-12-25, peak deviation in %):

    ::

      | XCVU / XCVD (um) | ss_cold 0.975 | ss_cold 1.025 | tt 0.975 | tt 1.025 | ff_hot 0.975 | ff_hot 1.025 |
      |---|---|---|---|---|---|---|
      | 5.05 / 4.31 (before) | 2.03 | 2.16 | 1.68 | 1.81 | 1.55 | 1.48 |
      | 4.87 / 4.51 (adopted) | 1.74 | 1.48 | 1.40 | 1.34 | 1.24 | 1.21 |
      | 4.69 / 4.70 | 1.65 | 1.94 | 1.33 | 1.29 | 1.08 | 1.00 |
      | 4.60 / 4.78 | | 2.31 | | | | |
      | 4.40 / 4.95 | | 2.48 | | 2.16 | | |
      | 4.10 / 5.20 | | 2.48 | | | | |
      | 5.96 / 5.52 | 2.03 | 2.44 | 1.83 | | | |
      | 6.89 / 6.38 | 2.56 | 2.44 | 2.31 | | | |

   The deviation does not follow the split smoothly, because a run either locks or slips, and larger
   plates lock more readily. The adopted split holds tt and ff_hot but leaves ss_cold at 0.975 f0 over
   1.5% (pending); the sign-off run of 2026-12-25 gives the same six figures. This is the first attempt
   on the row. With it the ripple row at ss_cold reads 0.33, 0.80 and 1.25% at 0.73, 2.9 and
   9.7 MHz. We then took what remained at ss_cold to be the decisions' own length, a perturbation of a
   few millivolts inside a 9 to 13 ns decision moving its end by a nanosecond or more.

   The second attempt read RAMP and VTH over the 40 ns after a single step, differenced against the
   same deck without it, and found the tap lagging its division by 1.3 to 1.6 mV from 5 to 40 ns, the
   string's own capacitance (entry under Divider). With the top leg in an n-well on VDD and the split
   re-set on that reading, the split was moved in steps of 1.2 fF around it (runs of
   ``benches/ripple_near.sp``, comparator and switches extracted, 2026-12-25, peak deviation in %):

    ::

      | XCVU / XCVD (fF), top leg on VDD | ss_cold 0.975 | ss_cold 1.025 | tt 0.975 | tt 1.025 | ff_hot 0.975 | ff_hot 1.025 |
      |---|---|---|---|---|---|---|
      | 35.0 / 53.0 (adopted) | 1.16 | 1.27 | 1.36 | 1.15 | 1.04 | 0.96 |
      | 36.2 / 51.8 | 1.41 | 1.48 | 1.27 | 1.22 | 1.15 | 0.99 |
      | 37.4 / 50.6 | 1.76 | | 1.32 | | | |
      | 33.8 / 54.2 | 1.42 | 1.12 | 1.23 | 1.07 | 0.95 | 0.90 |
      | 32.6 / 55.4 | 1.31 | 1.05 | | | | |
      | 35.0 / 53.0, bottom switches W=24 | 1.62 | 1.42 | 1.30 | 1.18 | 1.12 | 0.94 |

   The adopted split is the one set from the division reading, and of the splits run at all six
   points it has the lowest worst figure (1.36% against 1.42% and more). At tt and code 41 it reads
   1.31 and 1.26%. The figures still scatter by 0.2 to 0.3% between neighbouring splits, because a run
   either locks or slips. What is left is the comparator's answer to a step at the crossing, which
   moves a decision by up to 0.81 ns and the period by twice that (loop-delay table). The sign-off run
   of 2026-12-25 gives the adopted split's six figures again, and the ripple row's nine points now read
   0.21 to 0.93% (0.32, 0.67 and 0.93% at ss_cold).

Ripple a few percent under the clock landed in both decisions
   The row ripple_near_clock first sampled 0.975 and 1.025 f0. A little further under the clock, at
   0.955 to 0.965 f0, the rail's rising and falling edges sit about half a clock period apart, and for
   one period both land inside the comparator's two decisions. That period came out about 1.6% short
   at ss_cold. The row now also samples 0.955, 0.96, 0.965 and 0.97 f0 at the three corners, and
   ``make ripple-near-sweep`` runs the bench from 0.94 to 1.06 f0. Its quiet run, which measures f0,
   runs once for each corner and code, and f0 passes to the rippled runs at the precision that the
   log prints, so a figure can differ from the bench's own by about 0.1% where a run either locks or
   slips. This is the third attempt on the ripple row, after the two in the entry above. Before the
   mend, ss_cold read as follows (tt was not swept before the mend):

    ::

      Ripple near the clock swept over the ripple's ratio to the clock, 50 mV square ripple through 1 ohm, comparator and switches extracted, netlists before the mend, 2026-12-26 (generated by tools/ripple_near_sweep.py)

      Peak period deviation over 40 cycles (%)

      | Ripple / clock | ss_cold, code 32 |
      |---|---|
      | 0.940 | 1.30 |
      | 0.945 | 1.20 |
      | 0.950 | 1.48 |
      | 0.955 | 1.57 |
      | 0.960 | 1.59 |
      | 0.965 | 1.63 |
      | 0.970 | 1.22 |
      | 0.975 | 1.16 |
      | 0.980 | 1.26 |
      | 0.985 | 1.12 |
      | 0.990 | 0.22 |
      | 0.995 | 0.08 |
      | 1.000 | 1.19 |
      | 1.005 | 1.17 |
      | 1.010 | 1.27 |
      | 1.015 | 1.13 |
      | 1.020 | 1.41 |
      | 1.025 | 1.27 |
      | 1.030 | 1.26 |
      | 1.035 | 1.20 |
      | 1.040 | 1.24 |
      | 1.045 | 0.80 |
      | 1.050 | 0.61 |
      | 1.055 | 1.09 |
      | 1.060 | 0.58 |

      ss_cold, code 32: clock 3.6827 MHz, worst 1.63% at 0.965 f0, 3 of 25 ratios over 1.5%

   The cause was read on ``benches/blocks/loop_delay.sp`` (extracted comparator and switches, ss,
   -40 C, 1.62 V, high passives, code 32, 1.2 V/us), differencing a run with a 50 mV, 1 ns rail step
   against the same deck without it. The table gives the change of the falling decision, read at CMP,
   for a step that starts at the falling crossing and 4 ns after it. The forced RAMP takes 0.4 of the
   step, a little more than VTH's 0.37 to 0.38, so the bench's own figure carries a small input
   difference. Only the comparator and bias block stepped gave -1.24 ns at 4 ns, and everything else
   +0.54 ns. Ideal bias lines, a held VCL and a cascode on XM2 left the term in place. Capacitance at
   single nodes found it: the balance between the first-stage mirror's two sides.

    ::

      | Change to the extracted comparator or the bench | At the crossing (ns) | 4 ns after it (ns) |
      |---|---|---|
      | none, whole bench stepped | +0.38 | -1.00 |
      | VBP and VBPC ideal followers of the rail | +0.18 | -1.41 |
      | ideal lines, VCL held | +0.36 | -1.40 |
      | XM2 cascoded on VBPC, W=4, L=0.15 | +0.69 | -0.95 |
      | XM2 cascoded on VBPC, W=16, L=0.5 | +0.48 | -1.15 |
      | 5 fF from X to VDD | +0.36 | -1.02 |
      | 30 fF from X to VDD | | -1.10 |
      | 30 fF from D to VDD | | -0.91 |
      | 3 fF more from X to Y | | -1.13 |
      | 10 fF from Y to VSS | | -1.03 |
      | 5 fF from X to VSS | | -1.83 |
      | 15 fF from D to VSS | | +1.22 |
      | none, RAMP taking 0.37 of the step | -0.71 | -1.37 |
      | 7 fF from D to VSS, RAMP taking 0.37 | -0.13 | -0.40 |
      | 15 fF from D to VSS, RAMP taking 0.37 | +0.29 | +0.59 |

   A capacitor to VDD on either side changes nothing, because it moves with the rail and neither needs
   nor gives charge. Each capacitor to a VSS-side node needs charge when the rail steps, and the mirror
   sets what both sides get from D's lag. X carries more such capacitance than D (the Miller capacitor
   to Y, the fold cascodes' and clamps' wiring), so X fell short during the step's edge, XM2 conducted
   harder and Y ran up to 45 mV ahead of the quiet run within 1.5 ns. Evening the two sides with a
   plate from D to VSS removes the term. We set the plate in the running oscillator, with ideal
   capacitors added to the extracted comparator from before the mend (``benches/ripple_near.sp``,
   code 32 unless given, peak deviation in %):

    ::

      | D to VSS (fF) | ss_cold 0.955 | ss_cold 0.96 | ss_cold 0.965 | ss_cold 0.97 | ss_cold 1.025 | tt 0.965 | tt 0.965, code 41 | ff_hot 0.965 |
      |---|---|---|---|---|---|---|---|---|
      | 0, the sweep above | 1.57 | 1.59 | 1.63 | 1.22 | 1.27 | | | |
      | 7 | | | 1.00 | | | | | |
      | 8 | 0.63 | 1.15 | 1.08 | 0.79 | 0.59 | 0.68 | 0.78 | 0.40 |
      | 11 | 0.82 | | 0.77 | 1.00 | 0.68 | 0.62 | | 0.51 |
      | 15 | 0.65 | | 0.55 | 1.09 | 1.40 | 0.83 | 0.78 | 0.68 |
      | 20 | 0.88 | | 0.66 | 1.68 | 2.15 | 1.37 | | 1.02 |

   Beyond about 11 fF the balance overshoots, and the figures at 0.97 and 1.025 f0 rise again. The
   plate also slows D, and X's overshoot after a 1 mV input step grows with it
   (``benches/comparator_loops.sp``, the same ideal capacitors, in %):

    ::

      | D to VSS (fF) | ss_cold | ff_hot |
      |---|---|---|
      | 0 | 39.5 | 20.2 |
      | 6 | 41.7 | 21.7 |
      | 8 | 42.3 | 22.1 |
      | 10 | 42.8 | 22.7 |
      | 12 | 43.4 | 23.0 |

   An 11 fF plate was drawn first (XCD, 2.35 um square, 12 fF on D with its wiring). The comparator's
   sign-off run then gave X's overshoot as 50.6, 44.6 and 22.9% at tt, ss_cold and ff_hot, against 48,
   40 and 20.2% before, which worsens that listed miss by over a tenth at ss_cold and ff_hot, so it was
   left out. The adopted plate is 6.5 fF (1.8 um square), 7.3 fF on D with its wiring. The comparator's
   sign-off run of 2026-12-26 gives X's overshoot as 49.7, 42.9 and 21.9%, the decisions as 11.13,
   13.17 and 10.87 ns rising and 8.33, 10.17 and 6.80 ns falling at tt, ss_cold and ff_hot (13.1 and
   10.1 ns at ss_cold before), and the second stage's overshoot as 2.3 to 11.1%.

   With the plate drawn, ``make ripple-near-sweep`` on the extracted comparator and switches gives the
   tables below. No ratio at ss_cold or at tt with the trimmed code 41 reaches 1.5%. tt at code 32 was
   swept only from 0.94 to 0.985 f0 after the mend, because its runs were stopped to free the machine
   for CI. From 0.99 to 1.06 f0 it was not run, and of that range only 1.025 f0 is in the row.

    ::

      Ripple near the clock swept over the ripple's ratio to the clock, 50 mV square ripple through 1 ohm, comparator and switches extracted, with the mirror balance plate, 2026-12-26 (generated by tools/ripple_near_sweep.py)

      Peak period deviation over 40 cycles (%)

      | Ripple / clock | ss_cold, code 32 | tt, code 41 |
      |---|---|---|
      | 0.940 | 0.92 | 0.69 |
      | 0.945 | 0.52 | 0.76 |
      | 0.950 | 0.77 | 0.82 |
      | 0.955 | 0.80 | 0.80 |
      | 0.960 | 0.67 | 0.74 |
      | 0.965 | 0.77 | 0.82 |
      | 0.970 | 1.02 | 0.96 |
      | 0.975 | 0.70 | 0.81 |
      | 0.980 | 1.00 | 0.86 |
      | 0.985 | 0.62 | 0.87 |
      | 0.990 | 0.64 | 0.86 |
      | 0.995 | 0.51 | 0.91 |
      | 1.000 | 0.32 | 0.96 |
      | 1.005 | 0.50 | 0.24 |
      | 1.010 | 1.00 | 0.87 |
      | 1.015 | 1.15 | 0.77 |
      | 1.020 | 1.01 | 0.77 |
      | 1.025 | 0.63 | 0.87 |
      | 1.030 | 0.68 | 0.86 |
      | 1.035 | 0.43 | 0.86 |
      | 1.040 | 0.65 | 0.76 |
      | 1.045 | 0.83 | 0.78 |
      | 1.050 | 0.80 | 0.67 |
      | 1.055 | 0.75 | 0.75 |
      | 1.060 | 0.64 | 0.89 |

      ss_cold, code 32: clock 3.6780 MHz, worst 1.15% at 1.015 f0, 0 of 25 ratios over 1.5%
      tt, code 41: clock 4.9808 MHz, worst 0.96% at 1.000 f0, 0 of 25 ratios over 1.5%

    ::

      Ripple near the clock swept over the ripple's ratio to the clock, 50 mV square ripple through 1 ohm, comparator and switches extracted, with the mirror balance plate, 2026-12-26 (generated by tools/ripple_near_sweep.py)

      Peak period deviation over 40 cycles (%)

      | Ripple / clock | tt, code 32 |
      |---|---|
      | 0.940 | 0.57 |
      | 0.945 | 0.47 |
      | 0.950 | 0.45 |
      | 0.955 | 0.64 |
      | 0.960 | 0.83 |
      | 0.965 | 0.67 |
      | 0.970 | 0.69 |
      | 0.975 | 0.81 |
      | 0.980 | 0.54 |
      | 0.985 | 0.78 |

      tt, code 32: clock 4.5483 MHz, worst 0.83% at 0.960 f0, 0 of 10 ratios over 1.5%

   The sign-off run of 2026-12-26 with the plate (comparator and switches extracted, the other blocks
   schematic) gives ripple_near_clock 0.67 to 0.99% at ss_cold, 0.55 to 0.83% at tt and 0.34 to 0.73%
   at ff_hot over its six ratios, and the locked ripple row 0.25 to 0.80% (0.35, 0.80 and 0.54% at
   ss_cold at 0.73, 2.9 and 9.7 MHz, where 2.9 MHz read 0.67% before). A single rail step late in the
   falling decision still moves its period by up to 0.91% at ss_cold, 4 ns before CMP falls, against
   1.15% at 6 ns before the plate (``make railstep-scan`` at ss_cold with steps 8, 6 and 4 ns before
   each edge, 2026-12-26), so the plate balances most of the comparator's answer but not all of it
   (pending). The trim sweep, the loop-delay table and the model's long ripple sweep were not run again
   after the plate.

Drift split does not close at 105 C
   At tt, 1.8 V, code 33 (``make curves``), the parts of the period change from 27 C, each from its block
   bench, add up to the simulated change within 0.26% from -40 to 60 C but are 0.70% over at 105 C. The
   oscillator's own delay, its period less the ramp times from the trip points and slopes seen in the
   oscillator, grows 1.39 ns from 27 to 105 C, while ``benches/blocks/loop_delay.sp`` at the ramp's slope
   gives 2.65 ns. That 1.26 ns gap, 0.63% of the period, is most of the miss, and its cause is not found.
   It is consistent with the model fit's finding that the decisions take longer when the switches
   toggle at the clock rate than on a lone ramp.
   With the folded comparator (``tools/datasheet_curves.py``, tt, 1.8 V, code 41, 2026-12-25) the parts
   add up to the simulated change within 0.20% of the period at every temperature, and D now shortens
   the period by 0.61% at 105 C rather than lengthening it. With the low clamp on XM and the divider's
   top leg on VDD (same script and day, a later run) they add up within 0.33%, and D shortens the
   period by 0.72% at 105 C.

Enable
------

Clock pulse while the comparator wakes
   Some 15 ns after PD falls, with RAMP near 0 V and VTH still settling, CMP gives a pulse of 1.1 to 2.5
   ns, and the two-input clock gate passed it because PDB was already high. ``benches/enable.sp`` (gear,
   drawn blocks extracted) showed a full-swing CLK pulse 16 to 24 ns after EN at every corner, which a
   clock user would count as an edge. A res_high_po and MIM RC (4 x 84 kohm, 0.51 pF) behind an inverter
   pair now makes ``ready``, the third input of the clock gate. It rises 98 ns after PDB at tt, 84 ns at
   ff_hot, 127 ns at ss_cold and 72 ns at ff, -40 C, 1.98 V, while the first real CMP rise comes 0.42 us
   or more after EN. An NMOS on PD empties the RC node within 10 ns, and PDB stays on the gate, so a
   falling EN still cuts CLK in 2.0 to 3.4 ns (``benches/blocks/enable_gate.sp``). The enable time moved
   by at most 1.2 ns and the power-down current at tt from 5.84 to 6.10 nA.

Hold-off inverter trips low
   The first cut (4 x 73 kohm) gave 87 ns at tt and 74 ns at ff_hot, short of the 100 ns aimed for,
   because the long-channel first inverter trips at 0.41 VDD rather than 0.5. Doubling its PMOS moved the
   trip only from 0.74 to 0.76 V at tt, so the resistor segments were lengthened to 84 um instead.

Three-high clock-gate stack
   A third 2 um series NMOS would have slowed the gate node's fall by half. CMP stays on top at 2 um with
   4 um PDB and ``ready`` devices below, which keeps the CMP-to-CLK delay at 0.271 and 0.311 ns at tt.
   While ``ready`` is low, a CMP pulse shares the gate node's charge with the stack's inner nodes (a 56
   mV dip at tt), and a 0.42 um PMOS on ``ready`` restores the node.

Buffer-delay bench paired the wrong edges
   ``benches/blocks/buffer_delay.sp`` timed the fifth CMP rise against the second CLK rise. With the
   hold-off the number of CLK edges swallowed after enable differs by corner, and at ss_cold the delays
   read one CMP period. Both edges are now timed from 1.5 us (0.268 and 0.309 ns at tt, 0.400 and 0.418
   ns at ss_cold).

Hold-off ran out before the bias on a supply ramp
   Timed from PDB, the hold-off and with it the line precharge ended while the supply was still near
   1 V, before the bias ran. At ss_cold the lines then charged on the mirrors' own currents, and
   ``benches/powerup.sp`` saw no settled edge within 4 us of the ramp's end. The hold capacitor is now
   set to VDD in power-down and discharged by one VBN unit, so the hold-off starts only once the bias
   runs. A VBP unit was tried first and gave 36 ns at tt, because the bias's start-up pulls VBP down and
   the unit then carries many times its current.

Hold-off that ended at the first decision
   At 1.35 pF the hold-off ended within about 20 ns of the first CMP rise, while the lines were still
   being let go, and the first period ran 3 to 9% long. At ss_cold that put the first settled edge at
   1.02 us. At 1.1 pF the lines are let go earlier and the first period is 1.5 to 2.5% long, and the
   enable time is 0.76 us at ss_cold (schematic blocks with the extracted comparator, run_deck).

Model
-----

Model latch held both currents partly on
   The first model's comparator latch, q = tanh(u + 2q), rests at q = 0.957 with no input rather than
   at 1, so near each trip point 2% of the other ramp current stayed on and the lag started before the
   latch flipped. The model ran 0.9 ns a period off its own fitted delays. The feedback is now 4, which
   rests at 0.9993, and the lag follows tanh(4q) normalised to its rest value, so it stays put until
   the latch flips.

Ramp currents in the oscillator differ from their held values
   Fitted from currents held with CMP fixed and from delays on a single linear ramp, the model ran 2.6%
   (then, with the latch mended, 1.7%) fast against the transistors at tt. In the transistor oscillator
   RAMP rises at 2.405 to 2.42 V/us in mid phase against I_C / C_T = 2.456 V/us from the held current,
   and rises faster just after each reversal, so the switching at the clock rate leaves I_C about 1.5%
   low through the phase. The delays also depend on that history (12.5 ns for the rising decision in
   the oscillator against 12.1 ns on a lone ramp). The currents and delays now come from a bench that
   forces RAMP in a triangle turning 6 ns after each reversal, so the switches toggle at about the
   clock rate, and each decision's delay is taken as that of an ideal switch between the phase-average
   currents that moves the same charge in the 45 ns after the crossing. Model against transistors:
   0.70% at tt, 0.49% at ss_cold and 0.11% at ff_hot (work-tree runs, extracted blocks).

Zero pulse width held the triangle at its top
   ``pulse`` with a zero pulse width takes the run's length as its width, so the first triangle bench
   held RAMP at its top and read I_D from a held ramp. The pulse width is now 1 ps.

Supply ramp mixed capacitance with the mirrors' answer
   RAMP's and VTH's capacitance to VDD was first read from the currents while VDD ramped 50 mV in 20
   ns, up and back. With CMP high the discharge cascode's gate line answers the supply within a few ns,
   so the shares to VDD read 0.37 and 0.13 in that phase against 0.40 and 0.27 with CMP low, partly
   from that answer. The shares are now the charge that a 1 ns supply step puts into each held node
   within 3 ns, which takes in the cascode's fast kick as the oscillator sees it, and the slower answer
   of I_C and I_D is fitted separately as a band-pass with its own time constants.

Model's rail-step scan stopped on a step at its own clock edge
   ``make ripple-sweep`` at tt on the folded comparator's fit stopped on the model's step at the rising
   edge itself (offset 0): the quiet run's CLK edge lay 16 ps before the step and the stepped run's
   21 ps after it, so the two runs' last edges before the step were a period apart and the period
   change was refused. The measurement now starts the period at the quiet run's last edge before the
   step and takes the stepped run's nearest edge, which must still agree within 0.1% of a period
   (``tests/test_railstep.py`` has the case).

Model's rail-step window sits nearer the decision
   One 50 mV, 1 ns rail step placed before each decision, on the transistors (``make railstep-scan``,
   gear, drawn blocks extracted, edges of CMP) and on the model (``make ripple-sweep``, edges of CLK,
   which follows CMP by about 0.3 ns). The peaks are alike in size, but the model stays sensitive until
   about 4 ns before its clock edge where the transistors stop about 6 ns before CMP. The model's latch
   commits at the fitted overdrive (5.8 mV for the falling decision at tt, 2.3 ns after the crossing)
   and its lag follows, while the transistors' comparator commits sooner and then takes longer to
   switch. Two slopes cannot tell these apart, and the ripple comparison at 2.9 MHz differs by up to
   2.1 points at a corner (model 2.74, 2.77, 3.38%, transistors 3.00, 4.08, 1.24% at tt, ss_cold,
   ff_hot). This is open. A lag that depends on the input's slope at the flip, fitted from a rail-step
   bench, would separate them.

    ::

      Falling decision, period change (%)    tt transistors   tt model   ss_cold transistors   ss_cold model
      step 20 ns before                       +0.28            +0.38      +0.77                 +0.80
      step 16 ns before                       +0.67            +0.70      +1.83                 +1.13
      step 12 ns before                       +2.15            +1.25      +3.49                 +1.84
      step 8 ns before                        +2.26            +1.96      +1.62                 +2.48
      step 6 ns before                        +0.83            +2.41      +0.06                 +2.96
      step 4 ns before                        -0.25            +2.95      -0.52                 -0.44
      step 2 ns before                        -0.40            -0.35      -0.60                 -0.53

Tap share read at a forced tap
   The fit took VTH's fast share of a rail step from the charge that a 1 ns step pushes into the tap
   within 3 ns while a source holds it. With the divider's top leg on VDD that read 0.29 to 0.34,
   because the string's own capacitance reaches the tap through the resistors over some 10 ns, while
   the running oscillator's tap holds 0.39 to 0.40 (entry under Divider). The model's ripple sweep
   then put 11 to 17 of its 61 frequencies over 1.5% at each corner, and gave 1.14% at 2.9 MHz at tt
   against the transistors' 0.76% (``make ripple-sweep``, 2026-12-25). The fit now reads the share
   from two more copies whose tap is left open, averaged 1.5 to 7.5 ns after the middle of the
   step's edge, and solves the model's one-pole tap for the fast share that gives the same average
   (``timebase.model.fast_share``). The bench's trim pins also had to go through 1 k to the
   stepped rail, as in the oscillator benches, because a closed bottom switch's channel follows its
   gate. On fixed trim sources the open tap read 0.33 at 3 ns against 0.37 with the pins on the rail.
   The sweep then stays under 1.5% at every frequency and corner (0.92% at most), and reads 0.43% at
   2.9 MHz at tt.
