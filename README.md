# umaring

umaring is a per-tile clock PLL for a many-core accelerator, built on SKY130 at
1.8 V ±5 % from −40 to 125 °C. It multiplies a 62.5 MHz reference by N = 8 to
16 (even) to give 500 MHz to 1.0 GHz. The oscillator is a three-stage
single-ended inverter ring on its own regulator, tuned by bands of MIM
capacitors that NMOS switches tie to ground. Switchable PMOS fingers in each stage equalise rise and fall,
which drives the DC term c0 of the impulse sensitivity function toward zero
(ISF symmetry trim). A duty detector compares the mean of p1 with the mean of
a copy of p1 inverted by a scaled ring stage, and the controller searches the
trim code for its null. In fallback mode the trim stays at its reset code 8,
and every noise figure is reported both ways.

## 1. Block diagram

```
 ref ──►┌─────┐ up/dn ┌─────────────┐ vctrl ┌───────────┐ vreg ┌──────┐ p1 ┌───────────────┐
        │ pfd │──────►│ charge_pump │──┬───►│ regulator │─────►│ ring │───►│ level_restore │──► clk_out
 fb ───►└─────┘       └─────────────┘  │    └───────────┘      └──────┘    └───────┬───────┘
  ▲                 icp[4:0]  ┌────────┴────┐            band[2:0] ▲  ▲ trim[3:0]    │
  │                           │ loop_filter │◄── vpreset (bias)    │  │             ▼
  │   ┌─────────┐ ndiv[3:0]   └─────────────┘                      │  │     ┌───────────────┐
  └───│ counter │◄────────────────────────────────────────────────────────│ divide_by_two │
      └─────────┘                                                  │  │   └───────────────┘
                              controller (later) ──────────────────┘  └── duty_detector ◄── p1
```

Each block is one hand-written SPICE subcircuit in cells/, and cells/umaring.spice
connects them.

## 2. Results

### 2.1 Rows of the specification

The figures below come from the clean-clone CI run of this revision
(`signoff run signoff/umaring.toml`), at the five corners of the
limits file: tt, ss_hot (ss, 1.71 V, 125 °C), ff_cold (ff, 1.89 V, −40 °C), and
the skewed sf and fs at 1.8 V and 27 °C. The ring is drawn, and every bench
that holds the ring simulates its extracted netlist (capacitance only), while
the other blocks are still schematics, as the source column says. The worst
value over the corners is given with its corner. A row marked open stands in
signoff/pending.

The rows of the limits file are listed below.

| Row | Figure | Limit | Worst (corner) | Bench | Source | Status |
|---|---|---|---|---|---|---|
| lock_typical | loop.lock_error_ps | ≤ 150 ps | 60.45 (tt) | loop | settling run: schematic PFD, pump, bias, filter and regulator, behavioural oscillator and divider | met |
| lock_corners | loop.lock_error_ps | ≤ 150 ps | 81.62 (ss_hot) | loop | settling run: schematic PFD, pump, bias, filter and regulator, behavioural oscillator and divider | met |
| power | loop.power_mw | ≤ 14 mW | 3.516 (tt) | loop | transistor run, extracted ring | met |
| model_agreement | loop.step_error_pct | ≤ 20 % | 15.40 (tt) | loop | model and transistor run, extracted ring | met |
| logic_bench | logic.failures | ≤ 0 | 0 (tt) | logic | RTL | met |
| logic_cases | logic.cases | ≥ 8 | 25 (tt) | logic | RTL | met |
| logic_reset | logic.reset_unknowns | ≤ 0 | 0 (tt) | logic | RTL | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 0.309 (tt) | flow | routed controller | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.117 (tt) | flow | routed controller | met |
| flow_routing | flow.violations | ≤ 0 | 0 (tt) | flow | routed controller | met |
| trim_accuracy | duty.error_pct | ≤ 1.5 % | 0.5498 (tt sample 2) | duty | schematic blocks, extracted ring | met |
| trim_reach | duty.trim_fails | ≤ 0 | 0 (every sample) | duty | schematic blocks, extracted ring | met |
| jitter_trim | noise.jitter_trim_ps | ≤ 12 ps rms | 7.573 (sf) | noise | model estimate, extracted ring | met |
| jitter_fallback | noise.jitter_fallback_ps | ≤ 16 ps rms | 7.573 (sf) | noise | model estimate, extracted ring | met |
| trim_tracking | noise.trim_offset_codes | ≤ 1 codes | 1.174 (ff_cold) | noise | model estimate, extracted ring | open |
| bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 2.126 (ss_hot) | model | model, extracted ring | met |
| bandwidth_high | model.bw_max_mhz | ≤ 4 MHz | 2.923 (sf) | model | model, extracted ring | met |
| phase_margin | model.pm_min_deg | ≥ 50 deg | 65.06 (ss_hot) | model | model, extracted ring | met |
| relock | model.relock_us | ≤ 10 us | 2.588 (ss_hot) | model | model, extracted ring | met |
| jitter_trim_stretch | noise.jitter_trim_ps | ≤ 10 ps rms | 7.573 (sf) | noise | model estimate, extracted ring | stretch, met |
| trim_noise_gain | noise.pn_gain_db | ≥ 5 dB | -0.11 (fs) | noise | model estimate, extracted ring | stretch, out of reach |
| range_low | osc.fmin_mhz | ≤ 500 MHz | 453.7 (ff_cold temp=125) | osc | extracted ring | met |
| range_high | osc.fmax_mhz | ≥ 1000 MHz | 1130 (ss_hot temp=125) | osc | extracted ring | met |
| band_overlap | osc.overlap_pct | ≥ 10 % | 66.37 (fs temp=125) | osc | extracted ring | met |
| supply_shift | supply.shift_pct | ≤ 0.5 % | 0.0478 (fs) | supply | schematic blocks, extracted ring | met |
| reference_spur | spur.spur_dbc | ≤ -32 dBc | -68.62 (tt sample 5) | spur | schematic blocks, extracted ring | met |

