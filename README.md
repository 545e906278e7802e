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

RESULTS_TABLE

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

LOOP_TIME

## 5. Repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block, and the top cell umaring |
| benches/ | ngspice decks and command benches, with their scripts |
| model/ | Loop equations, controller rules, measurement code, behavioural loop |
| signoff/ | umaring.toml, the copied limits file and the pending list |
| tests/ | Tests of the measurement code; cases/ for inputs written here |
| doc/ | Design review table, design notes and plots |
