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
| lock_typical | loop.lock_error_ps | ≤ 150 ps | 58.53 (tt) | loop | settling run: schematic PFD, pump, bias, filter and regulator, behavioural oscillator and divider | met |
| lock_corners | loop.lock_error_ps | ≤ 150 ps | 79.11 (ss_hot) | loop | settling run: schematic PFD, pump, bias, filter and regulator, behavioural oscillator and divider | met |
| power | loop.power_mw | ≤ 14 mW | 3.443 (tt) | loop | transistor run, extracted ring | met |
| model_agreement | loop.step_error_pct | ≤ 20 % | 15.36 (tt) | loop | model and transistor run, extracted ring | met |
| logic_bench | logic.failures | ≤ 0 | 0 | logic | RTL | met |
| logic_cases | logic.cases | ≥ 8 | 24 | logic | RTL | met |
| logic_reset | logic.reset_unknowns | ≤ 0 | 0 | logic | RTL | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 0.285 (slow view) | flow | routed controller | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.099 (fast view) | flow | routed controller | met |
| flow_routing | flow.violations | ≤ 0 | 0 | flow | routed controller | met |
| trim_accuracy | duty.error_pct | ≤ 1.5 % | 1.203 (tt sample 1) | duty | schematic blocks, extracted ring | met |
| trim_reach | duty.trim_fails | ≤ 0 | 0 (every sample) | duty | schematic blocks, extracted ring | met |
| jitter_trim | model.jitter_trim_ps | ≤ 12 ps rms | 7.641 (sf) | model | model estimate, extracted ring | met |
| jitter_fallback | model.jitter_fallback_ps | ≤ 16 ps rms | 7.638 (sf) | model | model estimate, extracted ring | met |
| bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 2.181 (tt) | model | model, extracted ring | met |
| bandwidth_high | model.bw_max_mhz | ≤ 4 MHz | 2.896 (sf) | model | model, extracted ring | met |
| phase_margin | model.pm_min_deg | ≥ 50 deg | 64.83 (ss_hot) | model | model, extracted ring | met |
| relock | model.relock_us | ≤ 10 us | 2.574 (ss_hot) | model | model, extracted ring | met |
| jitter_trim_stretch | model.jitter_trim_ps | ≤ 10 ps rms | 7.641 (sf) | model | model estimate, extracted ring | stretch, met |
| trim_noise_gain | model.pn_gain_db | ≥ 5 dB | -0.17 (fs) | model | model estimate, extracted ring | stretch, missed |
| range_low | osc.fmin_mhz | ≤ 500 MHz | 458.1 (ff_cold temp=125) | osc | extracted ring | met |
| range_high | osc.fmax_mhz | ≥ 1000 MHz | 1149 (ss_hot temp=125) | osc | extracted ring | met |
| band_overlap | osc.overlap_pct | ≥ 10 % | 65.93 (fs temp=125) | osc | extracted ring | met |
| supply_shift | supply.shift_pct | ≤ 0.5 % | 0.0304 (fs) | supply | schematic blocks, extracted ring | met |
| reference_spur | spur.spur_dbc | ≤ -32 dBc | -69.16 (tt sample 5) | spur | schematic blocks, extracted ring | met |

The preset levels no longer scale with vdd. Level 2 lies about 0.42 V below
vdd (1.306 V at ss_hot), and level 0 comes from a replica of the regulator's
input pair (0.878 to 0.958 V over the corners). With the redrawn ring, band 0
reaches 1149 MHz at ss_hot and 125 °C, every ratio has an accepted band at
every corner, and the loop locks inside the control window. The thinnest
margins are the regulator's phase margin (63.07° at ff_cold against 60°) and
the level-0 preset's height above the window's bottom (45.2 mV at ss_hot
against 30 mV).

