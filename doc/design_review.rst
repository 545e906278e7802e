==============================================================================
umaring design review
==============================================================================

1. Findings
===========

The plan of umaring was reviewed before design work by reading and
calculation, with concrete failing cases worked through it. Each finding
changed the plan, and each needs a test or a run. The table below lists the
failing case, its severity, the fix and what covers it now. A finding whose
cover is not built is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The open-loop crossover was centred where the limits judge the
       closed-loop bandwidth, which came out at 4.2 to 5.8 MHz.
     - Bandwidth is the closed-loop −3 dB point with PFD delay and
       regulator pole. fc is centred at 1.55 MHz (2.4 MHz closed loop).
     - tests/test_loop_equations.py checks the bandwidth measurement against
       the second-order formula. Bench model gives the bandwidth and phase
       margin over every N and band at each corner (rows bandwidth_low,
       bandwidth_high, phase_margin).
   * - R2
     - high
     - Pump current scaled with N doubles the loop gain from N = 8 to 16.
     - icp = round(K/Δcount), from the measured gain of the chosen band.
     - tests/test_rules.py (icp rule, both orders). Benches loop and model
       apply the rule at every corner, the model over every N.
   * - R3
     - high
     - A beta-multiplier Iu with a resistor filter spreads Icp·R 2:1 over
       corners.
     - The pump reference is a vdd ladder voltage across a resistor of the
       filter's unit, so Icp·R scales with vdd alone.
     - Bench pumpref, row pump_reference at every corner.
   * - R4
     - high
     - After R1 the jitter came to 12.6 ps with trim and 20.7 ps in fallback.
     - Budget at 125 °C with a 1.5 mW ring and a stronger regulator OTA.
     - Not built (the model's noise and ISF). Note that the first-cut ring
       draws 0.74 mW at 1 GHz, half of the budgeted 1.5 mW.
   * - R5
     - high
     - The DVFS timeout equalled the lock detector's latency, so every ratio
       step started a band search.
     - Windows restart at the write, 2048-cycle timeout.
     - The model's relock row (bench model, band held from 12 to 14). The
       controller and its logic bench are not built.
   * - R6
     - high
     - Bands accepted at one point could leave the loop outside its window.
     - Acceptance needs N·fref and (N+2)·fref inside the band's level-0 to
       level-2 range with 2 % to spare.
     - tests/test_rules.py. Bench osc reports every band at the three
       levels. The loop bench counts the ratios with no accepted band (row
       ratio_coverage).
   * - R7
     - high
     - An NMOS comparator pair starves at the detector's 0.45 to 0.63 V
       common mode.
     - PMOS input pair biased from vbp.
     - Bench comparator, row comparator_decisions at every corner.
   * - R8
     - medium
     - The divide-by-two was rated below the ring's calibration frequency.
     - The divider chain counts exactly up to the fastest band at 1.25 V.
     - Bench divider, row divider_count at every corner.
   * - R9
     - medium
     - Preset levels settle slowly into C1, so the first band decision was
       wrong.
     - Preset high from BIAS onward, 96 cycles before each count.
     - Not built (needs the controller's timing on transistors).
   * - R10
     - medium
     - The model-agreement figure as a share of the step missed a 30 % gain
       error.
     - Compare the times to 50 % and 10 % of the step.
     - The loop bench prints the transistor step times. The model's side and
       the deliberate Icp fault are not built.
   * - R11
     - medium
     - The CI time budget covered only the lock run.
     - A core-minute budget per run.
     - The README states the loop bench's measured run time. The ISF
       convergence run is not built.
   * - R12
     - medium
     - 33 dB of supply rejection left no margin at the high Kvco end.
     - 40 dB of DC rejection at the slow corner.
     - Bench supply prints vreg's change beside the shift, at every corner.

2. Second review
================

A second reading of the plan found the cases below. Each was checked by the
shortest run that shows it, or is waiting for the part that it concerns.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Failing case
     - Fix or rule
     - Test or run
   * - S1
     - Ratio steps with the band held can walk vctrl out of the control
       window (1.30 V at 875 MHz after 8→10→12→14), and nothing starts a
       band search.
     - On a ratio write, the stored level-0 and level-2 counts are rescaled
       to the new N, and the band is held only if the target lies between
       them with 2 % to spare. Otherwise the band search runs.
     - tests/test_rules.py (band hold on a ratio step). The controller is
       not built.
   * - S2
     - The preset levels follow vdd, so at 1.71 V level 2 is 1.14 V and at
       1.89 V level 0 is 1.00 V, while the range rows use fixed voltages.
     - The ring is sized for 490 MHz at the actual level 0 and 1020 MHz at
       the actual level 2 at each supply.
     - The loop bench measures vpreset from the bias cell, counts every band
       there and reports the ratios that no band accepts (row
       ratio_coverage).
   * - S3
     - A band span of 1.35:1 with 12 % band spacing does not guarantee an
       accepted band at N = 8 or 10.
     - Band span at least 1.30 times the band spacing, checked for every N
       at every corner.
     - Row ratio_coverage.
   * - S4
     - A ratio write outside LOCKED is undefined, and one during CHECK
       corrupts the gain count.
     - The latest write is kept pending and applied on entry to BAND or
       LOCKED. A write in CAL_FAIL restarts BAND.
     - Not built (controller and logic bench).
   * - S5
     - Two one-bit readings per trim code cannot cancel the comparator
       offset by stopping at the first disagreement.
     - The crossing code is found in each swap state separately and the
       rounded mean is taken.
     - tests/test_trim_search.py, with offsets of each sign. Bench duty uses
       the same module. The RTL is not built.

3. Review of the first transistor loop
======================================

The first loop, with every block as first-cut transistors and locked at
typical, was read again as a design review, with short single-block runs to
confirm each finding. The table below lists the cases and what covers each
now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - high
     - The trim moved the detector's quantity by 0.5 to 1.7 % over its 16
       codes, while skew and temperature put it 3.1 % below to 4.2 % above
       50 %. At tt, 7 of 10 mismatch samples ended in trim_fail.
     - @T1FIX@
     - @T1TEST@
   * - T2
     - high
     - The detector nulled the mean of p1, and nothing tied it to c0. A DC
       current into p1 raised the frequency at every code at tt, sf and fs.
     - @T2FIX@
     - @T2TEST@
   * - T3
     - high
     - Band 0 reached about 1140 MHz at ss_hot at level 2, with no margin
       for the 0.45 to 0.8 of its speed that a drawn ring keeps.
     - @T3FIX@
     - @T3TEST@
   * - T4
     - medium
     - The regulator's margin was measured on a diode stand-in about three
       times stiffer than the ring.
     - @T4FIX@
     - @T4TEST@
   * - T5
     - high
     - Trim codes 0 and 15 moved the frequency by −8 to +10 % after the band
       and icp had been chosen at code 8.
     - @T5FIX@
     - @T5TEST@
   * - T6
     - medium
     - Ratiometric preset levels put level 2 at 1.26 V at 1.89 V and
       level 0 at 0.9025 V at 1.71 V.
     - @T6FIX@
     - @T6TEST@
   * - T7
     - medium
     - Above the window the ring can outrun the 1.5 GHz that the divider was
       checked at, and a miscounting divider drives the loop further up.
     - @T7FIX@
     - @T7TEST@
   * - T8
     - medium
     - At ss_hot 244.8 ps of phase error was left at the 3.5 µs step.
     - @T8FIX@
     - @T8TEST@
   * - T9
     - low
     - The swap followed the averaging resistors, so their mismatch was not
       cancelled.
     - @T9FIX@
     - @T9TEST@
   * - T10
     - high
     - A clean-clone CI run took 118 minutes on a slower machine and six duty
       runs passed their time-out.
     - @T10FIX@
     - @T10TEST@
