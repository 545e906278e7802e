# umaring model

## 1. Design

The model package holds the loop equations, the controller's band and pump-code rules, the measurement of edge times and phase error, and a behavioural loop that runs in ngspice. Its modules are listed below.

| Module | Contents |
|---|---|
| loop.py | Open-loop gain, crossover and phase margin, closed-loop bandwidth, phase-step response |
| rules.py | Counts, band acceptance and choice, icp from the gain count, icp on a ratio step |
| measure.py | ngspice output readers, edge crossings, fb-minus-ref error, lock error, step times |
| vco.va | Verilog-A oscillators with the regulator pole: one band on an exponential curve (vco), or every band on its own curve selected by a 3-bit code (vco_banded) |
| filter.sp | Loop filter of kit resistors (res_high_po) and capacitors (cap_mim_m3_1) |
| behavioural.sp | XSPICE reference, PFD, divide-by-two and counter, pump as switched current sources |
| run_behavioural.py | Writes and runs the behavioural deck, fits the filter, compares with the equations |
| plot_behavioural.py | Lock and phase-step plots of behavioural runs |
| corner.py | Block measurements at a corner turned into loop cases, unaccepted ratios, regulator pole, c0 null search |
| relock.py, relock.sp | Behavioural relock after a ratio step with the band held |
| cosim.py | Builds the RTL controller for ngspice's d_cosim, writes its bridges, reads its event records |
| dvfs.py, dvfs.sp | Behavioural loop under the RTL controller: calibration, then ratio steps 12 to 14 and back |
| settling.py | Settling run of the loop bench, the behavioural loop fitted at the corner |
| isf.py | Ring deck, charge-kick ISF, Fourier coefficients, DC-injection c0, injected sidebands |
| device_noise.py | .noise of every ring device at frozen bias points, γ, flicker fit, α(x) |
| ring_noise.py | Free-running phase noise of the ring in both forms, by source and device |
| loop_noise.py | Noise sources through the loop to the output, integrated jitter |
| c0_sweep.py | c0 against trim code, and the isf bench's known answers on any run folder |
| plot_noise.py | Phase noise by source at the worst corner |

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

## 6. Model at the corner

The command bench benches/model.py runs the model at each sign-off corner. It measures the blocks through the corner's netlist (vpreset at the three levels, the unit pump current, every band at the three levels, the filter's R, C1 and C2 from an AC sweep of the kit devices, and the regulator's response), applies the controller's band and icp rules for N = 8 to 16, and gives the bandwidth and phase margin for each N in the accepted band and in the band held from N − 2. Kvco is taken at the lock point from a quadratic in log frequency through the three levels. The regulator pole is the single pole with the same phase lag in vreg/vctrl at 2 MHz, taken by a lock-in on a transient of the regulator loaded by the running ring (section 7.2), because a running ring cannot be linearised.

The relock figure comes from the behavioural loop (model/relock.py and model/relock.sp). The oscillator is an exponential fitted through the N = 12 and N = 14 lock points of the band accepted at 12, the counter's modulus changes from 6 to 7 at its wrap, and icp is scaled by 14/12 at the write. The output frequency is averaged over a sliding window of one reference cycle, worked out from the simulated vctrl through the regulator pole and the tuning curve, and it must agree with the fb periods within 0.02 % over the last 1 µs. The relock time runs from the write until that frequency stays within 0.1 % of 14·fref.

The DVFS figures come from the behavioural loop with the RTL controller in it (model/dvfs.py and model/dvfs.sp, through model/cosim.py). The controller runs in fallback mode, because the behavioural loop has no duty detector, from reset at N = 12 through its calibration to LOCKED. Its register host then writes N = 14, waits until LOCKED has held for 16 cycles, and writes N = 12. The oscillator (vco_banded) carries every band's curve as a quadratic in log frequency through the three measured levels, so the controller's counts see the measured table. The pump is icp times the measured unit current, vctrl is held at the measured vpreset of the level in force while preset is high (and at 0 V with the bias off), and the counter's modulus is ndiv. d_osc places the ring edges from the model's frequency output, which lets the step be 320 ps (50 a reference cycle). The run that slices the model's waveform at 50 steps a cycle of the fastest band gave the same codes and lock times at tt and settling times within 1.4 %, in 426 s against 31 s. The lock times run from the ratio write to the rise of locked, and the settling times are measured as the relock time above, up to the next write.