The preset levels no longer scale with vdd. Level 2 lies about 0.42 V below
vdd (1.306 V at ss_hot), and level 0 comes from a replica of the regulator's
input pair (0.878 to 0.958 V over the corners). Band 0 reaches 1130 MHz at
ss_hot and 125 °C, every ratio has an accepted band at every corner, and the
loop locks inside the control window. The thinnest margins are the
regulator's phase margin (62.95° at ff_cold against 60°) and the level-0
preset's height above the window's bottom (45.2 mV at ss_hot against 30 mV).
The one open row is trim_tracking, missed at ff_cold (1.174 codes) and at
ss_hot (1.011 codes) against one code (section 2.3).

The closed loop is judged by the two runs that the specification allows where
a whole transistor lock passes 30 minutes a corner. The settling run keeps
the schematic PFD, pump, bias, filter and regulator, and only the oscillator
and the divide-by-16 are behavioural (a phase integrator fitted to the
corner's open-loop probes). It starts 50 mV above lock with fb 1 ns late and
gives loop.lock_error_ps, so the pump's static offset shows in it (fb settles
60.2 ps late at tt, 81.4 ps at ss_hot and 54.6 ps at ff_cold). The transistor
run is the whole umaring on transistors, started on lock by the secant of two
open-loop probes, with ref placed that offset ahead of fb, and it ends once
its step response has fallen to 10 %. It gives loop.count_errors, loop.correction_sign, loop.power_mw and the
transistor side of loop.step_error_pct, whose model side is the behavioural
loop (OpenVAF oscillator, XSPICE dividers, PFD and pump, kit filter) started
in lock. Note that the model side still takes the regulator pole from the
regulator loaded by the diode stand-in, while the model bench takes it from
the regulator loaded by the running ring (design review T4). The jitter and phase-noise figures are estimates from
simulated sensitivities (the ring's ISF by charge kicks) and device noise
(.noise at frozen bias points), never from a noiseless transient.

### 2.2 Rows of the project

The project adds rows of its own for the design review's findings, listed
below with the same run.

| Row | Figure | Limit | Worst (corner) | Bench | Source | Status |
|---|---|---|---|---|---|---|
| flow_gate_bench | flow.gate_failures | ≤ 0 | 0 (tt) | flow | routed controller | met |
| flow_gate_cases | flow.gate_cases | ≥ 24 | 25 (tt) | flow | routed controller | met |
| loop_count | loop.count_errors | ≤ 0 | 0 (tt, ss_hot, ff_cold) | loop | transistor run, extracted ring | met |
| loop_correction | loop.correction_sign | ≥ 1 | 1 (tt, ss_hot, ff_cold) | loop | transistor run, extracted ring | met |
| ratio_coverage | model.unaccepted_ratios | ≤ 0 | 0 (every corner) | model | model, extracted ring | met |
| isf_sideband | isf.sideband_error_db | ≤ 1 dB | 0.246 (tt) | isf | extracted ring | met |
| isf_dc_shift | isf.dc_shift_error_pct | ≤ 10 % | 1.96 (tt) | isf | extracted ring | met |
| isf_gate_offset | isf.gate_offset_error_pct | ≤ 10 % | 5.26 (tt) | isf | extracted ring | met |
| comparator_decisions | comparator.wrong_decisions | ≤ 0 | 0 (tt, ss_hot, ff_cold) | comparator | schematic | met |
| divider_count | divider.count_errors | ≤ 0 | 0 (tt, ss_hot, ff_cold) | divider | schematic blocks, extracted ring | met |
| regulator_bandwidth | regulator.bw_mhz | ≥ 50 MHz | 60.08 (ss_hot) | regulator | schematic blocks, extracted ring | met |
| regulator_margin | regulator.pm_deg | ≥ 60 deg | 62.95 (ff_cold) | regulator | schematic blocks, extracted ring | met |
| regulator_rejection | regulator.psrr_db | ≥ 40 dB | 47.78 (ff_cold) | regulator | schematic blocks, extracted ring | met |
| pump_reference | pumpref.icpr_error_pct | ≤ 5 % | 2.24 (ff_cold) | pumpref | schematic | met |
| pump_matching | pumpref.mismatch_pct | ≤ 5 % | 2.58 (ss_hot) | pumpref | schematic | met |
| preset_drop | preset.preset_drop_v | ≤ 0.45 V | 0.4219 (fs) | preset | schematic | met |
| preset_level0_margin | preset.level0_margin_mv | ≥ 30 mV | 45.18 (ss_hot) | preset | schematic | met |
| preset_level2_margin | preset.level2_margin_mv | ≥ 30 mV | 62.36 (sf) | preset | schematic | met |
| pfd_pulse | pumpref.pulse_ps | ≥ 250 ps | 413.7 (ff_cold) | pumpref | schematic | met |

The five faults of signoff/umaring.toml were caught in the same run, each a
deliberate test-bug patch in tests/faults/ applied to a copy. The circuit
fault on a model row draws the pump's PMOS reference units at 2 µm instead of
4 µm (pump_reference_width), which raises every pump current by about half
with up and down still matched, and model.bw_max_mhz read 4.35 to 4.94 MHz at
the five corners against 4 MHz. The others are aimed at the shortest bench
that catches them. With the bias cell's pump reference device
drawn at twice its width (pump_reference_copy), pumpref.icpr_error_pct read
59.9 to 93.9 % at tt, ss_hot and ff_cold against 5 %. With one pump reference
mirror unit drawn at half width (pump_reference_unit), pumpref.mismatch_pct
read 6.41 to 7.37 % against 5 %. With the ISF's c0 taken at half its size
(isf_c0_half), isf.dc_shift_error_pct read 96.08 % against 10 %. With the
lock window of the controller's lock detector widened from ±1 to ±2 counts
(logic_lock_window), the logic bench gave one failure. The fault of
signoff/ring.toml (finger_bridge) was caught by LVS in the same run.
signoff/ring.toml ended SIGNOFF PASS and signoff/umaring.toml SIGNOFF OPEN,
with trim_tracking its only open row.

### 2.3 Trim and c0

The noise bench runs the controller's trim search (model/trim_search.py) on
the transistor duty detector at each corner, with each code read at the vctrl
that holds the ring at 1 GHz at that code, as the loop does during TRIM. It
takes "trim on" at the code that the search returns. Beside it, it places
c0's null of p1 by DC injection (±4 µA into p1, Δω = c0·I/(2·qmax)) at the
reset and searched codes and at two to four codes between them, each code at
its own 1 GHz point, and prints the distance in codes as trim_tracking. The
table below gives these figures from the CI run of this revision, on the
extracted ring, with c0 of p1 by DC injection and f0 in MHz in brackets.

| Corner | Band, icp | Searched code | c0 null (code) | Distance (codes) | c0 at the searched code | c0 at the code nearest the null | c0 at the reset code |
|---|---|---|---|---|---|---|---|
| tt | 1, 9 | 4 | 4.20 | 0.20 | +0.010 (1001.2) | +0.010 (1001.2) | −0.150 (999.6) |
| ss_hot | 0, 14 | 4 | 2.99 | 1.01 | −0.041 (1002.1) | −0.001 (997.1) | −0.182 (1000.5) |
| ff_cold | 4, 8 | 4 | 2.83 | 1.17 | −0.062 (1002.8) | −0.012 (999.7) | −0.202 (999.1) |
| sf | 1, 8 | 8 | 8.50 | 0.50 | +0.016 (998.7) | −0.015 (1000.3) | +0.016 (998.7) |
| fs | 1, 11 | 2 | 1.07 | 0.93 | −0.059 (999.6) | +0.006 (999.9) | −0.268 (999.8) |

The search lies within one code of c0's null at tt, sf and fs, but 1.01
codes from it at ss_hot and 1.17 codes at ff_cold. c0's null moves by a few
hundredths of a code between extractions, and the previous CI run read
0.97 codes at ss_hot. At ss_hot
the held band 0 does not accept code 4 at N = 16, so the controller keeps
code 8 with trim_fail set (signoff/pending, trim_code_ss_hot). The search rounds the detector's crossing up to the next
code, and at ss_hot and ff_cold the crossing lies between codes 3 and 4 while
the null lies near code 3. Five detector designs were run at all five corners
(design notes, 18.10), and trim_tracking stands in signoff/pending with them.
The detector now filters p1 and its copy ahead of its input swap, which
brought the searched code from 1.43, 1.10, 3.62, 4.53 and 0.90 codes off
the null at tt, sf, fs, ss_hot and ff_cold to the figures above.

The sign-off runs the duty bench's rows with their 10 mismatch samples at tt
only, as it does every row with samples. No search ended in trim_fail, and
duty.error_pct was at most 0.550 % against 1.5 % (same run).

The ISF's known answers run inside the sign-off, in the isf bench at tt on the
extracted ring (band 0, code 8, 1002.0 MHz), as three project rows. A 1 µA
sine into p1 at about 20 and 50 MHz from f0 gives sidebands within
0.25 dB of c1·I/(4·qmax·Δω) (row isf_sideband, limit 1 dB). ±10 µA of DC
into p1 at code 15 moves the frequency by 1061 kHz against 1082 kHz
from c0·I/(2·qmax) with the ISF's c0 of −0.261 (isf_dc_shift, 1.96 %
against 10 %). ±5 mV in series with the gate of the NMOS that drives p1 moves
it by 6.88 MHz against 7.27 MHz from that device's Γ·gm over the cycle
(isf_gate_offset, 5.26 % against 10 %). In the ISF runs p1 carries the
same dummy loads as p2 and p3, picked by the schematic's instances.

