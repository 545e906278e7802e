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
       apply the rule at every corner, the model over every N. Logic bench
       cases gain_high_then_low and gain_low_then_high, and every
       calibration checks icp against the rule on the RTL's own count.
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
     - Bench model, rows jitter_trim and jitter_fallback at all five corners,
       with the jitter of each source printed.
   * - R5
     - high
     - The DVFS timeout equalled the lock detector's latency, so every ratio
       step started a band search.
     - Windows restart at the write, 2048-cycle timeout.
     - The model's relock row (bench model, band held from 12 to 14). Logic
       bench cases ratio_12_to_14 and ratio_14_to_12 (band held, lock
       dropped and regained) and ratio_held_band_short (band search only
       after 2048 cycles). The model bench's DVFS run with the RTL
       controller in the behavioural loop at every corner (band held on
       both steps, lock 16.76 µs after each write).
   * - R6
     - high
     - Bands accepted at one point could leave the loop outside its window.
     - Acceptance needs N·fref and (N+2)·fref inside the band's level-0 to
       level-2 range with 2 % to spare.
     - tests/test_rules.py. Bench osc reports every band at levels 0 and
       2, which bound the range. The model bench counts the ratios with no accepted band (row
       ratio_coverage).
   * - R7
     - high
     - An NMOS comparator pair starves at the detector's 0.45 to 0.63 V
       common mode.
     - PMOS input pair biased from vbp.
     - Bench comparator, row comparator_decisions at tt, ss_hot and
       ff_cold, and at the four crossings (make crossings). With equal swap
       drivers it gives no wrong decision at the ss −40 °C crossing, where
       the former drivers gave 15.
   * - R8
     - medium
     - The divide-by-two was rated below the ring's calibration frequency.
     - The divider chain counts exactly up to the ring's top frequency.
     - Bench divider, row divider_count at tt, ss_hot and ff_cold, from the
       ring at its top frequency (T7).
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
     - Bench loop, row model_agreement at tt, ss_hot and ff_cold. The
       deliberate test-bug patch that scales the model's Icp by 1.3 gave
       18.7 % at tt while the transistor run started with fb on ref. Started
       at the loop's offset (V11), it gives 34.7 % at tt against 20 %, in a
       run on a patched copy outside CI (signoff/pending says why it is not
       among the sign-off's faults).
   * - R11
     - medium
     - The CI time budget covered only the lock run.
     - A core-minute budget per run.
     - The README gives each bench's core-minutes and the CI time. The ISF
       convergence run is in the model README (section 8.1).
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
     - tests/test_rules.py (band hold on a ratio step). Logic bench case
       ratio_walk_8_to_14, and tests/test_logic_bench.py, which compares
       the RTL's count limits with the rule.
   * - S2
     - The preset levels follow vdd, so at 1.71 V level 2 is 1.14 V and at
       1.89 V level 0 is 1.00 V, while the range rows use fixed voltages.
     - The ring is sized for 490 MHz at the actual level 0 and 1020 MHz at
       the actual level 2 at each supply.
     - The model bench measures vpreset from the bias cell, counts every band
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
     - Logic bench cases write_during_check, write_during_acquire and
       write_in_cal_fail.
   * - S5
     - Two one-bit readings per trim code cannot cancel the comparator
       offset by stopping at the first disagreement.
     - The crossing code is found in each swap state separately and the
       rounded mean is taken.
     - tests/test_trim_search.py, with offsets of each sign. Bench duty uses
       the same module. Logic bench cases trim_offset_positive,
       trim_offset_negative, trim_one_state_crossing and trim_no_crossing.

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
     - The base pull-up is weaker (22 µm) and the fingers far stronger (5 µm
       units, switches four times their finger), so code 0 is too weak and
       code 15 too strong at every corner.
     - Bench duty at all five corners and 10 mismatch samples at tt, rows
       trim_reach (duty.trim_fails) and trim_accuracy.
   * - T2
     - high
     - The detector nulled the mean of p1, and nothing tied it to c0. A DC
       current into p1 raised the frequency at every code at tt, sf and fs.
     - The detector compares the mean of p1 with the mean of a copy of p1
       inverted by a scaled ring stage, whose edges follow the same pull-up
       to pull-down ratio.
     - make trim-sweep (c0 by DC injection and the detector's null against
       code at tt, sf and fs) and make c0-sweep (c0 from the ISF). The model
       bench prints c0 at its null code and at the reset code. On the
       redrawn ring the searched code lies 0.59, 1.20 and 1.92 codes from
       c0's null at tt, sf and fs, listed in signoff/pending
       (trim_tracking).
   * - T3
     - high
     - Band 0 reached about 1140 MHz at ss_hot at level 2, with no margin
       for the 0.45 to 0.8 of its speed that a drawn ring keeps.
     - Reached on the drawing through the wider window and the lighter
       ring nodes of V1, V2 and V10. The schematic's 1.3 times margin is
       not, and stands in signoff/pending (ring_speed_margin).
     - Bench osc prints band0_level2_mhz at every corner and both
       temperature ends. signoff/ring.toml judges the drawn ring alone
       (row ring_top_band, bench ring), which passes at all ten points with
       5.4 % to spare at ss_hot and 125 °C, and every bench of
       signoff/umaring.toml simulates the extracted ring.
   * - T4
     - medium
     - The regulator's margin was measured on a diode stand-in about three
       times stiffer than the ring.
     - Margin and bandwidth come from a 10 mV vctrl step with the ring
       running, at both window ends in bands 0 and 7.
     - Bench regulator, rows regulator_bandwidth and regulator_margin at
       tt, ss_hot and ff_cold, and the model's regulator pole from a lock-in
       on the ring-loaded regulator.
   * - T5
     - high
     - Trim codes 0 and 15 moved the frequency by −8 to +10 % after the band
       and icp had been chosen at code 8.
     - The controller runs CHECK again after TRIM, so band acceptance and
       icp come from counts at the code that stays.
     - tests/test_rules.py (state order). Logic bench cases
       calibration_n16 and calibration_n8 check the state order and that the
       last CHECK counts at the trim code that stays.
   * - T6
     - medium
     - Ratiometric preset levels put level 2 at 1.26 V at 1.89 V and
       level 0 at 0.9025 V at 1.71 V.
     - Levels from device references that follow each end of the window
       (V1), in place of the ladder from vdd.
     - Bench preset, rows preset_drop, preset_level0_margin and
       preset_level2_margin at every corner and three supplies (V1).
   * - T7
     - medium
     - Above the window the ring can outrun the 1.5 GHz that the divider was
       checked at, and a miscounting divider drives the loop further up.
     - The divider chain is checked from the real ring at band 0, trim
       code 15 and vctrl at vdd, the highest frequency the loop can reach
       (3107 MHz at ff_cold on the extracted redrawn ring).
     - Bench divider, row divider_count at tt, ss_hot and ff_cold, and at
       the four crossings (make crossings).
   * - T8
     - medium
     - At ss_hot 244.8 ps of phase error was left at the 3.5 µs step.
     - The settling run holds 480 reference cycles before the step. ss_hot
       stays within 150 ps from cycle 226 onward.
     - Bench loop, row lock_corners.
   * - T9
     - low
     - The swap followed the averaging resistors, so their mismatch was not
       cancelled.
     - The swap sits ahead of the averaging filters.
     - Bench duty, 10 mismatch samples at tt. The comparator bench's
       crossing run at ss −40 °C shows more than 3 mV of systematic offset
       in one swap state, listed in signoff/pending.
   * - T10
     - high
     - A clean-clone CI run took 118 minutes on a slower machine and six duty
       runs passed their time-out.
     - The loop makes the specification's two runs, the duty detector
       settles in 4 reference cycles, the block benches are shorter, block
       rows run at three corners, and every time-out is at least three times
       its bench's run on a machine twice as slow.
     - The README gives each bench's core-minutes and the CI time of a
       clean-clone run.

4. Review of the drawn ring and the controller
==============================================

The drawn ring, the controller, the flow, the DVFS run and the datasheet
were read again as a design review, with a clean-clone sign-off run, short
runs of the extracted ring alone, a synthesis of the controller by module,
a power run of the routed controller in LOCKED, and short single-device runs
of the noise model. The table below lists the cases and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - The preset levels were taps of a ladder from vdd, so level 2 was
       1.14 V at 1.71 V, where band 0 of the drawn ring reached 825 MHz at
       125 °C, and level 0 was 1.00 V at 1.89 V, where band 7 ran at
       537 MHz.
     - Level 0 comes from a replica of the regulator's input pair, level 2
       lies a fixed drop below vdd, and level 1 is the midpoint of the span
       resistor. iref is the span across filter-resistor units. The pump and
       regulator cover 0.90 V to vdd − 0.37 V.
     - Bench preset, rows preset_drop, preset_level0_margin and
       preset_level2_margin at every corner with the supply at 1.71 V, the
       corner's own and 1.89 V. Bench osc, rows range_low, range_high and
       band_overlap at the levels the bias cell gives. Rows pump_matching
       and regulator_* over the wider window.
   * - V2
     - high
     - Each ring node carried 75 µm of finger gate and drain whatever the
       trim code.
     - Not reached as stated. Gate-switched and hybrid fingers were slower
       at the reset code or broke the detector's slope (design notes,
       section 14). The finger switches are eight times their finger, and
       each band unit is a MIM capacitor switched to ground, which took the
       drawn ring's worst point from 825 to 1077 MHz.
     - Row ring_top_band of signoff/ring.toml at all ten points. make
       trim-sweep and the duty bench for the searched code against c0's
       null.
   * - V3
     - medium
     - pn_gain_db compared the trim and fallback codes at one vreg, so it
       measured their frequency offset.
     - Each code runs at its own 1 GHz operating point, for the c0 null
       search, the ISF, the device noise and the jitter, with f0 printed
       beside each figure (design notes, 17.3).
     - Bench model at every corner. f0 of the trim and reset codes lies
       within 0.4 % of 1 GHz (996.4 to 1003.4 MHz), and the bench fails
       beyond 0.5 %.
   * - V4
     - medium
     - The ISF's known answers only print, outside the sign-off, on the
       schematic ring.
     - Known answers with tolerances on the extracted ring inside the
       sign-off, a gate-offset answer for the effective form, and p1's
       dummy loads picked by the schematic's instances (design notes, 17.1).
     - Bench isf at tt (band 0, code 8, 1002.2 MHz), rows isf_sideband
       (0.26 dB against 1 dB), isf_dc_shift (1.9 % at code 15 against 10 %)
       and isf_gate_offset (5.3 % against 10 %), with node loads of 391.4,
       395.1 and 393.7 fF. Fault isf_c0_half (c0 taken at half its size)
       makes isf_dc_shift read 96.2 %.
   * - V5
     - medium
     - Node symmetry cannot null a device's own flicker upconversion.
     - Reported with both estimates side by side. Three attempts on
       trim_noise_gain are recorded (design notes, 17.6), and the row stays
       missed.
     - Bench model, per-device table at every corner. Each base NMOS has an
       effective DC term of −0.67 at sf and −0.74 to −0.83 at ss_hot, and
       carries 29 to 31 % of the ring's phase noise at 100 kHz at both codes.
       Stretch row trim_noise_gain, in signoff/pending.
   * - V6
     - high
     - The routed controller takes 2.26 mW in LOCKED against 0.3 mW.
     - None yet. Clock gating of the search blocks, shared counters and
       narrower widths.
     - Open in signoff/pending (controller_power, controller_area).
   * - V7
     - medium
     - Analog controls are decoded from the state register and can glitch.
     - None yet. Every analog control from its own flip-flop.
     - Open in signoff/pending.
   * - V8
     - low
     - fb is constrained at 1.3 GHz divided by 8, below what the ring can
       reach.
     - None yet.
     - Open in signoff/pending.
   * - V9
     - medium
     - A fault reruns the whole model bench at five corners.
     - The model bench is split into two benches, model (the loop half) and
       noise (ISF, device noise, jitter, c0's null and the detector's
       search), so a fault on a loop row reruns only the loop half. The
       other faults are aimed at the shortest bench that catches each.
     - Fault pump_reference_width on bandwidth_high (W4). The README's
       core-minutes table and the CI time of the clean-clone run.
   * - V10
     - high
     - The supply bench measured only band 0, while at the bands of the low
       ratios the band switches' gates at vdd carried the supply into the
       ring's load.
     - Band units are switched to ground by NMOS gates driven from vreg.
     - Bench supply, row supply_shift, at the band and vctrl that the rules
       give for N = 8, 10 and 16, the worst of the three.
   * - V11
     - high
     - The lock rows judged a settling run whose PFD and pump were
       behavioural and offset-free, so they read 1.25 ps at every corner.
     - The settling run keeps the schematic PFD, pump, bias, filter and
       regulator around a behavioural oscillator and divide-by-16 (design
       notes, 17.5). The transistor run starts at the offset that this run
       settles to.
     - Bench loop at tt, ss_hot and ff_cold, rows lock_typical and
       lock_corners from that run (72.09, 79.09 and 61.99 ps, mean fb − ref
       +71.8, +78.9 and +61.5 ps). The fault pump_reference_unit, applied to
       a copy outside CI, moves the lock error at tt from 72.09 to 140.35 ps,
       and stays aimed at the pumpref bench, which catches it.