### 6.1 Settling run and transistor run

The loop bench (benches/loop.py) makes the two runs that stand in for a whole transistor lock. The settling run (settling.py) is the behavioural loop at the corner: the icp code times the measured unit current, the measured regulator pole, and an oscillator whose lock point and Kvco come from up to four open-loop probes of the whole umaring with the pump off, since the whole umaring runs 1.4 to 3.5 % slower than the tuning bench at the same vctrl. It starts 50 mV above lock with fb 1 ns late, holds 480 reference cycles and then steps the reference by 0.5 ns. The transistor run starts the whole umaring within 200 ppm of lock, places ref on the first fb edge, checks 16 clk_out edges in every fb period and the sign of the correction, and gives the transistor side of the step times after the same step.

## 7. Loop noise

The jitter figures of the model bench come from model/loop_noise.py. Each source is taken to the output phase at N = 16 and 1 GHz through its own transfer of the loop of section 2, and the sources add as powers. L(f) is the single-sideband phase noise, half the one-sided phase spectrum, so the rms jitter from 10 kHz to 31.25 MHz is σt = √(2∫10^(L/10) df)/(2π·f0). L(f) is taken as straight in dB against log f between the grid points, and each interval is integrated as a power law.

The sources and their transfers are listed in the following table.

| Source | Noise taken | Transfer to the output |
|---|---|---|
| ring | free-running L(f) of model/ring_noise.py, both forms | 1/(1 + L) |
| regulator | vreg noise of the regulator's own devices, .noise of bias and regulator at the lock vctrl | 2π·Kvco/s/(1 + L) |
| resistor | 4kTR of the fitted filter R | C2 divider to vctrl, regulator pole, then as vreg |
| pump | current into vctrl with up and dn both on, .noise, times the conducting share of each cycle | Z(s) to vctrl, then as the resistor |
| bias | the bias cell's share in both .noise runs above | as the regulator and the pump |
| divider | assumed input-referred floor of PFD and divider | N·L/(1 + L) |
| reference | crystal oscillator floor | N·L/(1 + L) |

The regulator noise run loads vreg with the regulator bench's stand-in. Below the regulator's bandwidth its output noise does not depend on the load. The bias reaches the regulator through vbn and the pump through iref, and the two shares are added as powers although they come from the same devices. The filter resistor carries no DC current in lock, so only its thermal noise is counted.

Three values are assumed rather than simulated, as given in the following table.

| Value | Assumed | Reason |
|---|---|---|
| Reference floor | −150 dBc/Hz | crystal oscillator of the architecture's jitter budget |
| PFD and divider floor | −150 dBc/Hz at the input | taken equal to the reference, since neither block is in the model bench |
| Pump conducting time | 1 ns of each 16 ns | more than twice the least PFD pulse of the pump reference bench (418 ps) |

Every noise and jitter figure is an estimate from simulated sensitivities and device noise, and the bench says so in its output. ngspice has no periodic noise analysis, and its devices are silent in a transient.

### 7.1 Operating point and trim code

The operating point for 1 GHz is the band that the controller's rules choose at N = 16 and the vctrl of section 5 on that band's curve. A transient of bias, regulator, ring, level_restore and divide_by_two at that vctrl, trim at the reset code 8, gives the mean vreg and the clk_out frequency. The ring's ISF, device noise and free-running phase noise are taken at that band and vreg.

The model's trim code is the null of c0, where the searched code on the chip comes from the duty detector. The model bench has no detector run, so it takes c0 of node p1 from the DC-injection check (isf.dc_shift_c0) and bisects on its sign over codes 0 to 15. Without a sign change, the end code of least |c0| is kept and trim_null_found is 0. The duty bench gives the detector's own searched code.

### 7.2 Regulator pole

The model takes the regulator pole from a transient of the ring-loaded regulator at the operating point. vctrl carries a 5 mV sine at 2 MHz. vreg is first averaged over each ring period to remove the ring's ripple, and a lock-in over one whole period after 100 ns gives vreg/vctrl. The pole is the single pole with the same phase lag at 2 MHz. The stand-in pole of section 5 is still printed as reg_standin_pole_mhz for comparison.

### 7.3 Figures