The closed loop is judged by the two runs that the specification allows where
a whole transistor lock passes 30 minutes a corner. The settling run keeps
the schematic PFD, pump, bias, filter and regulator, and only the oscillator
and the divide-by-16 are behavioural (a phase integrator fitted to the
corner's open-loop probes). It starts 50 mV above lock with fb 1 ns late and
gives loop.lock_error_ps, so the pump's static offset shows in it (fb settles
58.4 ps late at tt, 78.9 ps at ss_hot and 53.7 ps at ff_cold). The transistor run is the whole umaring on
transistors, started within 200 ppm of lock with ref placed that offset ahead
of fb. It gives loop.count_errors, loop.correction_sign, loop.power_mw and the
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
| flow_gate_bench | flow.gate_failures | ≤ 0 | 0 | flow | routed controller, kit cell models | met |
| flow_gate_cases | flow.gate_cases | ≥ 24 | 24 | flow | routed controller, kit cell models | met |
| loop_count | loop.count_errors | ≤ 0 | 0 (tt, ss_hot, ff_cold) | loop | transistor run, extracted ring | met |
| loop_correction | loop.correction_sign | ≥ 1 | 1 (tt, ss_hot, ff_cold) | loop | transistor run, extracted ring | met |
| ratio_coverage | model.unaccepted_ratios | ≤ 0 | 0 (every corner) | model | model, extracted ring | met |
| isf_sideband | isf.sideband_error_db | ≤ 1 dB | 0.243 (tt) | isf | extracted ring | met |
| isf_dc_shift | isf.dc_shift_error_pct | ≤ 10 % | 3.78 (tt) | isf | extracted ring | met |
| isf_gate_offset | isf.gate_offset_error_pct | ≤ 10 % | 5.50 (tt) | isf | extracted ring | met |
| comparator_decisions | comparator.wrong_decisions | ≤ 0 | 0 (tt, ss_hot, ff_cold) | comparator | schematic | met |
| divider_count | divider.count_errors | ≤ 0 | 0 (tt, ss_hot, ff_cold) | divider | schematic blocks, extracted ring | met |
| regulator_bandwidth | regulator.bw_mhz | ≥ 50 MHz | 63.39 (ss_hot) | regulator | schematic blocks, extracted ring | met |
| regulator_margin | regulator.pm_deg | ≥ 60 deg | 63.07 (ff_cold) | regulator | schematic blocks, extracted ring | met |
| regulator_rejection | regulator.psrr_db | ≥ 40 dB | 47.78 (ff_cold) | regulator | schematic blocks, extracted ring | met |
| pump_reference | pumpref.icpr_error_pct | ≤ 5 % | 2.24 (ff_cold) | pumpref | schematic | met |
| pump_matching | pumpref.mismatch_pct | ≤ 5 % | 2.58 (ss_hot) | pumpref | schematic | met |
| pfd_pulse | pumpref.pulse_ps | ≥ 250 ps | 413.7 (ff_cold) | pumpref | schematic | met |
| preset_drop | pumpref.preset_drop_v | ≤ 0.45 V | 0.4219 (fs) | pumpref | schematic | met |
| preset_level0_margin | pumpref.level0_margin_mv | ≥ 30 mV | 45.18 (ss_hot) | pumpref | schematic | met |
| preset_level2_margin | pumpref.level2_margin_mv | ≥ 30 mV | 62.36 (sf) | pumpref | schematic | met |

The four faults of signoff/umaring.toml were caught in the same run, each a
deliberate test-bug patch in tests/faults/ applied to a copy and aimed at the
shortest bench that catches it. With the bias cell's pump reference device
drawn at twice its width (pump_reference_copy), pumpref.icpr_error_pct read
59.9 to 93.9 % at tt, ss_hot and ff_cold against 5 %. With one pump reference
mirror unit drawn at half width (pump_reference_unit), pumpref.mismatch_pct
read 6.41 to 7.37 % against 5 %. With the ISF's c0 taken at half its size
(isf_c0_half), isf.dc_shift_error_pct read 107.6 % against 10 %. With the
lock window of the controller's lock detector widened from ±1 to ±2 counts
(logic_lock_window), the logic bench gave one failure. The fault of
signoff/ring.toml (finger_bridge) was caught by LVS in the same run. Both
configurations ended SIGNOFF PASS.