The noise bench gives the free-running ring's phase noise at 100 kHz in two
forms, at the searched code (trim) and at the reset code (fallback), each at
its own 1 GHz operating point with f0 beside it, in the same CI run, on the
extracted ring. c0 of p1 here comes from the ISF by charge kicks. These are
estimates from simulated sensitivities and device noise.

| Corner | Trim code | f0 trim / fallback (MHz) | c0 of p1, trim / fallback | L(100 kHz) from c0 and Γrms, trim / fallback (dBc/Hz) | L(100 kHz) effective, trim / fallback (dBc/Hz) | pn_gain_db | Jitter trim / fallback (ps) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 1000.9 / 999.4 | +0.031 / −0.146 | −82.5 / −81.0 | −73.4 / −73.1 | 0.27 | 7.33 / 7.35 |
| ss_hot | 4 | 1001.2 / 999.7 | −0.020 / −0.174 | −81.9 / −80.3 | −73.1 / −73.0 | 0.11 | 7.16 / 7.18 |
| ff_cold | 4 | 1002.8 / 999.1 | −0.063 / −0.190 | −84.4 / −81.6 | −73.6 / −73.5 | 0.17 | 6.08 / 6.09 |
| sf | 8 | 998.5 / 998.5 | +0.026 / +0.026 | −82.3 / −82.3 | −73.3 / −73.3 | 0.00 | 7.57 / 7.57 |
| fs | 2 | 999.6 / 999.6 | −0.060 / −0.266 | −82.7 / −79.3 | −73.1 / −73.2 | −0.11 | 6.86 / 6.89 |