The noise figures printed by the model bench are listed in the following table. Trim denotes the trim code of section 7.1, and fallback the reset code 8.

| Figure | Meaning |
|---|---|
| op_band, op_cal_fail, op_vctrl_v, op_vreg_v, op_freq_mhz | Operating point for 1 GHz at N = 16 |
| reg_gain_db, reg_lag_deg, reg_pole_mhz | Ring-loaded vreg/vctrl at 2 MHz and its one-pole equivalent, used by the loop |
| trim_code, trim_null_found | Code at the null of c0, and 1 when c0 changes sign over the codes |
| c0_dc_codeK | c0 of p1 by DC injection at each code that the search visited |
| c0_MODE_NODE, c1_MODE_NODE, gamma_rms_MODE_NODE | ISF coefficients of each ring node at each code |
| pn_MODE_c0rms_dbc, pn_MODE_effective_dbc | Free-running ring L(f) at 100 kHz, each form |
| jitter_MODE_c0rms_ps, jitter_MODE_effective_ps | Loop jitter with the ring in each form |
| jitter_trim_ps, jitter_fallback_ps | The worse of the two forms |
| jitter_SOURCE_ps | Each source alone, trim on, ring in its worse form |
| pn_gain_db | Free-running L(f) at 100 kHz, fallback less trim, each code in its worse form |
| unaccepted_ratios | Ratios N = 8 to 16 with no accepted band. Their cases are left out of bw and pm |
| vpreset_l0 to vpreset_l2 | Preset levels, against the control window of 0.90 to 1.25 V |

The bench writes the spectra to phase_noise.npz in its run folder. `python3 model/plot_noise.py RUN...` takes the run of largest jitter among those given and draws doc/plots/phase_noise.png.

## 8. Noise and ISF

The free-running phase noise of the ring comes from its impulse sensitivity function (ISF), measured by charge kicks in ngspice, and from the drain current noise of each ring device, measured by .noise at frozen points of the cycle. The method follows Hajimiri and Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC, 1998), and the thesis "Phase Noise Models for Single-Ended Ring Oscillators" (sections 2.2 to 2.7). ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure of this section is an estimate from simulated sensitivities and device noise. All figures come from the schematic through the model, none from a layout.

The modules are listed in the following table.

| Module | Contents |
|---|---|
| isf.py | Ring deck, charge kicks, edge times, c0, c1 and Γrms, node capacitance, DC-shift and sideband checks |
| device_noise.py | .noise of every ring MOSFET at frozen bias points, γ, flicker fit, α(x) |
| ring_noise.py | L(f) by source and form, summed over devices as powers |
| c0_sweep.py | c0 against trim code and the known-answer runs, from the command line |

### 8.1 ISF extraction

The ring (subcircuit ring) runs alone from a stiff vreg source at the given band and trim code. Node p1 carries a copy of the dummy loads that the ring places on p2, its stand-ins for the level_restore and duty_detector inputs. The copy is taken from the corner's netlist at run time (the elements reached from p2 through nodes of their own), so all three nodes are loaded alike after a change of the detector. The regulator's noise is a separate source of the loop model.

A short pre-run gives f0 and the node voltages at 16 points of one cycle. The capacitance of each node is the mean over those points of Im(Y)/ω at f0, with the node driven by an AC source and the other two held, so qmax = Cnode·vreg. Each node then gets one transient with 50 triangular charge kicks of 0.1 % of qmax (base T/500), two periods apart, one kick at each of 50 phases. A reference transient carries the same source at zero amplitude, so both runs share their breakpoints. The crossings of vreg/2 on all three nodes, rising and falling, are found by a cubic through four points, because linear interpolation errs by more than the femtoseconds that a kick moves an edge. A kick's edge advance is the mean of (reference − kicked) edge time over the last period before the next kick, less the same mean before the kick.

The normalisation is Γ(x) = 2π·f0·Δt/(Δq/qmax), with x = 0 at the rising crossing of vreg/2 on p1. Γ is positive when a positive charge into the node advances the phase (edges come earlier). The series is Γ(x) = c0/2 + Σ cn·cos(nx + θn), so c0 is twice the mean of Γ and a DC current I into the node shifts the frequency by Δω = c0·I/(2·qmax). c1 is the magnitude of the first harmonic and Γrms includes the DC term.