### 2.3 Trim and c0

The recorded trim sweep (`make trim-sweep`) places c0's null by DC injection
into p1 (±4 µA, Δω = c0·I/(2·qmax), with qmax from an assumed 100 fF node, so
c0 places the null rather than giving its size), beside the null of the
detector's waveform quantity. It ran on the extracted redrawn ring of this
revision at tt, sf and fs. The searched code beside it comes from the duty
bench without mismatch at the same corner (`signoff sim signoff/umaring.toml
duty --corner C --samples 0`), on the same ring.

| Corner | Band, vctrl | c0 at codes 0 / 8 / 15 | c0 null | Detector quantity null | Searched code |
|---|---|---|---|---|---|
| tt | 1, 1.131 V | +0.118 / −0.025 / −0.064 | 5.59 | 6.50 | 5 |
| sf | 2, 1.199 V | +0.152 / +0.001 / −0.038 | 8.20 | 9.28 | 7 |
| fs | 1, 1.181 V | +0.060 / −0.047 / −0.077 | 3.08 | 4.69 | 5 |

The sweep ran before the detector's swap drivers were made equal and before
the regulator's pass device went to L = 0.5 µm. Neither changes the ring or
the copy stage's load on p1, so c0's null was not measured again. The
searched codes come from the duty bench of this revision. The searched code
lies 0.59 codes from c0's null at tt, but 1.20 codes at sf and 1.92 codes at
fs, which stands in signoff/pending (trim_tracking) with its three recorded
attempts (design notes 14.3, 16.4 and 16.6). The sweep was not run at ss_hot
and ff_cold on this ring.

The sign-off runs the duty bench's rows with their 10 mismatch samples at tt
only, as it does every row with samples. The bench was also run once without
mismatch at every corner with `signoff sim signoff/umaring.toml duty
--corner C --samples 0` on this revision. No search ended in trim_fail, and
duty.error_pct was 0.834 % at tt, 1.023 % at sf, 0.116 % at fs, 0.021 % at
ss_hot and 1.113 % at ff_cold, against 1.5 %.

The ISF's known answers run inside the sign-off, in the isf bench at tt on the
extracted ring (band 0, code 8, 1002.2 MHz), as three project rows. A 1 µA
sine into p1 at about 20 and 50 MHz from f0 gives sidebands within 0.24 dB of
c1·I/(4·qmax·Δω) (row isf_sideband, limit 1 dB). ±10 µA of DC into p1 at
code 15, where the ISF gives c0 = −0.235, moves the frequency by 1046 kHz
against 1008 kHz from c0·I/(2·qmax) (isf_dc_shift, 3.8 % against 10 %).
±5 mV in series with the gate of the NMOS that drives p1 moves it by
6.99 MHz against 7.39 MHz from that device's Γ·gm over the cycle, the known
answer of the effective form (isf_gate_offset, 5.5 % against 10 %). These
figures come from the CI run of this revision, where the fault isf_c0_half,
which takes c0 at half its size, made isf_dc_shift read 107.6 %. In the ISF
runs p1 carries the same dummy loads as p2 and p3, picked by the schematic's
instances (391.4, 395.1 and 393.6 fF).

The model bench gives the free-running ring's phase noise at 100 kHz in both
forms, at the code of c0's null (trim) and at the reset code (fallback), each
at its own 1 GHz operating point with f0 printed beside it, in the same CI
run, on the extracted ring. These are estimates from simulated sensitivities
and device noise.