Node symmetry cannot null a device's own flicker upconversion. The trim
moves the estimate from c0 and Γrms by up to 3.4 dB, but the estimate
from each device's effective ISF, Γ(x)·α(x), lies 6 to 11 dB above it and
moves by 0.27 dB at most. Each base NMOS conducts only while its node
falls, keeps an effective DC term of −0.68 to −0.86 at the searched and
reset codes, and carries 29 to 32 % of the ring's phase noise at 100 kHz. The
stretch row trim_noise_gain is out of reach after three recorded attempts
(design notes, 17.6), and the loop jitter is the same with the trim on and in
fallback to within 0.04 ps.

The jitter of each source at the worst corner (sf, trim on, where the
searched code is the reset code) is listed below. Sources add as powers, and
the ring enters in the worse of its two forms.

| Source | Jitter (ps rms) |
|---|---|
| ring | 1.88 |
| regulator | 5.57 |
| resistor | 3.91 |
| pump | 2.50 |
| bias | 1.09 |
| divider | 0.22 |
| reference | 0.22 |
| total | 7.57 |

### 2.4 Runs outside the sign-off

`make crossings` runs each block's shortest bench and the model and noise benches at
ss −40 °C and 1.71 V, ff 125 °C and 1.71 V, and ss and ff with the passives at
the opposite extreme. Its commands (`signoff sim` on build/crossings with
`--samples 0`) were run four at a time on the revision before the detector's
first filter section moved ahead of its swap and its copy stages grew, and
were not run again on this one. Every row was met at
all four crossings but one: the level-2 preset lies 22.04 mV below the
window's top at ff, 125 °C and 1.71 V with low passives, against 30 mV
(pumpref bench, which then held the preset rows). The stretch rows jitter_trim_stretch (10.20 ps at ss
−40 °C) and trim_noise_gain are missed there as at the corners. The first
run of the crossings on this ring found the regulator's rejection at 29.8 dB
at ff and 125 °C, a level-2 drop of 0.455 V at ss, 125 °C and low resistors,
15 wrong comparator decisions at ss −40 °C, and tuning runs too short for the
slowest bands, which design notes 16.6 to 16.9 record with their fixes. The
open item is in signoff/pending (crossing_level2_ff_hot).