The runs use method=trap, TMAX = T/200, RELTOL = 5·10⁻⁴, VNTOL = 1 nV and ABSTOL = 1 fA. These settings come from the convergence runs of the following table (tt, band 0, vreg = 0.96 V, code 8, f0 = 976.8 MHz, ring as committed). Each pair halves RELTOL and TMAX. The wall times were taken with two of these runs at once on the shared machine.

| RELTOL | TMAX | Kick spacing | c0 p1 / p2 / p3 | c1 p1 | Γrms p1 | Wall time (s) |
|---|---|---|---|---|---|---|
| 1·10⁻³ | T/200 | 2 periods | 0.395 / 0.403 / 0.397 | 1.391 | 1.028 | 52 |
| 5·10⁻⁴ | T/400 | 2 periods | 0.392 / 0.397 / 0.393 | 1.397 | 1.032 | 103 |
| 5·10⁻⁴ | T/200 | 2 periods | 0.401 / 0.412 / 0.396 | 1.398 | 1.035 | 67 |
| 2.5·10⁻⁴ | T/400 | 2 periods | 0.395 / 0.398 / 0.397 | 1.399 | 1.033 | 138 |
| 2·10⁻⁴ | T/200 | 2 periods | 0.398 / 0.405 / 0.403 | 1.400 | 1.033 | 106 |
| 1·10⁻⁴ | T/400 | 2 periods | 0.397 / 0.400 / 0.398 | 1.401 | 1.034 | 155 |
| 2·10⁻⁴ | T/200 | 3 periods | 0.389 / 0.400 / 0.386 | 1.408 | 1.038 | 143 |

Halving RELTOL and TMAX moves c0 by at most 3.4 % from the chosen setting, and a spacing of three periods moves it by at most 2.5 %. The scatter of c0 over all runs is about ±0.01 absolute, which near a null of c0 is the resolution of the method rather than a relative error.

### 8.2 Device noise

p1, p2 and p3 are held by sources at their transient voltages at each of the 16 bias points, and the current in each holding source is read through a 1 V/A current-controlled voltage source, since .noise needs a voltage output. The noise runs use the default sparse solver, because KLU breaks .noise. Each MOSFET's thermal (id) and flicker (1overf) contributions are read from ngspice's per-device noise vectors, and a device is assigned to the node where its noise is largest. The white level is taken at the sweep point nearest f0, and the flicker spectrum is fitted as K/f^af from 1 kHz to 1 MHz. γ is S_white/(4kT·gm) with gm from the operating point, and the noise-modulating function is α(x) = √(S(x)/S_max), for the white and the flicker part separately.

The main devices at tt, band 0, vreg = 0.9683 V, code 8 (committed ring) are given in the following table. gm and γ are taken at the bias point of largest gm, where the device is saturated, and the noise at its noisiest bias point.

| Device | Node | gm (mS) | γ | S_white (A²/Hz) | K (A²) | af | Conducts (x, rad) |
|---|---|---|---|---|---|---|---|
| XMn1 | p1 | 4.07 | 1.54 | 1.04·10⁻²² | 4.9·10⁻¹⁵ | 1.20 | 2.4 to 5.1 |
| XMn2, XMn3 | p2, p3 | 4.01, 4.06 | 1.55, 1.55 | 1.04·10⁻²² | 3.3·10⁻¹⁵, 4.2·10⁻¹⁵ | 1.20 | shifted by 2π/3 |
| XMp1 | p1 | 1.82 | 0.84 | 2.59·10⁻²³ | 1.3·10⁻¹⁷ | 0.88 | 5.5 to 2.0 |
| XMp2, XMp3 | p2, p3 | 1.86, 1.80 | 0.85, 0.88 | 2.63·10⁻²³ | 2.1·10⁻¹⁷, 1.8·10⁻¹⁷ | 0.88 | shifted by 2π/3 |

At 100 kHz the NMOS flicker noise is about ten times the PMOS flicker noise and about 50 times the NMOS white noise, so the NMOS devices set the close-in noise. In triode γ rises above 10, because gm falls faster than the channel noise. At code 8 the 8-unit trim finger and its switch add about 11 % and 6 % of the base PMOS white noise.

### 8.3 Free-running phase noise