| Corner | Trim code | f0 trim / fallback (MHz) | c0 of p1, trim / fallback | L(100 kHz) from c0 and Γrms, trim / fallback (dBc/Hz) | L(100 kHz) effective, trim / fallback (dBc/Hz) | pn_gain_db | Jitter trim / fallback (ps) |
|---|---|---|---|---|---|---|---|
| tt | 5 | 999.6 / 1000.0 | −0.015 / −0.133 | −82.2 / −81.0 | −73.4 / −73.2 | 0.22 | 7.40 / 7.41 |
| ss_hot | 4 | 1000.7 / 997.8 | −0.016 / −0.167 | −81.8 / −80.3 | −73.1 / −73.0 | 0.10 | 7.46 / 7.48 |
| ff_cold | 3 | 1002.3 / 999.3 | −0.010 / −0.185 | −84.7 / −81.7 | −73.8 / −73.5 | 0.23 | 6.12 / 6.13 |
| sf | 9 | 996.8 / 1000.2 | −0.005 / +0.039 | −82.0 / −82.0 | −73.2 / −73.3 | −0.08 | 7.64 / 7.64 |
| fs | 1 | 1001.1 / 1000.2 | +0.021 / −0.261 | −82.8 / −79.3 | −73.0 / −73.2 | −0.17 | 6.92 / 6.96 |

Node symmetry cannot null a device's own flicker upconversion. The trim
moves the estimate from c0 and Γrms by up to 3.4 dB, but the estimate from
each device's effective ISF, Γ(x)·α(x), lies 7 to 11 dB above it and moves by
0.23 dB at most. Each base NMOS conducts only while its node falls, keeps an
effective DC term of −0.67 to −0.87 at both codes and every corner, and
carries 29 to 31 % of the ring's phase noise at 100 kHz (about 87 to 93 % for
the three). The stretch row trim_noise_gain is missed after three recorded
attempts (design notes, 17.6), and the loop jitter is the same with the trim
on and in fallback to within 0.04 ps.

The jitter of each source at the worst corner (sf, trim on) is listed
below. Sources add as powers, and the ring enters in the worse of its two
forms.

| Source | Jitter (ps rms) |
|---|---|
| ring | 2.01 |
| regulator | 6.16 |
| resistor | 4.24 |
| pump | 3.15 |
| bias | 1.21 |
| divider | 0.21 |
| reference | 0.21 |
| total | 8.45 |

### 2.4 Runs outside the sign-off