5. Review of the landed loop at five corners
============================================

The loop with the redrawn ring and the benches that see the pump was read
again with every binding row met, with a clean-clone sign-off run, the duty
search at ss_hot without mismatch, the ring bench with wire resistance, c0
by DC injection on the drawn ring at five corners and two whole transistor
loops at ratios that the sign-off does not run. The table below lists the
cases and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - high
     - The drawn ring passes ring_top_band on capacitance-only extraction.
       With wire resistance it gives 890.4 MHz at ss, 125 °C against
       1021 MHz.
     - None yet. Node nets, vreg and finger-switch sources in metal, long
       gates contacted at both ends.
     - Open in signoff/pending (review_ring_wires).
   * - W2
     - high
     - Every trim figure was taken at c0's null, a code that the controller
       never picks. The detector's search returned the reset code at
       ss_hot, where c0 of p1 stays at −0.167.
     - The noise bench runs the controller's trim search on the transistor
       detector at its corner, with each code read at the vctrl that holds
       the ring at 1 GHz, and takes "trim on" at the code it returns
       (design notes, 18.9). A search that ends in trim_fail prints no trim
       figure. The detector's first filter section now sits ahead of its
       swap, with a longer copy NMOS, so the searched code lies within one
       code of c0's null at three corners and 1.01 and 1.17 codes from it
       at ss_hot and ff_cold (design notes, 18.10).
     - Bench noise at all five corners, rows jitter_trim, jitter_fallback,
       trim_noise_gain and trim_tracking, with c0 of p1 printed at the
       searched code, at c0's null and at the reset code, each with its
       f0. trim_tracking stands in signoff/pending at ss_hot and ff_cold.
   * - W3
     - high
     - A refused second CHECK after TRIM ends the calibration in CAL_FAIL
       although the reset code would pass.
     - A refusal at a trimmed code returns to code 8 with trim_fail set
       and counts again from the band kept (design notes, 10.6).
     - Logic bench case second_check_refused, on the RTL and on the
       routed netlist, with band 0's counts against trim code at ss_hot.
   * - W4
     - high
     - No circuit fault moved a row of the model.
     - Fault pump_reference_width, a deliberate test-bug patch that draws
       the pump's PMOS reference units at 2 µm instead of 4 µm, aimed at
       bandwidth_high of the model bench (design notes, 18.7).
     - Fault stage of the sign-off. bandwidth_high reads 4.29 to 4.90 MHz
       against 4 MHz at all five corners on the patched copy.
   * - W5
     - medium
     - The bias cell, the regulator, the drawn ring and the duty detector
       are over their area budgets, and only the controller was listed.
     - None yet.
     - Open in signoff/pending (review_block_area).
   * - W6
     - high
     - The pump's net charge a cycle does not scale with icp, so the static
       offset grows at the low ratios that the lock rows do not judge.
     - None yet.
     - Open in signoff/pending (review_static_offset).