The whole transistor lock (`make fullloop`) was run only as a short check
(0.55 µs at tt with a shortened lock phase) on the schematic ring, not to its
end, and not on the drawn ring.
The first loop's run at tt locked to 13.4 ps on the first-cut blocks.

The release run of the drawn ring (`signoff run signoff/ring.toml
--release`) ended SIGNOFF PASS on the ring before its copy stages grew, and
was not run again on this one. The
release run of signoff/umaring.toml was not made, because it reruns the whole
sign-off, and signoff/pending still holds the project's own open items
(trim_tracking, controller_area, controller_power and the
review findings not yet built), so umaring is not released.

### 2.5 Plots

The plots in doc/plots are listed below.

| Plot | Run | Source |
|---|---|---|
| lock_tt.png | loop bench at tt in the CI run: vctrl and t_fb − t_ref of the settling run | model, fitted to the extracted ring |
| tuning_tt.png, tuning_ss_hot.png, tuning_ff_cold.png | model bench at tt, ss_hot and ff_cold in the CI run: every band at the measured preset levels, trim 8 | schematic blocks, extracted ring |
| phase_noise.png | noise bench at the worst jitter corner (sf) in the CI run: phase noise by source, trim on (the searched code, 8) and fallback | model estimate, extracted ring |
| ring_layout.png | `make layout-plot`, from the GDS that `make layout` builds | drawn ring |
| behavioural_lock.png | `make behavioural`, N = 16: vctrl and t_fb − t_ref | model |
| behavioural_step.png | `make behavioural`, N = 16 and 8: phase-step response against the loop equations | model |

## 3. Controller

The controller in rtl/ is synthesisable SystemVerilog, one module a file, and
runs on ref. It powers up the bias, searches the band at the middle preset
level, checks the band at the outer levels and sets icp from the measured gain,
acquires lock, searches the trim code, checks the band again at the code that
stays, and then watches lock. fb is counted in its own domain by a Gray
counter that is read through two flip-flops. ndiv and icp change on the
falling edge of ref. Every rule (band acceptance, icp, band hold on a ratio
step, trim search) is that of model/rules.py and model/trim_search.py.

The states are listed below.

| Code | State | What it does |
|---|---|---|
| 0 | OFF | Everything off, codes at reset (band 0, trim 8, icp 12, N = 16) |
| 1 | BIAS | Bias and regulator on, filter preset to level 1, 256 cycles |
| 2 | BAND | Binary search at level 1, 16 cycles of settling and 64 of counting a step, the last two bands over 1024 |
| 3 | CHECK | Counts at levels 0 and 2 over 1024 cycles after 96 of settling, acceptance, walk to a neighbour, icp, once more at code 8 after a refusal at a trimmed code |
| 4 | ACQUIRE | Preset released, pump on, lock within 2048 cycles or the band search again |
| 5 | TRIM | Crossing code in each swap state after 32 cycles a code, rounded mean, trim_fail keeps code 8 |
| 6 | LOCKED | Lock detector running, a ratio write starts the DVFS step |
| 7 | CAL_FAIL | No band accepted at code 8, the nearest band kept with the loop closed |

A calibration runs BIAS, BAND, CHECK, ACQUIRE, TRIM, CHECK, ACQUIRE and
LOCKED, and in fallback mode BIAS, BAND, CHECK, ACQUIRE and LOCKED. When CHECK
refuses a trimmed code, the controller returns to code 8 with trim_fail set
and runs CHECK again from the band kept, because the refused walk has already
tried every band that could accept the trimmed code. The lock
detector counts fb over 256 ref cycles, declares lock after four windows
within ±1 count and loses it at any window beyond ±2. A ratio write while
LOCKED clears lock, restarts the windows and applies the new modulus and the
scaled icp with the band held when the band-hold rule allows, and the band
search runs only after 2048 cycles without lock or at a loss-of-lock window.
A write in any other state is kept and applied on entry to BAND or LOCKED, and
one in CAL_FAIL restarts BAND. In the logic bench a calibration at N = 16
takes 9,620 ref cycles (154 µs), 6,045 in fallback, and 11,886 when CHECK
refuses the searched code.

The registers are listed below. A refused write sets the refused bit of the
status register and changes nothing.

