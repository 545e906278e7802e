# umaring model

## 1. Design

The model package holds the loop equations, the controller's band and pump-code rules, the measurement of edge times and phase error, and a behavioural loop that runs in ngspice. Its modules are listed below.

| Module | Contents |
|---|---|
| loop.py | Open-loop gain, crossover and phase margin, closed-loop bandwidth, phase-step response |
| rules.py | Counts, band acceptance and choice, icp from the gain count, icp on a ratio step |
| measure.py | ngspice output readers, edge crossings, fb-minus-ref error, lock error, step times |
| vco.va | Verilog-A oscillator with an exponential tuning curve and the regulator pole |
| filter.sp | Loop filter of kit resistors (res_high_po) and capacitors (cap_mim_m3_1) |
| behavioural.sp | XSPICE reference, PFD, divide-by-two and counter, pump as switched current sources |
| run_behavioural.py | Writes and runs the behavioural deck, fits the filter, compares with the equations |
| plot_behavioural.py | Lock and phase-step plots of behavioural runs |

## 2. Loop equations

The open-loop gain is L(s) = (Icp/2π)·Z(s)·(2π·Kvco)/(N·s)·e^(−s·Tref/2)/(1 + s/ωreg), where Z(s) is R in series with C1, with C2 across both, and the regulator pole is 50 MHz. The bandwidth is the highest frequency at which |H/N| = |L/(1+L)| falls through 1/√2, found on a 2000-point log grid from 1 kHz to 1 GHz and refined by 60 bisection steps. The crossover fc is the last fall of |L| through unity on the same grid.

The phase-step response is a cycle-by-cycle simulation of the sampled loop. Each ref edge delivers the charge Icp·e into the filter as an impulse, and the filter, regulator and oscillator phase are carried to the next edge by the matrix exponential of their state equations. The Tref/2 delay of L(s) stands for this sampling in the frequency domain, so it is not added again in the time domain. A continuous model with a Padé approximant of the delay was tried first and ran 16% slow on the 50% time against the behavioural loop, because it spreads each pump pulse over the cycle.

The nominal loop (R = 8 kΩ, C1 = 85 pF, C2 = 2.1 pF, Icp = 8 µA, Kvco = 2.5 GHz/V, N = 16) gives the results in the following table.

| Loop gain | fc (MHz) | Phase margin (°) | Bandwidth (MHz) | 50 % time (ns) | 10 % time (ns) |
|---|---|---|---|---|---|
| 0.68 | 1.074 | 67.1 | 1.565 | 97.5 | 221.4 |
| 1.00 | 1.550 | 66.1 | 2.423 | 69.6 | 155.5 |
| 1.48 | 2.249 | 62.0 | 3.958 | 49.7 | 105.3 |

## 3. Controller rules

Counts are taken as the controller sees them, count = floor(f/N·1024/fref) over 1024 ref cycles. A band is accepted for ratio N when N·fref and, for N up to 14, (N+2)·fref both lie between 1.02 times its level-0 frequency and 0.98 times its level-2 frequency. Among accepted bands the one whose level-1 frequency is nearest N·fref is chosen, and a tie goes to the lower band number. When no band is accepted, cal_fail is set and the band whose level-0 to level-2 range lies closest to N·fref is kept (distance zero inside the range, then nearest level 1, then the lower band number).

The pump code is icp = round(K/Δcount) with K = 7978, halves rounded up and the result clamped to 1..31. K comes from 2π·fc·1024·ΔV/(R·Iu·fref) with fc = 1.55 MHz, ΔV = 0.25 V, R = 8 kΩ and Iu = 0.625 µA. A Δcount of zero or less is not a gain measurement and raises an error. A ratio step with the band held gives round(icp·N_new/N_old), rounded and clamped the same way.

## 4. Measurement

Each ref edge is paired with the nearest fb edge, and the error is t_fb − t_ref, positive when fb is late. The lock error is the largest |t_fb − t_ref| over the last 16 ref edges before a given time. For a phase step, the step is the ref delay, the baseline is the mean error over the 16 edges before the step, and the remaining share at each later edge is (baseline − error)/step. The 50 % and 10 % times are the first falls through those shares, interpolated linearly between ref edges and counted from the first stepped edge. A remaining share that starts at or below 0.5 is rejected as a step of the wrong sign or instant.

## 5. Behavioural loop

The oscillator follows f = f0·exp(κ·(vreg − v0))/1.12^band, with f0 = 1 GHz, v0 = 1.075 V and κ = 2.5/V by default, so Kvco = κ·f. Its phase is the voltage of an internal node integrated through ddt, and its output is 0.9·(1 + tanh(20·sin(2π·phase))) volts. The transient starts with uic from the preset vctrl because that phase node has no DC solution. The run uses 200 time steps a ring cycle, since the slicer (adc_bridge) places each ring edge on a time step.

The driver chooses the band and icp by the rules of section 3 and fits R, C1 and C2 to the AC impedance of the kit filter at the same corner. At tt, 27 °C the four resistor units give 8.48 kΩ, C1 is 85.1 pF and C2 is 2.10 pF. With $SIGNOFF_HEADER set (or --header) the models of that file replace the kit's tt section.

The runs at tt from vctrl = 1.025 V, with the controller's icp of 12 (7.5 µA) and a 0.5 ns ref step after 8 µs, gave the results in the following table.

| N | Band | Lock error (ps) | 50 % time (ns) | 10 % time (ns) | Equations, 50 % / 10 % (ns) | Implied bandwidth (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 16 | 0 | 2.5 | 70.5 | 158.0 | 70.9 / 157.4 | 2.41 | 20 |
| 8 | 6 | 5.0 | 70.6 | 155.8 | 70.9 / 157.4 | 2.44 | 11 |

The implied bandwidth is that of the equation loop whose gain is scaled to match both step times. The lock error is limited by the time step of the slicer.

## 6. Commands

The oscillator is compiled and the runs and plots are made with the following commands.

```
openvaf model/vco.va -o build/model/vco.osdi
python3 model/run_behavioural.py build/work/model/n16 --n 16 --vstart 1.025
python3 model/run_behavioural.py build/work/model/n8 --n 8 --vstart 1.025
python3 model/plot_behavioural.py build/work/model/n16 build/work/model/n8 \
    --lock doc/plots/behavioural_lock.png --step doc/plots/behavioural_step.png
```

## 5. Model at the corner

The command bench benches/model.py runs the model at each sign-off corner. It measures the blocks through the corner's netlist (vpreset at the three levels, the unit pump current, every band at the three levels, the filter's R, C1 and C2 from an AC sweep of the kit devices, and the regulator's response), applies the controller's band and icp rules for N = 8 to 16, and gives the bandwidth and phase margin for each N in the accepted band and in the band held from N − 2. Kvco is taken at the lock point from a quadratic in log frequency through the three levels. The regulator pole is the single pole with the same phase lag in vreg/vctrl at 2 MHz, the lowest over the three levels, with vreg loaded by the regulator bench's MOS stand-in because a running ring cannot be linearised.

The relock figure comes from the behavioural loop (model/relock.py and model/relock.sp). The oscillator is an exponential fitted through the N = 12 and N = 14 lock points of the band accepted at 12, the counter's modulus changes from 6 to 7 at its wrap, and icp is scaled by 14/12 at the write. The output frequency is averaged over a sliding window of one reference cycle, worked out from the simulated vctrl through the regulator pole and the tuning curve, and it must agree with the fb periods within 0.02 % over the last 1 µs. The relock time runs from the write until that frequency stays within 0.1 % of 14·fref.