Each device's noise enters the ISF of its node. Two forms are computed, and the loop model takes the worse. Form c0_rms treats each device as stationary at its noisiest bias point, with L = Γrms²·S_white/(2·qmax²·Δω²) for the white part and L = c0²·S_flicker(Δf)/(8·qmax²·Δω²) for the flicker part. Form effective weights Γ(x) by the device's own α(x), since a device is noisy only while it conducts, and uses the rms of Γ·α for the white part and twice its mean for the flicker part. The devices add as powers. The 1/f³ corner of one source is then f_1/f·c0²/(4·Γrms²), from equating the two terms.

The results on band 0 are given in the following table, with vreg set for 1 GHz at code 8 at each corner (tt 0.9683 V, sf 0.9838 V, fs 0.9901 V). Code 15 is the code of least |c0| (section 8.5), and code 8 the reset code. Each form gives L(f) at 100 kHz and 1 MHz and the 1/f³ corner.

| Corner | Code | f0 (MHz) | c0 p1 / p2 / p3 | c1 p1 | Γrms p1 | Cnode p1 (fF) | c0_rms (dBc/Hz) | Corner (kHz) | effective (dBc/Hz) | Corner (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 999.9 | 0.404 / 0.397 / 0.397 | 1.394 | 1.028 | 160.3 | −72.1, −95.9 | 161 | −74.0, −100.2 | 436 |
| tt | 15 | 1066.1 | 0.322 / 0.319 / 0.317 | 1.290 | 0.946 | 156.9 | −72.9, −96.4 | 143 | −73.9, −100.3 | 467 |
| sf | 8 | 999.9 | 0.593 / 0.604 / 0.593 | 1.468 | 1.111 | 146.8 | −68.4, −94.2 | 326 | −73.3, −99.6 | 570 |
| sf | 15 | 1055.6 | 0.515 / 0.506 / 0.504 | 1.379 | 1.037 | 146.0 | −69.0, −94.7 | 309 | −73.3, −99.7 | 571 |
| fs | 8 | 1000.1 | 0.278 / 0.272 / 0.270 | 1.315 | 0.966 | 171.0 | −74.7, −97.3 | 94 | −74.5, −100.7 | 398 |
| fs | 15 | 1082.7 | 0.212 / 0.209 / 0.202 | 1.218 | 0.892 | 165.6 | −75.5, −97.6 | 73 | −74.0, −100.7 | 447 |

Flicker noise sets L(f) below a few hundred kHz at every corner and code. The best code lowers L(100 kHz) in the worse form by 0.8 dB at tt and 0.6 dB at sf and raises it by 0.5 dB at fs, far from the 5 dB that the trim is meant to give. Two causes are visible. c0 keeps one sign over the whole code range (section 8.5), and the NMOS devices, whose flicker noise dominates, conduct only while their node falls or stays low, where Γ is negative. Their effective DC term 2·mean(Γ·α) therefore stays near −0.3 whatever c0 does, and the effective form hardly moves with the code.

The redesigned ring of section 8.5 gives the results in the following table, at its own vreg for 1 GHz at code 8 (tt 1.0192 V, sf 1.0028 V, fs 1.0809 V) and at the null code of each corner.

| Corner | Code | f0 (MHz) | c0 p1 / p2 / p3 | c1 p1 | Γrms p1 | Cnode p1 (fF) | c0_rms (dBc/Hz) | effective (dBc/Hz) | Effective corner (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 971.6 | −0.008 / −0.008 / −0.012 | 1.871 | 1.363 | 351.0 | −79.8, −99.9 | −73.9, −101.8 | 653 |
| tt | 8 | 1000.0 | −0.055 / −0.047 / −0.046 | 1.807 | 1.318 | 347.2 | −79.8, −99.9 | −73.6, −101.7 | 695 |
| sf | 13 | 1097.0 | −0.007 / 0.001 / 0.014 | 1.590 | 1.143 | 302.4 | −79.7, −99.7 | −72.8, −101.3 | 866 |
| sf | 8 | 1000.0 | 0.159 / 0.160 / 0.162 | 1.789 | 1.287 | 310.1 | −78.4, −99.4 | −73.6, −101.5 | 732 |
| fs | 3 | 792.7 | 0.024 / 0.025 / 0.027 | 2.040 | 1.485 | 421.4 | −81.2, −101.2 | −76.0, −103.2 | 519 |
| fs | 8 | 1001.7 | −0.168 / −0.167 / −0.157 | 1.683 | 1.242 | 380.0 | −79.8, −101.0 | −73.9, −102.4 | 777 |

With c0 near zero the c0_rms form is set by white noise down to 100 kHz, about 6 dB below the effective form. The effective form changes by less than 0.1 dB at the null code once the change of f0 with the code is allowed for (L scales with f0², so the fs null at 793 MHz reads 2.0 dB low and the sf null at 1097 MHz 0.8 dB high). The trim therefore nulls the quantity it was designed for, but by the cyclostationary estimate the NMOS flicker noise is upconverted through the NMOS devices' own effective ISF, which the PMOS trim does not null. The trimmed node capacitance is about twice that of the committed ring (300 to 420 fF against 146 to 171 fF), which raises vreg for 1 GHz by 19 to 91 mV.

### 8.4 Known answers

The known answers now run inside the sign-off, in the isf bench (benches/isf_known.py) at tt on the extracted ring, with the kit's simulator settings and three project rows: the sidebands within 1 dB of c1·I/(4·qmax·Δω), the DC shift within 10 % of c0·I/(2·qmax) at code 15, and a ±5 mV source in series with the NMOS that drives p1 within 10 % of that device's Γ·gm. The README gives the figures of the last run. The tables below are the earlier runs of the same checks, printed without limits, on rings that have since been redrawn.

Two checks tie the ISF to the ring's response, on the committed ring at tt, band 0, vreg = 0.9683 V and code 8, where the ISF of p1 gives c0 = 0.404, c1 = 1.394 and qmax = 155.2 fC. A DC current of ±2 µA into p1 shifts the frequency by Δω = c0·I/(2·qmax), and a sine of 1 µA at f0 + Δf into p1 gives sidebands of c1·I/(4·qmax·Δω) on p1. The sidebands are read by a Blackman-Harris window over six periods of Δf, which keeps the carrier's leakage below −92 dB. The results are given in the following table.

| Check | Measured | Expected from the ISF |
|---|---|---|
| c0 from the DC shift | 0.399 | 0.404 |
| Sidebands at Δf = 20.43 MHz, lower / upper | −35.02 / −35.05 dBc | −35.15 dBc |
| Sidebands at Δf = 50.29 MHz, lower / upper | −42.69 / −42.76 dBc | −42.97 dBc |

The same checks on the redesigned ring of section 8.5 at tt, band 0, vreg = 1.0192 V are given in the following table. Code 0 (f0 = 687.2 MHz) gives a large c0, and code 8 (f0 = 1000.0 MHz) one near its null.

| Check | Code 0, measured | Code 0, expected | Code 8, measured | Code 8, expected |
|---|---|---|---|---|
| c0 from the DC shift | 0.557 | 0.565 | −0.049 | −0.055 |
| Sidebands at Δf ≈ 20 MHz, lower / upper (dBc) | −37.51 / −37.53 | −37.71 | −39.75 / −39.82 | −39.84 |
| Sidebands at Δf ≈ 50 MHz, lower / upper (dBc) | −45.05 / −45.09 | −45.65 | −47.59 / −47.75 | −47.81 |

The sidebands agree within 0.3 dB, except at 50 MHz on the 687 MHz carrier of code 0 (0.6 dB), where the offset is 7 % of f0 and the small-offset form of the sideband is less exact.

### 8.5 c0 against trim code

c0 of p1 was taken from the DC shift at every code from 0 to 15, on band 0, at each corner's vreg for 1 GHz at code 8. Two states of cells/ring.spice were run. The first is the committed ring of the first transistor loop (base pull-up W = 20 µm, trim unit W = 0.84 µm), and its results are given in the following table.

| Corner | vreg (V) | c0 at code 0 | c0 at code 8 | c0 at code 15 | Null code |
|---|---|---|---|---|---|
| tt | 0.9683 | 0.498 | 0.400 | 0.326 | none |
| sf | 0.9838 | 0.724 | 0.600 | 0.515 | none |
| fs | 0.9901 | 0.346 | 0.266 | 0.207 | none |

c0 falls by 0.009 (fs) to 0.014 (sf) a code and stays positive at every corner, so the positive lobe of the rising edge outweighs the falling edge at all codes and the trim has no null to find. The ISF gives the same c0 as the DC shift within 0.012 at codes 8 and 15 at tt and sf.

The second state is the redesigned ring of the working tree at the time of the runs (base pull-up W = 22 µm, trim unit W = 5 µm, switches four times their finger, detector input copies with their own inverting stage). Its results are given in the following table, with the null code taken as the code of least |c0| next to the sign change.

| Corner | vreg (V) | c0 at code 0 | c0 at code 8 | c0 at code 15 | Null code (c0) |
|---|---|---|---|---|---|
| tt | 1.0192 | 0.557 | −0.048 | −0.189 | 7 (−0.011) |
| sf | 1.0028 | 0.875 | 0.178 | −0.029 | 13 (0.012) |
| fs | 1.0809 | 0.252 | −0.170 | −0.274 | 3 (0.021) |

The null now lies inside the code range at all three corners, with three codes below it at fs and two above it at sf. The duty detector's searched code must still be compared with these nulls (design review, finding T2).

### 8.6 Run time

The sequence of the model bench was timed as one process on the redesigned ring at tt, with other benches on the shared machine. The search for the null by DC shift evaluated six codes in 128 s, and the ISF and device noise took 114 s and 9 s at code 7 and 107 s and 9 s at code 8, for 366 s in all. The earlier runs, each beside one other run of this model, gave 69 to 87 s for the ISF at one code on the committed ring and 90 to 123 s on the redesigned ring, 6 to 12 s for the device noise, and 215 to 330 s for the known answers at one code.

### 8.7 Commands

The sweep and the known answers are run with the following commands, from a folder that a signoff run of the model bench leaves with header.spice and cells.spice.

```
python3 model/c0_sweep.py sweep RUN --site SPEC_FOLDER --corner tt
python3 model/c0_sweep.py known RUN --site SPEC_FOLDER --corner tt --vreg 0.9683 --code 8
```

Without --vreg the script searches vreg for 1 GHz at code 8. With --method isf the sweep uses the full ISF at each code, and --search bisects on the sign of c0 instead of running every code.

## 9. Loop noise results

The model bench of section 7 was run alone at each corner with `signoff sim signoff/umaring.toml model --corner CORNER --samples 0`, on the schematic blocks of the working tree. Its noise figures, which are model estimates, are given in the following table.

| Corner | Trim code | Jitter, trim (ps) | Jitter, fallback (ps) | pn_gain_db | Ring share, trim (ps) | Unaccepted ratios | Wall time (min) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 8.55 | 8.55 | 0.29 | 2.24 | 0 | 19.3 |
| ss_hot | 4 | 7.95 | 7.91 | 0.97 | 2.74 | 2 | 20.0 |
| ff_cold | 8 | 6.83 | 6.83 | 0.00 | 1.59 | 1 | 12.0 |
| sf | 13 | 8.97 | 8.99 | −0.93 | 2.26 | 0 | 15.9 |
| fs | 4 | 8.79 | 8.80 | 1.61 | 2.15 | 0 | 19.9 |

The regulator is the largest source at every corner (4.8 to 6.4 ps), ahead of the filter resistor and the pump. The trim changes the loop jitter by less than 0.05 ps, because the ring's share stays near 2 ps once the loop has suppressed it, and the trimmed code raises Γrms while it lowers c0. At ss_hot no band is accepted at N = 16, so its noise figures use band 0, kept after cal_fail, at vctrl = 1.18 V.

These runs used RELTOL = 1e-5 for the ISF and took 12 to 20 minutes a corner. The bench now uses the RELTOL = 5·10⁻⁴ of the convergence run (section 8.1), which brings a corner to 8.4 to 9.7 minutes in the CI run, with two ISF runs side by side. When the trim code is the reset code, the second extraction is not repeated.

## 10. Commands

The oscillator is compiled and the runs and plots are made with the following commands.

```
openvaf model/vco.va -o build/model/vco.osdi
python3 model/run_behavioural.py build/work/model/n16 --n 16 --vstart 1.025
python3 model/run_behavioural.py build/work/model/n8 --n 8 --vstart 1.025
python3 model/plot_behavioural.py build/work/model/n16 build/work/model/n8 \
    --lock doc/plots/behavioural_lock.png --step doc/plots/behavioural_step.png
```

The sweeps and known answers outside the sign-off run from the Makefile (make trim-sweep, make c0-sweep, make isf-known, make crossings, make fullloop).