| Address | Name | Write | Read |
|---|---|---|---|
| 0 | control | bit 0 enable, bit 1 fallback, bit 2 manual | the same |
| 1 | ratio | N, refused unless even and 8 to 16 | M = N/2 in force |
| 2 | band | 0 to 7, manual mode only | band in force |
| 3 | trim | 0 to 15, manual mode only | trim in force |
| 4 | icp | 1 to 31, manual mode only | icp in force |
| 5 | status | any write clears refused | bit 0 locked, 1 cal_fail, 2 trim_fail, 5:3 state, 6 refused |
| 6 | gain | refused | Δcount of the band in force |

The logic bench (benches/logic.py) runs Verilator's lint, a Yosys synthesis
to sky130_fd_sc_hd at tt, the self-checking bench tb/controller_tb.sv around
the behavioural loop of tb/loop_model.sv, and the Icarus reset test
tb/reset_test.sv. The bench has 25 cases: calibration at N = 8 and 16, a
searched code that the band accepted at code 8 no longer reaches (band 0's
level-2 counts against trim code at ss_hot from make band-codes), a band
that just reaches, calibrations that cannot succeed at both ends, a trim with
no crossing and with a crossing in one swap state, detector offsets of each
sign, gain counts in both orders, ratio steps 12 to 14 and 14 to 12, the walk
8, 10, 12, 14, a held band that cannot reach, ratio writes during CHECK,
ACQUIRE and CAL_FAIL, loss of lock, fallback, manual mode, refused writes,
reset in mid-calibration and the lock window. The synthesis gives 2,965
cells and 25,456 µm² (422 flip-flops), about three times the controller's
area budget, which stands in signoff/pending.

### 3.1 Hardened controller

flow/run.sh takes the controller through the stock OpenROAD flow on
sky130hd, with flow/config.mk and the constraints of
flow/umaring_controller.sdc. ref is a 16 ns clock, and fb is a 6.0 ns clock
(1.3 GHz divided by N = 8), asynchronous to ref except through the Gray-code
crossing, which is held to one fb period. The flow repairs at the kit's slow
(1.60 V, 100 °C) and fast (1.95 V, −40 °C) views, the nearest outside the
supply range, with a 5 % derate. The flow's `make lvs` fails as installed,
so it is left out. The flow bench (benches/flow.py) then times the routed
design with one view loaded at a time and runs the logic bench on the routed
netlist with the kit's cell models. Its figures in a single run of this
revision (`signoff sim signoff/umaring.toml flow --corner tt`, 16.2 minutes
on one core) are listed below.

| Figure | Value |
|---|---|
| flow.setup_slack_ns, slow view | 0.309 |
| flow.hold_slack_ns, fast view | 0.117 |
| flow.violations, routing DRC and antenna | 0 |
| flow.gate_failures, logic bench on the routed netlist | 0 of 25 cases |
| Standard-cell area with well taps | 34,868 µm² (4,524 cells) |
| Core area, utilisation | 72,835 µm², 47.8 % |
| Power at tt, inputs at 0.1 transitions a ref cycle, fb at 166.7 MHz | 4.18 mW |

Setup is limited by the fb counter's 14-bit incrementer, and hold by the
reset removal check into the gain check's counters. The power is pessimistic,
because fb is taken at its constraint rate and not at the 62.5 MHz of lock.

### 3.2 Controller in the loop

model/cosim.py builds the RTL controller with Icarus for ngspice's d_cosim,
through tb/controller_cosim.sv, which has one input vector and one output
vector and a register host that writes the control, ratio and code registers
only through the register port. Every bridge has an explicit delay.

The model bench runs the DVFS sequence at every corner in the behavioural
loop fitted at the corner (model/dvfs.py): an oscillator with every band's
measured curve, selected by the controller's band code, the pump at icp times
the measured unit current, vctrl held at the measured preset level while
preset is high, and the counter at the controller's modulus. The controller
runs in its automatic mode with fallback set, because the behavioural loop
has no duty detector, from reset at N = 12 through BIAS, BAND, CHECK and
ACQUIRE to LOCKED. Its host then writes N = 14, waits for lock, and writes
N = 12. A lock time runs from the write to the rise of locked, and a settling
time to the output frequency within 0.1 % of its target, as model.relock_us
is measured. The figures of the CI run of this revision are listed below.