`make crossings` runs each block's shortest bench and the model bench at
ss −40 °C and 1.71 V, ff 125 °C and 1.71 V, and ss and ff with the passives at
the opposite extreme. Its commands (`signoff sim` on build/crossings with
`--samples 0`) were run on this revision, four at a time. Every row was met at
all four crossings but one: the level-2 preset lies 22.04 mV below the
window's top at ff, 125 °C and 1.71 V with low passives, against 30 mV
(pumpref bench). The stretch rows jitter_trim_stretch (10.20 ps at ss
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
--release`, on the same ring and bench as the CI run) ended SIGNOFF PASS. The
release run of signoff/umaring.toml was not made, because it reruns the whole
sign-off, and signoff/pending still holds the project's own open items
(trim_tracking, controller_area, controller_power and the
review findings not yet built), so umaring is not released.

### 2.5 Plots

The plots in doc/plots are listed below.

| Plot | Run | Source |
|---|---|---|
| lock_tt.png | loop bench at tt in the CI run: vctrl and t_fb − t_ref of the settling run | model, fitted to the extracted ring |
| tuning_tt.png, tuning_ss_hot.png, tuning_ff_cold.png | loop bench at tt, ss_hot and ff_cold in the CI run: every band at the measured preset levels | extracted ring |
| phase_noise.png | model bench at the worst jitter corner (sf) in the CI run: phase noise by source, trim on and fallback | model estimate, extracted ring |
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
| 3 | CHECK | Counts at levels 0 and 2 over 1024 cycles after 96 of settling, acceptance, walk to a neighbour, icp |
| 4 | ACQUIRE | Preset released, pump on, lock within 2048 cycles or the band search again |
| 5 | TRIM | Crossing code in each swap state after 32 cycles a code, rounded mean, trim_fail keeps code 8 |
| 6 | LOCKED | Lock detector running, a ratio write starts the DVFS step |
| 7 | CAL_FAIL | No band accepted, the nearest band kept with the loop closed |

A calibration runs BIAS, BAND, CHECK, ACQUIRE, TRIM, CHECK, ACQUIRE and
LOCKED, and in fallback mode BIAS, BAND, CHECK, ACQUIRE and LOCKED. The lock
detector counts fb over 256 ref cycles, declares lock after four windows
within ±1 count and loses it at any window beyond ±2. A ratio write while
LOCKED clears lock, restarts the windows and applies the new modulus and the
scaled icp with the band held when the band-hold rule allows, and the band
search runs only after 2048 cycles without lock or at a loss-of-lock window.
A write in any other state is kept and applied on entry to BAND or LOCKED, and
one in CAL_FAIL restarts BAND. In the logic bench a calibration at N = 16
takes 9,620 ref cycles (154 µs), and 6,045 in fallback.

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
tb/reset_test.sv. The bench has 24 cases: calibration at N = 8 and 16, a band
that just reaches, calibrations that cannot succeed at both ends, a trim with
no crossing and with a crossing in one swap state, detector offsets of each
sign, gain counts in both orders, ratio steps 12 to 14 and 14 to 12, the walk
8, 10, 12, 14, a held band that cannot reach, ratio writes during CHECK,
ACQUIRE and CAL_FAIL, loss of lock, fallback, manual mode, refused writes,
reset in mid-calibration and the lock window. The synthesis gives 2,909
cells and 25,371 µm² (422 flip-flops), about three times the controller's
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
revision (`python3 benches/flow.py --out DIR`, 15.5 minutes on one core) are
listed below.

| Figure | Value |
|---|---|
| flow.setup_slack_ns, slow view | 0.285 |
| flow.hold_slack_ns, fast view | 0.099 |
| flow.violations, routing DRC and antenna | 0 |
| flow.gate_failures, logic bench on the routed netlist | 0 of 24 cases |
| Standard-cell area with well taps | 33,871 µm² (4,422 cells) |
| Core area, utilisation | 72,835 µm², 46.5 % |
| Power at tt, inputs at 0.1 transitions a ref cycle, fb at 166.7 MHz | 4.04 mW |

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
| tt | 100.8 | 16.76 | 2.43 | 16.76 | 2.55 | band 4 held, icp 9 to 11 and back |
| ss_hot | 100.8 | 16.76 | 2.93 | 16.76 | 3.08 | band 1 held, icp 11 to 13 and back |
| ff_cold | 82.9 | 16.76 | 2.00 | 16.76 | 2.06 | band 7 held, icp 8 to 9 and back |
| sf | 100.8 | 16.76 | 2.43 | 16.76 | 2.51 | band 4 held, icp 8 to 9 and back |
| fs | 100.8 | 16.76 | 2.46 | 16.76 | 2.57 | band 4 held, icp 11 to 13 and back |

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
0. The ring is 13,123 µm² (209.9 × 62.5 µm). The plot
doc/plots/ring_layout.png is drawn from the built GDS by layout/plot_layout.py.

layout/extract.tcl extracts the flat ring with capacitance only, and
layout/merge_units.py merges the parallel units, adding their widths, fingers,
areas and perimeters. The merged netlist is the one that signoff simulates in
both configurations (key extracted).

signoff/ring.toml judges the drawn ring alone. In the CI run DRC is clean in
the kit's KLayout deck and in Magic's full rules, LVS matches 98 devices and
12 ports, and row ring_top_band (band 0, code 8, vreg at vdd − 0.45 V) is met
at all ten corner and temperature points, at worst 1075.7 MHz at ss_hot and
125 °C against 1021 MHz (5.4 % to spare). The extracted ring runs at 0.87 to
0.92 of its schematic. The fault finger_bridge, a patch to ring.tcl that puts
every trim switch on a net of its own, so that every finger's source is open,
is caught by LVS. signoff/ring.toml ends SIGNOFF PASS.

Wire resistance was extracted once, outside the sign-off, with Magic's
extresist in a scratch copy. The ring alone then runs at 790.5 MHz at ss_hot
and 125 °C against 1075.7 MHz with capacitance only. Widening the supply rails
raised it from 740.6 MHz, and the rest of the loss lies in the nodes' local
interconnect stripes and gate poly.

## 5. Sign-off cost

The CI run of this revision took 42.1 minutes on this machine (8 cores), with
an empty HOME, from the clone to the last line: about 1.3 minutes for the
build, the tests and signoff/ring.toml, 32.8 minutes for the spec stage of
signoff/umaring.toml and 8.0 for its fault stage. Nothing else ran beside it.
This is over the 40 minutes that the architecture aims at, and it stands in
signoff/pending (signoff_budget). The benches summed the core-minutes in the
following table, taken as the wall time of each run folder. The
architecture's budget is 400 core-minutes on a machine about twice as slow,
which is about 200 here.

| Bench | Runs | Core-minutes | Longest run (min) | Time-out (min) |
|---|---|---|---|---|
| comparator | 3 | 13.1 | 4.5 | 30 |
| divider | 3 | 8.0 | 2.7 | 20 |
| duty | 10 | 23.4 | 2.6 | 25 |
| flow | 1 | 15.9 | 15.9 | 100 |
| isf | 1 | 5.2 | 5.2 | 40 |
| logic | 1 | 0.2 | 0.2 | 3 |
| loop | 3 | 39.0 | 15.6 | 95 |
| model | 5 | 56.9 | 12.1 | 80 |
| osc | 10 | 26.8 | 3.0 | 25 |
| pumpref | 5 | 17.9 | 4.3 | 30 |
| regulator | 3 | 4.1 | 1.5 | 10 |
| spur | 10 | 9.7 | 1.0 | 8 |
| supply | 5 | 25.7 | 7.4 | 50 |
| fault isf_c0_half (isf) | 1 | 5.9 | 5.9 | 40 |
| fault pump_reference_copy (pumpref) | 3 | 12.2 | 4.2 | 30 |
| fault pump_reference_unit (pumpref) | 3 | 11.2 | 3.9 | 30 |
| fault logic_lock_window (logic) | 1 | 0.2 | 0.2 | 3 |
| ring (signoff/ring.toml), with DRC, LVS, extraction and its fault | 10 | about 1.5 | 0.2 | 10 |
| Total | | about 277 | | |

The loop bench grew from 18.3 to 39.0 core-minutes with the settling run on
the schematic pump, and the model bench from 46.2 to 56.9 with the detector's
load in the tuning curves. The isf bench and its fault add 11.1. Benches that
did not change ran 20 to 70 % longer than in the CI run of the previous
revision (pumpref 17.9 against 10.4, divider 8.0 against 4.8), so part of the
rise is this machine's speed on the day. The whole run comes to about 550
core-minutes on the slower machine, over the budget of 400. After this run the time-outs of the comparator, divider, pumpref, isf,
supply, model and flow benches were raised to those in the table, so that
each is at least six times its longest run here.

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
| `make sim` | Runs the loop bench at typical and redraws doc/plots/lock_tt.png and doc/plots/tuning_tt.png |
| `make test` | Runs the tests (pytest) and `signoff run` on every configuration in signoff/ |

`make BENCH` runs one bench at one corner (CORNER=tt by default), for example
`make osc CORNER=ss_hot`. The benches are osc, supply, regulator, spur,
pumpref, divider, duty, comparator, model, loop, logic and flow. `make layout`
builds the ring's GDS and its merged netlist, `make layout-plot` redraws
doc/plots/ring_layout.png, and `make logic` runs the controller's lint,
synthesis, logic bench and reset test. The runs outside the
sign-off are listed below.

| Command | What it does |
|---|---|
| `make fullloop` | The whole transistor lock from the preset at CORNER, about 25 to 70 minutes |
| `make cosim-loop` | The whole transistor loop locked by the RTL controller through d_cosim at CORNER, about 100 minutes or more |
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
