# umaring

umaring is a per-tile clock PLL for a many-core accelerator, built on SKY130 at
1.8 V ±5 % from −40 to 125 °C. It multiplies a 62.5 MHz reference by N = 8 to
16 (even) to give 500 MHz to 1.0 GHz. The oscillator is a three-stage
single-ended inverter ring on its own regulator, tuned by switched MOS
capacitor bands. Switchable PMOS fingers in each stage equalise rise and fall,
which drives the DC term c0 of the impulse sensitivity function toward zero
and so cuts the upconversion of flicker noise (ISF symmetry trim). In fallback
mode the trim stays at its reset code, and every noise figure is reported both
ways.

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

The figures below come from the schematic (no block is drawn yet) or from
the model, as the source column says. Each names the bench of
signoff/umaring.toml that made it, in the sign-off run at the three corners
(tt, ss_hot at 1.71 V and 125 °C, ff_cold at 1.89 V and −40 °C). The worst
corner is given, and a row marked open stands in signoff/pending.

| Row | Figure | Limit | Worst | Bench | Source |
|---|---|---|---|---|---|
| range_low | osc.fmin_mhz | ≤ 500 MHz | 366 MHz (ff_cold, −40 °C) | osc | schematic |
| range_high | osc.fmax_mhz | ≥ 1000 MHz | 1262 MHz (ss_hot, 125 °C) | osc | schematic |
| band_overlap | osc.overlap_pct | ≥ 10 % | 13.6 % (ff_cold, 125 °C) | osc | schematic |
| supply_shift | supply.shift_pct | ≤ 0.5 % | 0.38 % (ff_cold) | supply | schematic |
| reference_spur | spur.spur_dbc | ≤ −32 dBc | −77.8 dBc (tt, 10 samples) | spur | schematic, behavioural oscillator |
| trim_accuracy | duty.error_pct | ≤ 1.5 % | 0.47 % (tt, 10 samples) | duty | schematic |
| bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 2.13 MHz (ff_cold) | model | model |
| bandwidth_high | model.bw_max_mhz | ≤ 4 MHz | 2.58 MHz (ss_hot) | model | model |
| phase_margin | model.pm_min_deg | ≥ 50° | 64.7° (ss_hot) | model | model |
| relock | model.relock_us | ≤ 10 µs | 2.64 µs (ss_hot) | model | model |
| jitter_trim, jitter_fallback | model.jitter_*_ps | ≤ 12, 16 ps | open, not built | model | model |
| lock_typical | loop.lock_error_ps | ≤ 150 ps | 13.4 ps (tt) | loop | schematic |
| lock_corners | loop.lock_error_ps | ≤ 150 ps | 244.8 ps (ss_hot), open | loop | schematic |
| power | loop.power_mw | ≤ 14 mW | 2.04 mW (tt) | loop | schematic |
| model_agreement | loop.step_error_pct | ≤ 20 % | open, not built | loop | schematic and model |
| logic and flow rows | logic.*, flow.* | | open, not built | | |

The project adds rows of its own for the findings of the design review, listed
below.

| Row | Figure | Limit | Worst | Bench | Source |
|---|---|---|---|---|---|
| regulator_bandwidth | regulator.bw_mhz | ≥ 50 MHz | 64.8 MHz (ss_hot) | regulator | schematic |
| regulator_margin | regulator.pm_deg | ≥ 60° | 71.7° (ss_hot) | regulator | schematic |
| regulator_rejection | regulator.psrr_db | ≥ 40 dB | 46.5 dB (ff_cold) | regulator | schematic |
| pump_reference | pumpref.icpr_error_pct | ≤ 5 % | 0.61 % (tt) | pumpref | schematic |
| pump_matching | pumpref.mismatch_pct | ≤ 5 % | 0.41 % (ss_hot) | pumpref | schematic |
| pfd_pulse | pumpref.pulse_ps | ≥ 250 ps | 418 ps (ff_cold) | pumpref | schematic |
| comparator_decisions | comparator.wrong_decisions | 0 | 0 | comparator | schematic |
| divider_count | divider.count_errors | 0 | 0 | divider | schematic |
| ratio_coverage | loop.unaccepted_ratios | 0 | 0 | loop | schematic |

Note that the trim search ends in trim_fail in 7 of the 10 mismatch samples
of the duty bench at tt. The ring's trim moves the mean of p1 by only about
1 % of vreg over its 16 codes, which is less than the detector's offset of
about 4.6 mV (σ). The duty error still passes because the untrimmed ring sits
within 0.5 % of 50 %. This is listed in signoff/pending.

The plots in doc/plots are listed below.

| Plot | Run | Source |
|---|---|---|
| lock_tt.png | loop bench at tt in the sign-off run: vctrl and t_fb − t_ref | schematic |
| tuning_tt.png | loop bench at tt in the sign-off run: every band at the measured preset levels | schematic |
| behavioural_lock.png | `make behavioural`, N = 16: vctrl and t_fb − t_ref | model |
| behavioural_step.png | `make behavioural`, N = 16 and 8: phase-step response against the loop equations | model |

## 3. Tools

The project needs ngspice, OpenVAF, Python 3 with the packages of
requirements.txt, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off
command of this machine. The last line of `signoff run` gives the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

## 4. Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Runs the closed loop on transistors at typical and writes doc/plots/lock_tt.png and doc/plots/tuning_tt.png |
| `make test` | Runs the tests (pytest) and the whole sign-off, `signoff run signoff/umaring.toml` |

`make BENCH` runs one bench at one corner (CORNER=tt by default), for example
`make osc CORNER=ss_hot`. The benches are osc, supply, regulator, spur, pumpref,
divider, duty, comparator, model and loop. `make behavioural` runs the
behavioural loop at N = 16 and 8 and redraws its plots.

The loop bench measures the blocks at its corner (vpreset at the three levels,
the unit pump current, every band at the three levels), applies the
controller's band and icp rules, and runs the whole umaring on transistors at
N = 16 with vctrl preset 50 mV above its lock value and the first fb edge 1 ns
after ref. The reference steps by 0.5 ns at 3.5 µs. One corner took 30 to 33
minutes in the sign-off run on 8 cores with the other benches running beside
it, against the 25 minutes a corner that the plan budgets. A whole sign-off run
took 52 to 55 minutes.

## 5. Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top cell umaring |
| benches/ | ngspice decks and command benches, with their scripts |
| model/ | Loop equations, controller rules, measurement code, behavioural loop |
| signoff/ | umaring.toml, the copied limits file and the pending list |
| tests/ | Tests of the measurement code; cases/ for inputs written here |
| doc/ | Design review table, design notes and plots |