| Corner | Enable to lock (µs) | Up, lock (µs) | Up, 0.1 % (µs) | Down, lock (µs) | Down, 0.1 % (µs) | Band and icp |
|---|---|---|---|---|---|---|
| tt | 100.8 | 16.76 | 2.41 | 16.76 | 2.55 | band 4 held, icp 9 to 11 and back |
| ss_hot | 100.8 | 16.76 | 2.92 | 16.76 | 3.07 | band 1 held, icp 11 to 13 and back |
| ff_cold | 82.9 | 16.76 | 2.00 | 16.76 | 2.05 | band 7 held, icp 8 to 9 and back |
| sf | 100.8 | 16.76 | 2.44 | 16.76 | 2.52 | band 4 held, icp 8 to 9 and back |
| fs | 100.8 | 16.76 | 2.42 | 16.76 | 2.54 | band 3 held, icp 10 to 12 and back |

Each run takes 20 to 35 s of the model bench at its corner.

Lock follows the frequency by about 14 µs, because the lock detector needs
four whole windows of 256 ref cycles after its restart (1,024 cycles,
16.4 µs). The band is held on both steps at every corner, and icp is scaled
by 14/12 and back.

`make cosim-loop` runs the whole umaring on transistors at CORNER with the
controller through d_cosim in manual mode at the preset codes, so that its
own lock detector must declare lock on the transistor loop. The earliest
lock comes 1,300 ref cycles after reset, which takes about 100 minutes of
one core, so the run stays outside the sign-off (signoff/pending,
controller_lock_transistor). Its run at tt
(`make cosim-loop`, the committed bench, extracted ring) locked: the
controller entered ACQUIRE at ref cycle 272 after reset release, with vctrl
at 1.0732 V from the level-1 preset of 1.0742 V, and raised locked at cycle
1,299 (20.78 µs), the earliest that four windows allow, with every window
counting 256 fb edges. It took 164.6 minutes of one core, on a machine shared
with other runs. Its printed run_us reads the end of a padded record (design
notes, section 12.6), and the figures above come from its event record.

## 4. Drawn ring

layout/ring.tcl draws the ring in Magic from the kit's device generators,
with every port labelled on metal in the top cell, and `make layout` builds the
GDS and the netlist that the benches simulate. Each stage is one row, with the
devices on its ring node at one end and its own bank of band capacitors and
their switches beside them. Each ring node sits on the inner, shared stripes
of every device on it. Short NMOS devices are drawn with several fingers at a
stretched pitch, so that every gate contact lies on one side. The supply rails
are wide on metal 1 and doubled on metal 2. p1, p2 and p3 carry 55.0, 61.5 and
61.9 fF of wiring (`signoff extract signoff/ring.toml`), of which 22.8 to
26.9 fF couples a node to its own capacitor plates and costs nothing in band
0. The ring is 13,142 µm² (210.2 × 62.5 µm). The plot
doc/plots/ring_layout.png is drawn from the built GDS by layout/plot_layout.py.

layout/extract.tcl extracts the flat ring with capacitance only, and
layout/merge_units.py merges the parallel units, adding their widths, fingers,
areas and perimeters. The merged netlist is the one that signoff simulates in
both configurations (key extracted).

signoff/ring.toml judges the drawn ring alone. In the CI run DRC is clean in
the kit's KLayout deck and in Magic's full rules, LVS matches 98 devices and
12 ports, and row ring_top_band (band 0, code 8, vreg at vdd − 0.45 V) is met
at all ten corner and temperature points, at worst 1058.1 MHz at ss_hot and
125 °C against 1021 MHz (3.6 % to spare). The detector's copy stages on p2
and p3 grew with the detector's copy (design notes, 18.10), which took 1.6 %
of band 0 there (1075.7 MHz before). Before its copy stages grew, the extracted
ring ran at 0.87 to 0.92 of its schematic, which was not run again since. The fault finger_bridge, a patch to ring.tcl that puts
every trim switch on a net of its own, so that every finger's source is open,
is caught by LVS. signoff/ring.toml ends SIGNOFF PASS.

Wire resistance was extracted once, outside the sign-off, with Magic's
extresist in a scratch copy of the ring before its copy stages grew. The ring
alone then ran at 790.5 MHz at ss_hot
and 125 °C against 1075.7 MHz with capacitance only. Widening the supply rails
raised it from 740.6 MHz, and the rest of the loss lies in the nodes' local
interconnect stripes and gate poly.

## 5. Sign-off cost

The CI run of this revision took 37.1 minutes on this machine (8 cores), with
an empty HOME, from the clone to the last line: about 1.8 minutes for the
build, the tests and signoff/ring.toml, 21.2 minutes for the spec stage of
signoff/umaring.toml and 14.1 for its fault stage. Nothing else ran beside
it. Its processes took 182.6 core-minutes of CPU (user and system time of the
whole run), within the architecture's budget of 200 core-minutes on this
kind of machine (section 3.5), about 100 minutes on 2 cores. The run is over
the 30 minutes that the architecture aims at on 8 cores, because the fault
pump_reference_width reruns the model bench at five corners two at a time at
the end of the fault stage, and this stands in signoff/pending
(signoff_budget). The benches' shares are listed below, each run taken as the
wall time of its folder from its first file to its last.

| Bench | Runs | Core-minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|
| comparator | 3 | 7.3 | 2.5 | 30 |
| divider | 3 | 2.0 | 0.7 | 20 |
| duty | 10 | 18.2 | 2.2 | 25 |
| flow | 1 | 14.3 | 14.3 | 100 |
| isf | 1 | 3.9 | 3.9 | 40 |
| logic | 1 | 0.2 | 0.2 | 3 |
| loop | 3 | 24.4 | 9.9 | 55 |
| model | 5 | 14.3 | 3.3 | 80 |
| noise | 5 | 32.4 | 7.2 | 50 |
| osc | 10 | 11.8 | 1.4 | 25 |
| preset | 5 | 1.0 | 0.3 | 10 |
| pumpref | 3 | 1.2 | 0.5 | 30 |
| regulator | 3 | 1.8 | 0.6 | 10 |
| spur | 10 | 9.4 | 1.1 | 8 |
| supply | 5 | 16.4 | 3.9 | 50 |
| fault isf_c0_half (isf) | 1 | 3.9 | 4.0 | 40 |
| fault logic_lock_window (logic) | 1 | 0.2 | 0.2 | 3 |
| fault pump_reference_copy (pumpref) | 3 | 1.8 | 1.1 | 30 |
| fault pump_reference_unit (pumpref) | 3 | 1.9 | 1.2 | 30 |
| fault pump_reference_width (model) | 5 | 25.4 | 14.1 | 80 |
| ring (signoff/ring.toml), with DRC, LVS, extraction and its fault | 10 | 2.2 | 0.2 | 10 |
| Total | | 194.0 | | |

The folders of the fault pump_reference_width are made before their runs
wait for a core, so its 25.4 core-minutes hold that wait, and the folder sum
of 194.0 lies above the CPU time. The longest run of a fault's corner counts
from the fault folder's creation for the same reason. The flow bench took
14.3 minutes here against 10.1 in the previous CI run, on a controller of
4,524 cells against 4,474. The time-outs are at least five times the longest
run here.

## 6. Tools

The project needs ngspice, OpenVAF, Python 3 with the packages of
requirements.txt, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off
command of this machine. The last line of `signoff run` gives the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

## 7. Use

Two commands do all the set-up on a fresh machine, as listed below.

| Command | What it does |
|---|---|
| `make sim` | Runs the loop and model benches at typical and redraws doc/plots/lock_tt.png and doc/plots/tuning_tt.png |
| `make test` | Runs the tests (pytest) and `signoff run` on every configuration in signoff/ |

`make BENCH` runs one bench at one corner (CORNER=tt by default), for example
`make osc CORNER=ss_hot`. The benches are osc, supply, regulator, spur,
pumpref, preset, divider, duty, comparator, model, noise, isf, loop, logic
and flow. `make layout`
builds the ring's GDS and its merged netlist, `make layout-plot` redraws
doc/plots/ring_layout.png, and `make logic` runs the controller's lint,
synthesis, logic bench and reset test. The runs outside the
sign-off are listed below.

| Command | What it does |
|---|---|
| `make fullloop` | The whole transistor lock from the preset at CORNER, about 25 to 70 minutes |
| `make cosim-loop` | The whole transistor loop locked by the RTL controller through d_cosim at CORNER, about 100 minutes or more |
| `make band-codes` | Band 0's level-0 and level-2 counts at N = 16 against trim code at CORNER, on the drawn ring |
| `make trim-sweep` | c0 by DC injection and the detector's null against trim code at tt, sf and fs, on the drawn ring |
| `make c0-sweep` | c0 from the ISF against trim code at tt, sf and fs |
| `make isf-known` | The isf bench alone at tt (injected sidebands, DC shift, gate offset) |
| `make crossings` | Each block's shortest bench and the model at the four crossings |
| `make behavioural` | The behavioural loop at N = 16 and 8, and its plots |

## 8. Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top cell umaring |
| rtl/ | The controller, one SystemVerilog module a file |
| tb/ | The controller's logic bench, its loop model, the reset test and the d_cosim wrapper |
| layout/ | The ring's Magic script, its extraction and the layout plot |
| benches/ | ngspice decks and command benches, with their scripts, and the crossing corners |
| model/ | Loop equations, controller rules, ISF and noise, measurement code, behavioural loop |
| signoff/ | umaring.toml, ring.toml, the copied limits files and the pending list |
| tests/ | Tests of the measurement code, cases/ for inputs written here, faults/ for deliberate test-bug patches |
| flow/ | The controller's OpenROAD flow script, configuration and constraints |
| doc/ | Datasheet, design review table, design notes and plots |
