==============================================================================
umaring design notes
==============================================================================

Each note records a design failure met while building umaring, its cause and
its fix. The figures come from the schematic unless a note says otherwise.

1. Loop bench
=============

1.1 Tuning points below 400 MHz voided the run
----------------------------------------------

The first loop bench measured each band's frequency with ngspice measures at
a fixed rising-edge count inside a fixed window. A band slower than about
400 MHz never reached the count, the measure failed, and the whole run was
void. The bench now writes each clk_out waveform and counts the whole periods
after 10 ns in Python, so any band down to 300 MHz gives a figure, and a
slower one fails with its edge count.

1.2 Pump current read with the wrong sign
-----------------------------------------

The unit pump current was read as the current of the vctrl source with the
sign of the source convention, so both up and down came out negative. Only
their sizes were used, which would have hidden a pump with up and down
swapped. The up current is now the current into the source and the down
current the current out of it, and both are positive for a working pump.

1.3 Closed-loop run time
------------------------

The first whole umaring deck had about 600 MOSFETs and ran at 5.3 ms a time
point with a 10 ps step limit, so 8 µs of loop would have taken 70 minutes a
corner. Most of the time is device evaluation. The step limit was raised to
20 ps (50 points a cycle at 1 GHz), the lock phase was cut to 3.5 µs and the
run after the phase step to 0.6 µs (about four times the 10 % time of the loop
equations), and the KLU solver saves about 10 %. The pump keeps one instance
for each mirror unit for its matching at the corners (note 4.3), so the deck
stays near 600 devices, and a corner takes 30 to 33 minutes in the sign-off
run.

1.4 Slow corner still settling at the phase step
------------------------------------------------

The first loop bench stepped the reference at 3.5 µs. At tt and ff_cold the loop had
settled by then (13.4 and 39.6 ps), but at ss_hot the phase error left by the
cycle slips of the 50 mV preset was still falling, about 1/e in 0.9 µs, and
read 244.8 ps against 150 ps. The settling run of note 1.6 now holds the
lock phase for 480 reference cycles before the step. At ss_hot the error stays
within 150 ps from cycle 226 (3.6 µs) onward.

1.5 Step failure after the last time point
------------------------------------------

In one sign-off run the typical loop deck wrote every point up to its end
time and then failed with a timestep too small at time = tstop (a step of
2.5e-23 s), so the run was void although the waveform was whole. The command
benches now excuse exactly that message, and the batch-mode lines that follow
it, when the reported time is the end time and the written waveform reaches
it. Any other fault, or the same fault earlier in the run, still fails the
bench.


1.6 The full lock did not fit the sign-off
------------------------------------------

The whole transistor lock took 23 to 33 minutes a corner on one machine and
about 70 minutes on another of the same kind, and a clean-clone CI run took
118 minutes there. The loop bench now makes the two runs that stand in for it:
a settling run with the behavioural oscillator, dividers, PFD and pump and the
kit's filter, fitted at the corner, and a transistor run of the whole umaring
started in lock that shows the count and the sign of the correction and
gives the transistor step times. The PFD and pump stay behavioural in the
settling run, because the oscillator needs 2.5 ps steps and about 200
transistors at that step would take about 100 minutes a corner. The full
lock stays as the fullloop bench outside the sign-off.

1.7 Behavioural fb edge too early
---------------------------------

The behavioural counter started at count 0 and gave a rising fb edge at
0.16 ns, with no room to place ref 1 ns before it. The counter now starts at
its high count, so the first rising edge comes a whole modulus after start.

1.8 PFD started with dn set
---------------------------

With fb high under the counter's reset, the PFD's fb flip-flop has a second
DC solution with dn set. At ss_hot it pulled vctrl 4 mV down in the first
1.4 ns, and at ff_cold dn stayed set until the first ref edge and vctrl fell
by about 60 mV. The transistor run sets every PFD flip-flop node to the
cleared state with .ic, keeps the pump on from the start, and fails if vctrl
moves by more than 3 mV before the first ref edge.

1.9 Lock point from the tuning bench
------------------------------------

The whole umaring ran 1.4 to 3.5 % slower than the tuning bench at the same
vctrl, because the top cell loads p1 with the detector, and a Kvco
extrapolated past level 2 read 11 % low at ss_hot. A start 243 ppm off moved
the transistor step times by 8 %. The lock point and Kvco now come from up to
four open-loop probes of the whole umaring with the pump off, to within
200 ppm (300 ppm at most). The final probes landed 1 to 29 ppm off. After
the second probe, the start is now taken on the secant of the last two (note
18.6).

1.10 A reference edge inside the probe
--------------------------------------

An early ref edge in the open-loop probe coupled its up pulse into vctrl
through the disabled pump and moved the first fb edge by 18 ps. The ref
drive chain is now timed in its own small deck (63 ps at tt), and the probe
holds ref low.

1.11 Stop time rounded short
----------------------------

The transistor run's stop time was written with six significant digits, so
ngspice stopped before the computed end and the end check failed at ss_hot.
It is written with ten.

1.12 Model agreement does not catch a 30 % gain error
-----------------------------------------------------

A deliberate test-bug patch that scales the model's Icp by 1.3 gave a step
error of 20.3 % at tt in a first run and 18.7 % with the final bench, against
the 20 % limit. Even a perfect model gives only 20.1 % on the 50 % time and
22.7 % on the 10 % time for a gain of 1.3 in the loop equations, and the
nominal model runs 0.5 to 11 % slow against the transistors, which partly
cancels the error. A gain of 0.77 would score about 26 to 28 %. The figure as
defined does not reliably catch a 1.3 gain error. The case stays as a listed
miss in signoff/pending.

2. Behavioural model
====================

2.1 Oscillator parameter dropped
--------------------------------

A model card written as ``vco(f0 = ...`` with no space before the
parenthesis made ngspice drop the first parameter, so f0 stayed at its
default of 1 GHz and a relock run locked 25 % off. The cards are written with
a space, ``vco (f0 = ...``.

2.2 Step response too slow with a continuous delay
--------------------------------------------------

A continuous step-response model with a Padé approximant of the Tref/2 delay
ran 16 % slow on the 50 % time against the behavioural loop, because it
spreads each pump pulse over the cycle. The phase-step response is now a
cycle-by-cycle simulation of the sampled loop with each pump charge applied
at its ref edge, and it agrees with the behavioural loop within 1.5 %.

2.3 Repeated time points and trailers in simulator output
---------------------------------------------------------

The edge finder rejected the repeated time points that ngspice writes at
breakpoints, and the eprint reader took the message and statistics trailer
for events. Waveform times now only need to be non-decreasing, and the
reader stops at the first trailer line.

3. Bias and regulator
=====================

3.1 Mirror and pass device on different lengths
-----------------------------------------------

With the OTA's mirror at L = 0.5 µm and the pass device at 0.15 µm, the
mirror's threshold sat 250 mV higher, which pushed the input pair into triode
(12 mV offset, 16 dB of supply rejection at 1.25 V). The mirror now shares
the pass device's length.

3.2 Pass device too long for the cold corner
--------------------------------------------

At L = 0.25 µm the pass device's threshold reaches 1.07 V at ss −40 °C, so
vreg could not reach 1.25 V at 1.71 V. It is now L = 0.18 µm with W = 540 µm.

3.3 Compensation moved to the pass gate
---------------------------------------

A dominant pole on vreg would have needed more than 150 pF of decoupling for
50 MHz against the ring's 250 to 400 Ω load. The dominant pole sits on the
pass gate instead (13 pF of PMOS capacitance to vdd), and vreg carries about
2 pF plus the ring's own capacitance.

3.4 Ladder too slow for C1
--------------------------

The ladder taps alone present about 36 kΩ to the filter, far too slow to
charge C1 within the preset time. A two-stage buffer now drives vpreset.

3.5 Pump-reference loop margin
------------------------------

The Iref amplifier loop had 31 to 37° of phase margin. A 0.8 pF capacitor
brought it to 74 to 79°, and a W = 16, L = 4 µm input pair cut its offset
from ±3 % to ±1 %.

3.6 Rejection lost at the cold slow crossing
--------------------------------------------

The crossing run at ss, −40 °C and 1.71 V gave 37.6 dB of supply rejection
with vctrl at 1.25 V, against 40 dB, because the W = 540 µm pass device left
its saturation region at the top of the window. At W = 680 µm it gave
42.4 dB, and at W = 820 µm 46.7 dB, with the regulator's margin and
bandwidth still met at every corner and crossing. The pass device is now
820 µm wide.

3.7 Regulator margin on the real ring
-------------------------------------

The regulator bench first read its margin on a diode stand-in of 4.6 mS. With
the first-cut ring running on vreg at ss_hot, a 10 mV vctrl step overshot
11.7 % at band 0 and 12.2 % at band 7 with vctrl at 0.90 V, which is 56.5° and
54.4° against 60°. The margin now comes from that step with the ring running,
at both window ends and in bands 0 and 7. The second-cut ring draws more
current, which damps the regulator, and passes. The stand-in stays for the
supply rejection.

3.8 Overshoot read from too few samples
---------------------------------------

vreg ripples at the ring's edges, so the step is read from vreg averaged over
whole ring periods. Averaging only between clk_out edges showed 7.8 %
overshoot where averaging between all six ring edges shows 12.2 %, and a run
that stopped 25 ns after the step read the final value before the ringing had
died (18.2 % against 16.3 % on a synthetic step). The bench uses all six edges
and runs 40 ns after the step.

3.9 Preset levels follow vdd
----------------------------

The ladder gives 0.9492, 1.0742 and 1.1992 V at tt, 0.9019 to 1.1394 V at
1.71 V and 0.9966 to 1.2590 V at 1.89 V, so level 2 leaves the control window
at the high supply and level 0 comes within 2 mV of its floor at the low one.
A ladder from vdd cannot stay 50 mV inside at both ends and also give the ring
1.14 V at 1.71 V. Level 2 would have to move by at most 60 mV over the 180 mV
supply range, which needs a reference held to about ±2 % over corners and
temperature. The beta multiplier's current spans 5 to 12 µA over corners, and
a threshold-referenced voltage moves by well over 100 mV with temperature. A
PNP bandgap would serve but is not a block of this design. The levels are
kept as they are, and the case stays open in signoff/pending.

4. Detector, pump and filter
============================

4.1 Reset delay too long
------------------------

The first PFD reset chain gave 2 ns pulses, because the flip-flops' own clear
path already adds about 400 ps. Minimum-length inverters with 2 fF loads give
418 to 704 ps over the corners.

4.2 Kit model bin rejected
--------------------------

NMOS switches drawn as 0.42 µm fingers selected a model bin that ngspice
rejects (negative u0). The switches are single-finger devices.

4.3 Merged mirror fingers mismatched at corners
-----------------------------------------------

The kit's corner threshold shift scales with an instance's total width, so a
mirror drawn as one multi-finger device put code 1 ±10 % off at ff_cold.
Every mirror unit is a separate instance, which brings up and down within
0.8 % at every corner and crossing checked.

4.4 Static phase offset from the steering pairs
-----------------------------------------------

The pump left −0.9 to −1.3 fC a cycle (96 to 170 ps of offset). The up and
up_b pairs crossed mid-rail, so the steering nodes swung at every edge, and
the dump buffer's input pair sat in triode with −7 mV of offset. Skewed
output drivers and a wider, longer buffer pair cut the charge to −0.30 to
−0.48 fC a cycle.

4.5 Pump reference figure on the wrong nominal
----------------------------------------------

The pump-reference bench first compared Icp·R with the unit current times
the kit's actual resistor (8.48 kΩ), which read 6.1 to 6.9 % high at every
corner although the spread was 1.01:1. The pump code constant K assumes
0.625 µA times 8 kΩ per code, and the bias block is built for that product,
so the figure now compares against it (0.6 % at tt).

5. Divider chain
================

5.1 First fb edge one clock late
--------------------------------

The counter first raised fb at its reload edge, which comes M + 1 clocks
after reset. fb is now decoded as the state enters terminal count, so the
first rise comes exactly M clocks after reset.

5.2 Divider bench run time
--------------------------

With the real PFD as the fb load the divider bench took 12 minutes at tt.
Two kit inverters of the same input width now stand in for the PFD's inputs.
The first bench still counted 64 reference cycles at each of two frequencies,
about 8 minutes of CPU here and 20 minutes a corner on a slower machine. It
now counts every fb period over 96 input periods a run (note 5.3), which
proves the count in about 90 s.

5.3 Divider rated below the ring's reach
----------------------------------------

With the pump driving vctrl to vdd, the first-cut ring reached 3597 MHz at
ff_cold, far above the 1.5 GHz that the divider bench checked. The bench now
runs the divider chain from the real ring at band 0 with vctrl at vdd, which
is the highest frequency the loop can reach, and counts every fb period at
M = 8 and M = 4 and over both modulus changes in 96 periods. The second-cut
ring reaches 2614 MHz at ff_cold, 2089 MHz at tt and 1572 MHz at ss_hot, and
the chain counts exactly at each. A 4.0 GHz stand-in at ss_hot made
level_restore drop edges, but the ring cannot reach that at ss_hot.

5.4 Faults that the pump bench did not catch
--------------------------------------------

Two planned block faults failed to move a row. With the PFD's whole reset
delay chain removed, the pulse was still 316 ps at tt against 250 ps, because
the flip-flops' clear path is slow on its own. One up unit of the pump's
bit 4 drawn at twice its width moved Icp by only 3.6 %. The block fault is a
reference mirror unit drawn at half width, which moves both pump rows past
5 %.

5.5 Top-frequency run too short at ss_hot
-----------------------------------------

The divider bench measures the ring's period in a short first run and times
the reset and ndiv edges from it. A 9.5 ns first run would have held too few
periods for the second-cut ring at ss_hot (1.57 GHz at the top), so it now
measures six periods.

6. Duty detector
================

6.1 Input pair without headroom at the cold corner
--------------------------------------------------

A standard PMOS input pair needs about 1.17 V from source to gate at
ss −40 °C, which leaves no headroom with inputs at 0.63 V and a 1.71 V
supply. The input and latch pairs use pfet_01v8_lvt.

6.2 Comparisons read as redirection
-----------------------------------

In an ngspice control block, ``>`` and ``<`` in a ``let`` line are taken as
output redirection, so every decision counted as wrong. The benches use
``gt``, ``lt`` and ``ne``.

6.3 Apparent hysteresis from the time step
------------------------------------------

An offset run with a 1 ns step limit showed about 10 mV of apparent
hysteresis. It was a time-step artefact and disappears at 50 ps.

6.4 Averaging nodes started at the rails
----------------------------------------

Starting the ring with p1 held low left the dummy and averaging RC nodes near
the rails and skewed the duty by about 2 % early in the run. The duty bench
starts from the balanced operating point with a 100 ps kick into p1.

6.5 The mean of p1 cannot find c0's null
----------------------------------------

The first-cut detector compared the mean of p1 with vreg/2. On the second-cut
ring, at c0's null that mean sat at 51.8 % of vreg at sf, 54.7 % at tt and
58.1 % at fs, and it moved by only 0.1 to 0.4 % a code. The average of any
static function of one node is unchanged when time is reversed, which swaps
rise and fall, so it follows the trip points rather than the symmetry of the
edges. The detector now compares the mean of p1 with the mean of a copy of p1
inverted by a scaled ring stage on vreg, whose edges follow the same pull-up
to pull-down ratio. Its decisions cross within one code of c0's null at tt,
sf and fs.

6.6 Slow pole after the swap
----------------------------

The comparator's input pair (about 0.3 pF) on top of a second filter
capacitor gave a pole near 50 ns, so the decision 40 ns after the swap still
had the old sign. The second capacitor was removed and the filter resistors
are 25 kΩ, so a code settles in 4 reference cycles instead of 32.

6.7 Swap switches moved the null
--------------------------------

With the swap ahead of the filters, swap switches of W = 4 µm moved the null
by about 6 codes through their load on the copy node. They are back at 1 µm,
and the copy's PMOS was retuned to 8.2 µm. The null moves about one code for
each 0.7 µm of that device.

6.8 Rectification in the swap switches
--------------------------------------

The swap switches' on-resistance varies with the signal level, so the
filtered level differs from the waveform's mean. The decisions null 1.3 to
2.3 codes below the waveform balance at tt and fs. Wider switches would move
the null (note 6.7). The decisions are what track c0, and duty.error_pct is
measured on the waveform balance.

6.9 Kit inverter on vreg
------------------------

The comparator bench first drove the detector's input from a kit inverter on
vreg. At 0.9 V its high-threshold PMOS does not switch, so the input stayed
low. The bench uses an inverter of ring devices, and a secant step on its
pulse width, since a linear correction missed the ±3 mV target by its sign.

6.10 Tuning search started mid-range
------------------------------------

The duty bench's band search started at band 3, which gave too few edges in
15 ns at the slow corners and voided the run. It now walks up from band 0.

6.11 Control-language traps in the bench decks
----------------------------------------------

After ``op``, ``v(vdd)[0]`` fails because the vector is a scalar, and
``$&vector`` cannot reach a vector of another plot, so values are kept with
``set`` or ``@vdd[dc]``. A failed ``meas`` keeps its previous value, so the
decks rely on the error line, which voids the run.

7. Ring and level restore
=========================

7.1 Standard PMOS too weak on vreg
----------------------------------

pfet_01v8 at L = 0.3 µm gives only about 2.5 µA/µm at 1 V, because its
threshold is near 1 V, so it cannot pull up a ring supplied at 0.90 to 1.25 V.
Every ring PMOS is pfet_01v8_lvt at L = 0.35 µm.

7.2 Floating MOS capacitor kept its charge
------------------------------------------

With the band switch on the ground side, a MOS capacitor left floating still
showed 40 to 50 % of its on-state capacitance through depletion to the bulk.
The switch now sits on the ring-node side, which leaves about 1.6 fF in the
off state.

7.3 Frequency followed vdd through the band switches
----------------------------------------------------

NMOS-only band switches gated at 1.8 V made the frequency follow vdd, because
their on-resistance near the top of the swing depends on the gate level. The
supply bench read 1.7 % at tt and 2.8 % at ff_cold against 0.5 %, while vreg
moved only 0.15 mV. Each band unit is now a transmission gate whose PMOS gate
is driven from vreg, with PMOS-only capacitors behind it (0.27 % at tt,
0.38 % at ff_cold). The transmission gate cost band-0 speed, so the ring NMOS
went from L = 0.3 to 0.2 µm, which is worse for flicker.

7.4 Pseudo-resistor rectified the ring swing
--------------------------------------------

A MOS pseudo-resistor biasing the level restore's first inverter rectified the
1 V input swing and moved the output duty by 5 to 8 %. A res_high_po resistor
replaced it.

7.5 Simulator compatibility mode
--------------------------------

signoff runs ngspice in HSPICE compatibility mode, which gives about 3 %
lower ring frequency than a plain run. Scratch decks set ngbehavior=hsa to
match the benches.


7.6 Trim authority against speed
--------------------------------

The first-cut trim (base PMOS 20 µm, finger unit 0.84 µm) left c0 of one sign
over every code at every corner. The second-cut ring weakens the base to 22 µm
against fingers of 5 µm units (5 to 40 µm, switches four times their finger),
which puts c0's null at code 6.7 at tt, 12.5 at sf, 3.6 at fs, 4.4 at ss_hot
and 8.3 at ff_cold. The fingers' gates load the previous node whatever the
code, and the node is dominated by PMOS gate area at the lvt minimum length,
so band 0 at the level-2 preset fell from about 1140 to 920 MHz at ss_hot
(1.139 V, 125 °C) against the 1021 MHz that N = 16 needs. Attempts on the ring
alone at 1.14 V, ss and 125 °C, code 8: base 30 µm with 4 µm units and
switches three times their finger gave about 1005 MHz; the same with switches
five times their finger and the band switches halved gave 1067 MHz but lost
the reach at sf; the final ring gives 920 MHz in the oscillator bench. A
fourth attempt drove each finger's gate through a transmission gate from the
stage input and held an idle finger's gate at vreg, so idle fingers no longer
load the node. Band 0 at the level-2 preset rose to 1020.7 MHz at ss_hot and
125 °C, and fs at 125 °C reached 1181 MHz at 1.20 V, but the detector's null
moved 2 to 5 codes away from c0's null at tt, sf and fs, and band 7 at ff
−40 °C rose to 556 MHz. It was not taken, and it is the starting point for
the next ring. The trim also moves the frequency by −31 % to +15 % at tt, so
the controller checks the band again after TRIM (model/rules.py). The speed
shortfall is open in signoff/pending.

7.7 Band 7 too fast at ff_cold
------------------------------

With the band switches halved for speed, band 7 at ff_cold runs at 569.6 MHz at
the level-0 preset (0.9966 V at 1.89 V), above the 490 MHz that N = 8 needs
with its 2 % spare, so N = 8 has no band there. Band capacitors 1.4 times
wider (5.6 µm a unit) brought band 7 at ff −40 °C from 499 to 440 MHz at 0.95 V
and left band 0 unchanged, and the oscillator and duty benches passed at every
corner. A CI run then showed that they moved supply.shift_pct at ff_cold from
0.41 to 0.69 % and regulator.bw_mhz at ss_hot from 74.0 to 47.5 MHz. The
larger capacitors sit behind band switches whose NMOS gates follow vdd
(note 7.3), and the slower band 7 draws less current from the regulator. They
were put back, and the ratio stays open in signoff/pending. Every block that
a cell change can move is now rerun before the change is kept.

7.8 Init lines outside the sign-off
-----------------------------------

The trim sweep first ran ngspice without the compatibility line that signoff
sets (ngbehavior=hsa), got different frequencies and chose another band. The
sweep writes the same init lines as the benches.

8. ISF and device noise
=======================

8.1 Tight tolerances too slow for the kicks
-------------------------------------------

A 0.1 % kick moves an edge by well under 100 fs, and the first extraction
ran at RELTOL = 1e-6 to resolve it, which cost 1.7 s a ring period. The kicked
run is now compared with a reference run that carries the same kick source at
zero amplitude, so both share their breakpoints, and edge times are
interpolated with a cubic. RELTOL = 5e-4 and T/200 then converge (section 8.1
of the model README).

8.2 Per-device noise vectors missing
------------------------------------

ngspice writes the per-device noise spectra only when ``.noise`` gets its
points-per-summary argument, and ``wrdata all`` leaves them out. The device
noise run now reads the vector names from a short ``display`` run first, and
uses ``setplot previous`` to reach the spectra, since the current plot after
``.noise`` is the integrated one. A vector named ``c`` clashed with the
simulator's constant for the speed of light and was renamed.

8.3 Frequency and kick phase under modulation
---------------------------------------------

The frequency taken from the first and last edge is biased when the phase is
modulated, so it is now a least-squares line through every edge. The
pre-run's frequency differs from the kicked runs by about 1e-4, so the kicks
drift over a long schedule. The actual phase of each kick is measured and Γ is
resampled onto the 50 instants.

8.4 Stale copies of the p1 loads
--------------------------------

The ISF deck first carried hard-coded copies of the dummy loads. When the
detector input changed, p1 became lighter than p2 and p3 in the deck, and its
c0 read −0.012 against −0.036 on p2. The loads are now copied from the
netlist at run time.

8.5 vreg search started too low at sf
-------------------------------------

At 0.80 V the ring at sf was too slow for the pre-run's window, so the vreg
search failed. It now starts at 0.90 V.

8.6 c0 kept one sign over every code
------------------------------------

On the first-cut ring, the c0 sweep by DC injection found no null at any
corner. c0 ran from 0.498 to 0.326 over codes 0 to 15 at tt, 0.724 to 0.515 at
sf and 0.346 to 0.207 at fs. The trim's base pull-up was too strong against
its fingers. The second-cut ring reworks the trim (section 7).

8.7 A null of c0 is not a null of flicker upconversion
------------------------------------------------------

In a run on the second-cut ring during its design (tt, c0's null at code 7
against code 8), nulling the node's c0 lowered the phase noise at 100 kHz by
about 6 dB in the estimate from c0 and Γrms. Each device's effective ISF,
Γ(x)·α(x), tells otherwise. The ring's flicker noise is dominated by the
NMOS devices, and their own effective DC term stays near −0.3 whatever the
PMOS trim does, because an NMOS conducts only during the falling half of its
node's cycle. In that form, the trim moves the phase noise at 100 kHz by less
than 0.1 dB once the frequency shift with code is allowed for. The stretch row
trim_noise_gain and the jitter rows take the worse of the two forms, so they
report this.

8.8 Noise output with a repeated column
---------------------------------------

``wrdata all`` on the noise plot writes the frequency column twice, which the
waveform reader rejects as a repeated name. The loop-noise model reads .noise
output with its own reader, which also checks that the generators of each
instance add up to the total output noise.

8.9 Pump .noise without an AC input
-----------------------------------

The pump's .noise run stopped with "ac input not found", because its input
source carried no AC value. The supply source now carries ``ac 1``.

8.10 Regulator lock-in disturbed by the ring
--------------------------------------------

A lock-in over one period of the raw vreg picked up the ring's ripple, about
0.14° of error on a 1° lag, or roughly 14 % on the regulator pole. vreg is
now averaged over each ring period before the lock-in. The last period mean
first ended before the lock-in window closed and the bench stopped, so the
transient runs 5 ns longer.

9. Sign-off cost
================

9.1 Duty runs past their time-out
---------------------------------

A clean-clone CI run of the first loop took 118 minutes on a machine of this
kind at 2.0 GHz, against CI's limit of 120, and 6 of the 10 duty runs passed
their 20-minute time-out, so the sign-off failed on a passing design. Each
code that the trim search read simulated about 560 ns of the 1 GHz ring with
the detector, because the detector needed 32 reference cycles to settle, and
the loop's three corners ran about 70 minutes each and started 40 minutes late
because their rows came last. The detector now settles in 4 reference cycles
(note 6.6), the loop makes the specification's two runs (note 1.6), the block
benches are shorter, the project's block rows run at tt, ss_hot and ff_cold
only, and the rows of long benches come first. Every bench's time-out is at
least three times its run measured here, doubled for a machine twice as slow.

9.2 Model bench over its share
------------------------------

The first model bench with the ISF and device noise took 12 to 20 minutes a
corner, because its ISF runs used RELTOL = 1e-5. The convergence run of the
model README (section 8.1) shows that RELTOL = 5e-4 with 200 points a period
moves c0 by at most 3.4 %, and the bench now uses it, which brings tt to
9.0 minutes with two ISF runs side by side.

9.3 Whole run over the budget
-----------------------------

The clean-clone CI run of the second cut summed about 215 core-minutes of CPU
here, about 430 on a machine twice as slow against the budget of 400. The
model bench and its fault rerun took 46 core-minutes each, because the fault
reruns the whole model at every corner. The tuning transients of the loop and
model benches now stop at 45 ns instead of 55 ns, which still leaves eight
rising edges after the 10 ns of settling down to 230 MHz, and the trim search
of the model bench measures 15 periods under DC injection instead of 30, which
is enough for the sign of c0. At tt this brought the model bench from 584 to
524 s of CPU, with the same trim code (7) and the same rows. The comparator row
now runs at tt, ss_hot and ff_cold, because the bench sets its input 3 mV from
the detector's own copy at each corner, so process skew never reaches the
comparison. It gave no wrong decision at sf and fs in the five-corner run
before the change.

9.4 Budget after the drawn ring
-------------------------------

The clean-clone CI run with the drawn ring in every bench took 47 minutes
here and 212 CPU core-minutes, still above the budget on a machine twice as
slow. The savings of note 9.3 (about 16 core-minutes) came back through the
extracted ring's wiring capacitance, the logic bench and the ring's own
configuration. The fault on the model bench reran all five corners two at a
time, so the fault stage alone took 26 minutes. The duty runs took up to
3.4 minutes and the supply runs 1.3, so their time-outs were raised to 25 and
10 minutes to stay at six times the longest run.

10. Controller
==============

10.1 Logic bench that never ended
---------------------------------

The first logic bench run never finished and grew to 21 GB. Reset was held
low from time zero, which gives no falling edge, so the asynchronously reset
flip-flops stayed unknown for a cycle, and the loop model divided by an
unknown ndiv and scheduled fb edges forever at one instant. The bench now
asserts reset 1 ns after the start, and the model treats unknown controls as
off and schedules edges only below 10 GHz.

10.2 Unknown test on ports
--------------------------

The ring model stopped in CHECK, because Icarus 13's $isunknown on a
concatenation of ports returned 1 for known values after a few cycles. The
model now tests the reduction XOR of the bits against 1'bx.

10.3 Lock in the restart cycle
------------------------------

The lock detector still showed the last window's flag in the cycle of its
restart, so ACQUIRE could take lock in its first cycle. This was found by
reading the RTL before the first run and was not seen in simulation. The
detector is held in restart outside ACQUIRE and LOCKED, and its flag is
ignored in a restart cycle.

10.4 Band choice on a tie
-------------------------

At N = 12 the band search picked band 2 or band 3 depending on the window
phase, because 64-cycle counts give 68 and 60 or 61 for bands 2 and 3 (797
and 712 MHz against 750 MHz), a tie broken by one count. The last two bands of
the search are now counted over 1024 cycles.

10.5 Area
---------

The first synthesis gave 31,782 µm² with 569 flip-flops, from a decision
cache of 16 codes in two swap states, stored counts kept twice, separate
result registers and full multipliers for the band-hold rule. Probes are now
read afresh, counts are kept once, the window result stays in the start
register and the count limits are tables, which gives 25,371 µm². That is
still about three times the area budget, and the gap stands in
signoff/pending.

10.6 Refused CHECK at the searched code
---------------------------------------

After TRIM the sequencer ran CHECK again on the band accepted at code 8 and
took a refusal as final, so the calibration ended in CAL_FAIL with locked
low although code 8 was still accepted. The trim slows the drawn ring by
about 3 % a code, while the logic bench's ring model moved 1.25 % a code, so
no case reached the path. At ss_hot and N = 16, band 0 counts 1039 at level
2 at code 4 and 1156 at code 8 (make band-codes CORNER=ss_hot, extracted
ring), against the 1045 that acceptance needs, and the noise bench's search
returns code 4 there. The loop model now takes a scale for each trim code,
and the case second_check_refused puts band 0 on those figures with the
search returning code 4. It ended in CAL_FAIL with CHECK counting at codes 8
and 4. A refused CHECK at a trimmed code now returns to code 8 with
trim_fail set and counts again from the band kept, and the case locks on
band 0 at code 8 after 11,886 ref cycles. A band search at the trimmed code
was not added, because the refused walk has already tried every band that
could accept that code. The synthesis grew from 2,909 to 2,965 cells.

11. Drawn ring
==============

11.1 Generated cells under one name
-----------------------------------

The kit's Magic toolkit names a generated MOS cell by a short hash of its
parameters, and two different parameter sets (W = 4 µm, L = 2.2 µm, nf = 1
and W = 8 µm, nf = 2) got the same name, so the later drawing replaced the
first and Magic's DRC showed overlaps and bent gates at the MOS capacitors.
ring.tcl now makes each generated cell under its own name, with the same
defaults and drawing procedure.

11.2 Device offset and well notches
-----------------------------------

With the gate contacted only at the bottom, the generator centres the whole
device, so the diffusion sits 0.18 µm (PMOS) or 0.155 µm (NMOS) above the cell
origin, and the first placement put PMOS gates against the tap strip. The
lift is now subtracted when placing. The generators' own wells also stuck out
below each PMOS row and left n-well notches, so the row well now reaches
0.7 µm below the baseline.

11.3 Short local tracks
-----------------------

Track extents were first collected with ``dict lappend`` on a nested key,
which appends to the row's entry, so the local tracks of the band capacitors
and trim fingers were drawn 0.7 µm long and LVS counted 26 NMOS against 14.
The extents are now read and set with nested keys. The metal-3 pads of the
via stacks at the filter resistors' upper ends were also under the minimum
area and were enlarged.

11.4 Slow first floorplan
-------------------------

The first floorplan ran every net on metal-2 tracks in a full-width channel
below each row and on metal-3 spines at the left edge, with the dummy loads of
p2 and p3 in a far column. p1, p2 and p3 carried 84, 124 and 127 fF of
wiring, and the extracted ring ran at 0.65 to 0.76 of the bare schematic
(654.5 MHz at ss_hot and 125 °C). In the second floorplan each ring node is
one metal-2 bus along its drains and one metal-1 strap along the next
stage's gates, with the row changes on metal-3 through the inverter NMOS, the
dummy loads beside the node they load and the node's metal kept off its
neighbours. This gives 39 to 44 fF and 0.87 to 0.91 of the schematic
(822.1 MHz there). Drawing the band NMOS as multi-finger devices, to shorten
the bus further, failed DRC and LVS, because the script's finger pitch does
not match the generator's at L = 0.15 µm, and was dropped.

11.5 Extracted netlist three times as slow
------------------------------------------

Magic's netlist of the drawn ring holds 242 MOS instances for the schematic's
89, because the ring is drawn in units of one finger, and the model bench ran
2.4 times as long on it at tt. Magic's own merge of parallel devices writes
M on the first unit, whose diffusion area can already hold a region that the
units share, so it multiplied that area about 2.6 times over and the ring ran
16 % slow. layout/merge_units.py now merges
the units by adding widths, fingers, areas and perimeters, on a flat
extraction, and the merged netlist gives the frequency of Magic's own netlist
within 0.4 % at 89 devices.

11.6 Model bench voided at ss_hot
---------------------------------

The first model run at ss_hot on the extracted ring exited with an error,
because no band is accepted at N = 12 there, so the relock step could not be
set up, and the exit voided every model row at that corner, the bandwidth and
jitter rows included. A group whose figures the blocks cannot give (no band
where one is needed) now prints a note and no figure, so its own rows fail as
not measured while the other groups' rows are judged, and any other error
still makes the exit non-zero. In the CI run the relock row stays open at
ss_hot and the other model rows are judged there.

11.7 Filter run without a DC path
---------------------------------

The model bench at ss with the passives at their low extreme (make crossings)
stopped in the filter's impedance run, because the filter has no DC path and
ngspice found no operating point there by gmin or source stepping. A 1 TΩ
resistor from vctrl to ground now holds the operating point. It lies five
decades above the filter's impedance at 1 kHz, so the impedance is unchanged
where the loop uses it.

11.8 Trim code on the drawn ring
--------------------------------

The trim sweep of the drawn ring (make trim-sweep on the extracted netlist)
places c0's null at codes 6.32, 11.96 and 3.47 at tt, sf and fs, and the duty
bench's search without mismatch picks codes 6, 12 and 5. The searched code
thus lies 1.53 codes from the null at fs, against one code, while it lay 0.41
codes from it on the schematic ring. The detector quantity's own null lies 1.9
to 2.5 codes above c0's null at tt and fs on both rings, and only the
comparator's offset in each swap state brought the schematic's search back
within one code. No change has been tried on the drawn ring yet.

11.9 Gate contacts below 0.26 µm
--------------------------------

Below 0.26 µm the kit's generator contacts the gates of a multi-finger
device alternately at the bottom and the top, so the band NMOS (L = 0.15 µm)
and the inverter NMOS (L = 0.2 µm) had been drawn as units of one finger,
which lengthened every node's bus. ring.tcl now gives such devices a
stretched effective length (min_effl 0.25 µm and min_allc 0), which spreads
the fingers to a 0.54 µm pitch with every gate contact on one side. The gate
length is unchanged, and DRC is clean in both decks.

11.10 Ring node on the outer stripes
------------------------------------

The first drawing for gate-switched fingers, a ring that was tried and not
kept, put each ring node on the drain stripes, which the generator places at
both ends of a device, so the node carried unshared diffusion on every
device. The extracted ring reached 1074.2 MHz at ss_hot and 125 °C against
1213.0 MHz for its schematic (0.886). With the node on the inner, shared
stripes of every device, even finger counts on the node devices and the
inverter NMOS as one four-finger device it reached 1143.8 MHz (0.943). The
kept ring follows the same rule.

11.11 Band capacitor bottom plates
----------------------------------

Each band unit is a MIM capacitor whose top plate is the ring node. In band 0
the bottom plate floats behind its open NMOS switch, so the plate's
capacitance to the substrate (about 15 fF a stage with its wiring) loads the
node through the MIM capacitor, and the schematic has no such term. It costs
4.5 % at ss_hot and 125 °C on the extracted ring (1113.1 MHz without it,
1063.1 MHz with it). The coupling of each node to its own bottom plates
(23 fF) lies in parallel with the MIM capacitors and costs nothing there.
The first bank took every bottom plate from switches at the row's end on
metal-2 lines under the other bands' plates, and the node's bus ran on over
the switches. It gave 1064.2 MHz against the schematic's 1195.0 MHz. Each
band's switch now stands beside its own plates and the bus ends at the
bank, which gives 1079.2 MHz (0.903). p2 and p3 reach their dummy loads on
metal 4 from the bank instead of on a metal-2 bus under it, which had moved
an earlier drawing from 1057.8 to 1061.6 MHz.

11.12 Contacts of the trim switches
-----------------------------------

Contacting the trim switches on metal 1 only where the strap and the tap
need it cut the active finger's source net from 63.9 to 40.7 fF of wiring,
but slowed the ring from 1064.2 to 1058.4 MHz at ss_hot and 125 °C, because
that capacitance to vreg supplies the finger's current during an edge. The
switches keep full contacts.

11.13 Coupling between dynamic nets
-----------------------------------

The restore tracks of p2 and p3 first ran side by side next to the copy
track at the foot of stage 3's channel, and their mutual coupling (3.9 and
3.2 fF) cost 1.4 %. They now sit between static tracks (996.8 to 1004.4 MHz
at ss_hot and 125 °C on the gate-switched ring). The p2 and p3 jogs now share
a column, because they meet only at stage 3, and p1 runs 1.9 µm from it
instead of 0.7 µm, which cut the p1 to p2 coupling from 4.7 to 3.6 fF.

11.14 vreg lid over a filter run
--------------------------------

The shorter rows brought the vreg lid down to 54.1 µm, across the metal-4
run from the p3 filter resistor to its capacitor at 58 µm, and LVS found
filter_d3 on vreg. The lid now runs at least 1 µm above the highest filter
run.

11.15 Wire resistance and the supply rails
------------------------------------------

With wire resistance extracted as well (Magic's extresist, outside the
sign-off), the kept floorplan ran at 740.6 MHz at ss_hot and 125 °C against
1079.2 MHz with capacitance only. Holding vreg and vss stiff inside the
netlist gave 853.3 MHz, so the rows' supply rails took 13 %. Each rail was the
0.29 µm metal-1 strip of its tap, fed from one end, and the longer rows left
the inverters up to 100 µm from the feed. The rails are now widened upward on
metal 1 and doubled on metal 2, which raised the ring with resistance to
788.7 MHz and cost 0.4 % with capacitance only (1074.9 MHz). Moving the
bank's metal-4 bar off the vss rail then gave 1075.7 MHz with capacitance
only and 790.5 MHz with resistance. The rest of the loss lies in the node's li stripes and the
gate poly, which the capacitance-only sign-off does not see.

12. Controller hardening
========================

12.1 No datapath-only delay in OpenSTA
--------------------------------------

The first flow run stopped while it read the SDC after synthesis, because
OpenSTA does not accept `set_max_delay -datapath_only`. The Gray-count
crossing from fb to ref is now held to one fb period by
`set_max_delay -ignore_clock_latency`, which times the same data path, with a
hold-only false path between the two clocks.

12.2 State register lost in synthesis
-------------------------------------

The logic bench read the sequencer's state from inside the design, and Yosys
re-encodes that state machine, so the routed netlist has no state register.
The bench now reads the state from the status register. It reaches the gain
check's level counts and the pending-ratio flag through the flip-flops that
synthesis names after those registers, and fails if a bit is missing.

12.3 Flow run time
------------------

The flow bench takes about 15.5 minutes on one core, of which detailed
routing takes 631 s and global routing with its repair 184 s. The first
detailed-routing pass left 1,574 violations on the 4,422 cells, placed at
46.5 %, and later passes cleared them. On a machine twice as slow this one
bench would take about 31 core-minutes, more than the 25 that the umaring
architecture (section 3.5) gives the logic bench, flow and drawn ring together.

12.4 Controller lock on transistors
-----------------------------------

The controller's own lock detector needs four windows of 256 ref cycles,
and from the preset codes in manual mode BIAS holds another 256, so the
earliest lock comes 1,300 ref cycles (20.8 µs) after reset. The whole umaring
on transistors ran at 4.1 to 4.5 minutes of one core a simulated
microsecond in short trials and at about 7.9 with the pump on, so the run at
tt took 164.6 minutes. It runs outside the sign-off (make cosim-loop), and
the sign-off judges the controller's sequence in the behavioural loop at
every corner instead.

12.5 Behavioural loop with the controller
-----------------------------------------

The first DVFS run sliced the oscillator model's waveform, which needs 50
steps a cycle of the fastest band and took 426 s at tt for the 131 µs from
reset through calibration and both ratio steps. The oscillator model now also
gives its frequency, and an XSPICE d_osc places the ring edges from it, so
the step can be 320 ps (50 a reference cycle). The run takes about 30 s and
gave the same codes and lock times at tt, and settling times within 1.4 %.
The lowest point of d_osc's frequency table (1 MHz at 0 V) first shifted
the frequency by 0.1 %, and was lowered to 1 kHz. In the first trials the
controller never left OFF, because Icarus read a stale register-host
program from its working folder, so the build now runs in the run folder.

12.6 Padded record at a stopped run
-----------------------------------

The controller run stops at the rise of locked through ngspice's `stop
when`, and the first version wrote vctrl through `linearize`, which pads the
record with zeros up to the transient's stop time. Its end values read the
padding. The bench now cuts the record at ngspice's last time point. The long
run at tt was started before the fix, so its end values are read from its
files, and its lock flag and cycle, which come from the event record, are not
affected.

13. Supply bench


13.1 Supply row blind to the switched bands
-------------------------------------------

The supply bench searched for the band nearest 1 GHz, which is band 0 with no
band switch on at four corners, so the bands that the rules choose for the
low ratios were never stepped. The bench now takes the band and vctrl that
the controller's rules give for N = 8, 10 and 16, from tuning measured in the
same run at the bias cell's levels, steps vdd by 90 mV at each and reports the
worst. On the present ring, with the drawn ring extracted, it reads the
following.

Corner   N = 8                  N = 10                 N = 16
======== ====================== ====================== ======================
tt       band 6, −0.516 %       band 4, −0.587 %       band 0, +0.008 %
ff_cold  band 7, +0.245 % (a)   band 7, +0.590 %       band 3, +0.697 %
ss_hot   band 2, −0.556 %       band 0, −0.004 %       band 0, −0.027 % (a)
======== ====================== ====================== ======================

(a) No band is accepted, so the nearest band is kept as after cal_fail.

vreg moves by 0.08 to 0.30 mV in every case, so the frequency follows vdd
through the band switches' gates (note 7.3) and not through the regulator.
Band 0 at N = 16 moves by under 0.03 %. At tt band 7 misses N = 8 by one
level-2 count (637.87 MHz gives 1306 counts against the 1307 needed), so
band 6 is chosen there.

13.2 Whole tuning table too slow for the bench
----------------------------------------------

The model bench's tuning run, 24 points of 45 ns, took 167 s at tt, and each
step run takes about 36 s, so a bench built on both would take about 4.6
minutes a corner. Every band adds switched capacitance to the one before it,
so the bands accepted for a ratio form a run. The rules' choice then rests on
the level-0 and level-2 points at the two ends of that run and on the whole
curves of the one or two bands whose level-1 frequency lies beside N·fref.
The bench measures only those points, in batches, and the rules choose among
the candidate bands. Each probe stops once eight edges are certain after the
10 ns of settling at 0.8 of its estimated frequency. Where no band is
accepted, or a measured level does not fall with the band number, all 24
points are measured and the rules choose from the whole table. On 3,000
synthetic tables the search chose exactly the band that the rules chose from
the whole table. At tt it measures 17 points in three batches and the bench
takes 2.9 minutes. At ff_cold and ss_hot one ratio has no band, so the whole
table is measured, and the bench takes 3.5 and 3.9 minutes.

13.3 Windows and time step at the low bands
-------------------------------------------

The 100-period windows are sized for a ring 5 % slower than planned, because
the step circuit (detector, clock-tree stand-in and kit inverters) runs 1 to
2 % below the tuning circuit at a vctrl between the levels. The N = 8 run
lasts 463 ns at 40 ps, 50 steps a period. At tt, ff_cold and ss_hot the two
halves of the first window differ by at most 0.02 % and those of the second
by at most 0.003 %. At 20 ps the N = 8 run at tt gave 495.48 instead of
495.16 MHz before the step and −0.523 instead of −0.516 %.

14. Ring speed and supply domain
================================

14.1 Gate-switched trim fingers slower at the reset code
--------------------------------------------------------

Each ring node carried the gates of all four trim fingers (75 µm at the lvt
minimum length) whatever the code, and band 0 reached 1102 MHz at ss,
125 °C, vreg = 1.26 V and code 8 on the schematic. Driving each finger's gate
through a transmission gate on vreg levels from the stage input, with an idle
finger's gate held at vreg, gave 1055 to 1075 MHz there (gates of 0.1 to 0.2
of their finger's width), and wider gates were slower still (961 MHz at 0.4).
The gates' channel and junctions load the stage input, and their resistance
delays the finger's gate (swinging only 0.16 to 1.02 V at 1.26 V with gates of
0.1), so a finger that should switch acts as a partly-on pull-up. With the
NMOS gates at the 1.8 V trim bits the same ring gave 1141 MHz, which brings
vdd into the ring. A hybrid, with the 40 µm finger kept on its source switch
and the three smaller fingers gate-switched, reached 1206 MHz, but stepped the
frequency by about 33 % between codes 7 and 8 and made the detector's balance
fall between those codes at tt and fs, so the search could cross twice. The
source-switched fingers were kept. Their switches are now eight times their
finger (four before), which gives 1196.6 MHz in the ring bench with the band
changes of note 14.2.
An off switch leaks enough at 125 °C to hold its finger's source near vreg, so
the wider switches also speed up the low codes there.

14.2 Band switches gated from vreg
----------------------------------

The band switches' NMOS gates took the band bits at 1.8 V, so the supply
reached the ring's load past the regulator (review V10). Gating the same
node-side transmission gate from vreg left a dead zone at 0.95 V and −40 °C,
where Vtn + \|Vtp\| of the lvt devices reaches vreg: band 7 ran at 1136 MHz
against 1057 MHz for band 0 at ff. Each band unit is now a 5 × 5 µm MIM
capacitor from the ring node to a node that one lvt NMOS switches to ground,
with its gate from a second inverter on vreg. The switch's source sits at
ground, so it conducts at 0.95 V with no dead zone. On the schematic with the
reset code, band 7 runs at 482 MHz at ff, −40 °C and 0.95 V, band 0 at
1238 MHz at ss, 125 °C and 1.29 V, and adjacent bands overlap by at least
64 % between 0.95 V and vdd − 0.42 V at ss and ff at both temperature ends.

14.3 A copy stage that follows the trim loses the detector's slope
------------------------------------------------------------------

A copy stage built as a scaled ring stage with the same trim, tried on the
hybrid ring of note 14.1, made the copy's waveform nearly that of the next
ring node, whose mean equals that of p1 at every code. The balance then moved
by only 0.4 to 1.4 % over the whole code range at tt, sf and fs, less than the
comparator's offset. The copy keeps its fixed pull-up, which gives the
detector its slope, and it only follows the ring's structure while the ring
keeps source-switched fingers. With the wider switches and the MIM band units
the search picked code 5 at fs against c0's null at 3.25. XMvp went from 8.2
to 7.5 µm, and the p2 and p3 dummies with it, which brings the searched code
to 6, 10 and 4 at tt, sf and fs (nulls 5.95, 10.20 and 3.25).

15. Control window and preset levels
====================================

15.1 PMOS thresholds near 1 V
-----------------------------

The first cut of the level references used the kit's standard PMOS for the
devices that work near vdd. At L = 0.5 to 2 µm their threshold is about
1.0 V at tt, so a PMOS sourcing a few µA from a node 0.42 V below vdd needed
its gate within 0.1 V of ground, and the amplifiers that drive such gates
saturated. The level-2 current source, the tap-2 follower, every amplifier
load of the bias cell and the preset buffer's output device are now
pfet_01v8_lvt, which also keeps the NMOS input pairs out of triode at a
1.5 V input.

15.2 Two loops on one resistor
------------------------------

The span resistor first had a PMOS current source at tap 2 and an NMOS sink at
tap 0, each in its own amplifier loop. Nothing then set the common level of
the two ends, so the two integrators rang, with tap 2 swinging from 1.02 to
1.65 V at tt. Tap 2 is now held by a PMOS source follower, which gives it a
resistive output, and only the sink at tap 0 carries the span current that
the pump reference copies.

15.3 Level-0 reference against the skewed corners
-------------------------------------------------

Level 0 is 1.2 times the VGS of a replica of the regulator's input pair plus a
core current through 12 resistor units, and moves by 10 to 35 mV from −40
to 125 °C at each corner. The replica follows the NMOS threshold, so level 0 is
0.90 to 0.92 V at sf and 0.98 to 1.00 V at fs, while ff_cold needs it below
about 0.965 V for band 7 to accept N = 8. Level 0 is therefore judged against
the window that the regulator and the pump actually give at each corner
(the regulator's tail leaves saturation near 0.80 V at sf), not against the
0.90 V that the slow cold crossing sets.

15.4 Window copies in a DC sweep
--------------------------------

A DC sweep of vctrl with the pump copies holding up and dn needed gmin
stepping at every point and did not finish in 5 minutes. The pump copies are
ramped in a transient over 12 µs instead, and the regulator's rejection is
taken from a second regulator whose bias and supply sit 10 mV higher. A ramp
over 3 µs put the rejection edge 42 mV lower than the slow ramp, because the
two regulators' lag no longer matched to 0.1 mV.

15.5 Pass device at the top of the wider window
-----------------------------------------------

With the diode stand-in at sf, −40 °C and 1.71 V, the standard pass device
needed 1.12 V of gate drive, so the OTA output met its tail and the rejection
fell below 40 dB at 1.21 V, against 1.34 V at the top of the window. The pass
device and the OTA's mirror are now pfet_01v8_lvt at L = 0.35 µm, and the
rejection edge moved to 1.39 V there. The gate capacitance moved from a PMOS
to a MIM capacitor, because a PMOS with only 0.6 V across it is not
inverted. At 12.8 pF the regulator's bandwidth fell to 17.5 MHz at ss_hot,
because the old PMOS had given far less than its nominal 13 pF at its 1.0 V
bias, and 3.2 pF restored 66 to 95 MHz there with 67 to 72° of margin.

15.6 Tap-2 follower out of range at the cold corners
----------------------------------------------------

The first tap-2 follower (W = 8 µm, three core currents) needed its gate
0.79 V below tap 2 at ss, −40 °C and 1.71 V, which put the amplifier's output
within 35 mV of its tail, so the output device left saturation and level 2
sat 36 mV above its reference (a drop of 0.382 V instead of 0.418 V). At sf
the error was 30 mV. The follower is now 64 µm wide and carries two core
currents, and the error is 4 to 9 mV at every corner and temperature end.

15.7 Window bottom read from the rejection at fs
------------------------------------------------

The window first ended at both sides where any of the three tests failed. At
fs the regulator's DC rejection is only 37 to 41 dB over the lower half of the
window, so the window's bottom read 0.99 to 1.00 V and level 0 sat 12 mV below
it, although the input pair's tail was still saturated down to 0.86 V. The
rejection now bounds only the top, where the pass device leaves saturation,
and the tail's headroom bounds the bottom. Level 0 then sits 117 mV inside at
fs.

16. Integration of the new window and ring
==========================================

16.1 Loop bandwidth halved by the wider span
--------------------------------------------

The first sign-off run with the new bias cell gave bw_min_mhz of 1.10 to
1.22 MHz at every corner, and the loop bench failed to settle at ss_hot. K of
the icp rule assumes a span over R times Iu of 50 (0.25 V over 8 kΩ times
0.625 µA). The span grew to about 0.44 V while Icp times R stayed near
4.9 mV a code, so the gain count rose by 1.76 and icp fell by as much. The
span resistor went from 44 to 24 units, which raises iref by 1.83 and brings
the ratio back to about 49. The tap-2 follower's current source went from two
to three core currents to stay above the larger span current. The model bench
then gave 2.22 to 2.67 MHz at ss_hot, and the loop bench settled there with
model_agreement at 15.5 %.

16.2 Band 7 above 500 MHz at ff and 125 °C
------------------------------------------

Level 0 rises with temperature, to 0.973 V at ff_cold's supply and 125 °C,
where band 7 of the redrawn ring ran at 521 MHz. The level-0 reference lost
two of its twelve resistor units, about 35 mV, and the level-2 reference's
sense resistor went from 27 to 26 units, so that the drop below vdd stays
near 0.42 V. Band 7 then runs at 494.5 MHz there, which meets range_low with
only 1.1 % to spare. The level-0 margin inside the measured window fell to
61.6 mV at tt and 57.5 mV at sf.

16.3 Regulator bandwidth in band 7 at the window's bottom
---------------------------------------------------------

With the redrawn ring, the regulator's bandwidth in band 7 at 0.90 V and
ss_hot fell to 48.6 MHz, because the slow band draws little current and the
pass device's transconductance falls with it. The OTA's tail went from 16 to
20 bias units, which gives 67.9 MHz there. The phase margin at ff_cold is
62.6° and the rejection at ss_hot 41.3 dB, both closer to their limits than
before.

16.4 Copy PMOS and the comparator at ss_hot
-------------------------------------------

A copy PMOS of 7.5 µm (8.2 µm before) brought the searched code at fs within
one code of c0's null on the schematic, but the comparator bench then gave 8
wrong decisions at ss_hot, all with swap high and the input 3 mV below its
copy at the low common mode. At 8.2 µm the same bench gives none, so 8.2 µm
was kept and the fs tracking stays open. The ring's p2 and p3 dummies were
drawn at 7.5 µm and are left so, 0.7 µm below the detector's copy device.

16.5 Spur bench at the old span
-------------------------------

The spur bench set icp from the gain count with a fixed level span of 0.25 V
scaled by vdd, the old ladder's, so with the new bias cell it ran the pump at
icp 17 at tt where the rules give 9 or 10 (model bench). It now reads the
levels from the bias cell and takes their span (0.465 V at tt), which gives
icp 10 and −75.1 dBc without mismatch at tt. The pump's unit current in the
block measurements is likewise read at the middle of the new window instead
of 1.075 V scaled by vdd.

16.6 Swap drivers of the detector and the tracking at sf
--------------------------------------------------------

The wrong decisions of note 16.4 come from the swap switches' gate nets, not
from the comparator. With the clock stopped at ss_hot and a 0.45 V common
mode (schematic detector, copy PMOS of 7.5 µm), the filtered difference at
swap high should be the negative of that at swap low, but the two summed to
−3.05 mV (−2.76 mV at 8.2 µm), and the same sum was already present at
front_p and front_n. The switches take swap straight from the controller's
inverter and swap_b from a minimum inverter in the block, so the edges of in
and copy kick the weaker net through the switches' gates, and the resulting
rectification differs between the swap states. The bench sets the swap-low
difference to 3 mV, so at swap high the comparator saw 0.36 mV at 8.2 µm and
about 0 at 7.5 µm. Wider swap_b devices alone reversed the sum to +1.94 mV.
Equal inverters inside the block for both nets (4.2/2.1 µm, with a minimum
inverter ahead of the true side) brought the sum to +0.02 mV, and with the
7.5 µm copy the comparator bench then gave no wrong decision at tt, ss_hot
and ff_cold.

The equal drivers also move the searched code, and the tracking was lost at
sf instead. The duty bench on the extracted ring without mismatch gave the
following codes, against c0's nulls of 5.59, 8.20 and 3.08.

============================  =====  =====  =====
Detector                      tt     sf     fs
============================  =====  =====  =====
8.2 µm, former swap drivers   6      8      5
7.5 µm, equal swap drivers    5      6      4
8.2 µm, equal swap drivers    5      7      5
============================  =====  =====  =====

With the equal drivers the decisions change sign at a balance of about
49.2 % at tt, 48.5 % at sf and 49.6 % at fs (7.5 µm), so the detector's own
null and its decision point differ by a different amount at each skewed
corner. From 7.5 to 8.2 µm both sf and fs move up by one code, while sf
needs two codes more than at 7.5 µm and fs none, so no copy width brings both
within one code. The detector keeps the equal swap drivers, because the
former ones left a systematic offset that the swap cannot cancel (0.36 mV of
margin at ss_hot, and 15 wrong decisions at the ss, −40 °C crossing), and the
8.2 µm copy, with which tt, sf and fs end 0.59, 1.20 and 1.92 codes from c0's
null. trim_tracking stays open at sf and fs.

16.7 Regulator rejection at ff and 125 °C
-----------------------------------------

The crossing at ff, 125 °C and 1.71 V with the low passives gave 29.8 dB of
DC rejection at the window's bottom (33.3 dB in the middle, 32.4 dB at the
top), with vreg 76 mV above vctrl. At L = 0.35 µm the lvt pass device's
threshold falls to about 0.03 V there, so it carries 0.79 mA with only
0.106 V on its gate and the OTA's output sits that close to vdd. XMa4 then has
0.105 V across it against 0.50 V on its gate, and its gm/gds of 0.4 leaves
the OTA a gain of 1.8. The pass device's own gm/gds is 13.8, and the two
account for the 29.8 dB. At ss_passives_low the low resistors raise the tail
from 149 to 229 µA, which lifts the mirror's gate drive, leaves XMa4 0.27 V
and gave 39.4 dB. The same stand-in at tt and 125 °C reads 34.9 dB and at fs
and 125 °C 25.7 dB, corners that no rejection row covers.

A mirror four times wider (W = 56 µm) at the same length brought its current
density near the pass device's, but left XMa4 only 0.093 V at the bottom,
because below about 4 kT/q (0.14 V at 125 °C) no PMOS load stays saturated.
It gave 29.3 dB at ff_hot_low and cut the OTA's gain at the top of the window
at every other corner (40.2 dB at tt). The pass device and the mirror now
share L = 0.5 µm, which lifts the threshold at ff and 125 °C to 0.10 V, the
gate drive at the bottom to 0.23 V and the pass device's gm/gds to 23.8. The
stand-in then reads 43.8, 49.6 and 43.1 dB at ff_hot_low. At 0.7 µm the
gate met the input pair's tail at sf, −40 °C and the window's top (37.8 dB),
and a pass device at 0.5 µm with the mirror left at 0.35 µm gave 39.2 dB
there and 40.8 dB at the top at ff_hot_low.

The longer pass gate adds about 1 pF beside the MIM capacitor, and the higher
loop gain raised the crossover at ss_passives_low, where the margin fell from
61.6 to 59.3° with the 3.2 pF capacitor. The table below gives the two
figures that bound the capacitor, the margin at ss_passives_low and the
bandwidth at ss_cold, in band 7 at 0.90 V.

===========  =========  ==========================  ====================
MIM (µm)     Value      Margin at ss_passives_low   Bandwidth at ss_cold
===========  =========  ==========================  ====================
40 by 40     3.2 pF     59.3°                       no value
42 by 42     3.5 pF     60.7°                       50.5 MHz
43 by 43     3.7 pF     61.4°                       49.2 MHz
45 by 45     4.1 pF     62.4°                       not run
===========  =========  ==========================  ====================

At 45 µm the bandwidth at ss_hot fell to 48.9 MHz. The capacitor is 42 by
42 µm, so both crossings keep their limits but with less room than before
(61.6° and 55.7 MHz). In band 7 at 0.90 V and ss_cold the ring runs at
174 MHz, and the bench's 6 ns baseline before the step holds a whole period
only when an edge falls between 19.0 and 19.3 ns. With the new regulator the
ring's phase moved, so the bench gives no value there, and the ss_cold
figures in this note come from its deck with the baseline opened to 18 ns,
which gives the old regulator's 55.7 MHz unchanged. With the bench's own
baseline opened for slow rings (note 16.9), the regulator bench gives
50.44 MHz and 66.5° there with the 42 µm capacitor.

The regulator bench gives the following figures with the ring on the
schematic. The crossings were run with --samples 0, and the ss_cold
bandwidth and margin come from the deck with the opened baseline.

==================  ==========  ======  =========  ================
Corner              Bandwidth   Margin  Rejection  Rejection before
==================  ==========  ======  =========  ================
tt                  77.3 MHz    65.2°   50.0 dB    43.0 dB
ss_hot              63.4 MHz    68.4°   53.1 dB    41.3 dB
ff_cold             118.8 MHz   63.1°   47.8 dB    42.3 dB
ff_hot_low          98.3 MHz    68.1°   43.1 dB    29.8 dB
ss_passives_low     90.9 MHz    60.7°   50.5 dB    39.4 dB
ss_cold             50.5 MHz    66.6°   50.3 dB    45.1 dB
ff_passives_high    63.8 MHz    68.1°   46.9 dB    42.0 dB
==================  ==========  ======  =========  ================

The pump reference bench reads the window's top from the same rejection, and
the level-2 margin at ff_hot_low went from −381.9 to 37.4 mV. The smaller
offset lets the input pair's tail sit 21 mV lower at 0.90 V and ff_hot_low,
so the window's bottom rose and the level-0 margins fell, at ff_hot_low from
95.7 to 58.7 mV and at ss_passives_low from 55.1 to 44.4 mV. The pump rows
below were read with the 43 µm capacitor, which only the slow ramp of the
window copies sees.

==================  =============  ==============  ==============
Corner              pump_matching  Level-0 margin  Level-2 margin
==================  =============  ==============  ==============
tt                  0.85 %         57.6 mV         118.0 mV
ss_hot              2.59 %         45.1 mV         121.8 mV
ff_cold             0.66 %         65.9 mV         128.6 mV
sf                  0.49 %         53.4 mV         76.7 mV
fs                  1.09 %         68.0 mV         136.8 mV
ff_hot_low          3.06 %         58.7 mV         37.4 mV
ss_passives_low     1.96 %         44.4 mV         175.1 mV
==================  =============  ==============  ==============

16.8 Level-2 drop at ss, 125 °C and low resistors
-------------------------------------------------

The first run of make crossings on the redrawn ring and the new bias cell
gave a level-2 drop of 0.455 V at ss, 125 °C, 1.71 V and low resistors
(pumpref bench), against 0.45 V. The low resistors raise the core current,
so the resistor term of vref0 and with it the drop rise. The sense string
of the level-2 reference went back from 26 to 27 units, which lowers the
drop by 3.7 %, to 0.438 V there and 0.385 to 0.422 V at the five corners.
Level 2 rises by about 16 mV, and the level-2 margin at sf fell from 66.0
to 51.6 mV with the former regulator.

16.9 Slow rings in the tuning and regulator benches
---------------------------------------------------

Band 7 at level 0 runs near 200 MHz at ss, −40 °C and 1.71 V, so the
model bench's 45 ns tuning runs held only seven rising edges after the 10 ns
settling time, and the model bench gave no figure at that crossing. A point
short of edges is now run again for 100 ns, which costs nothing at the five
corners. The regulator bench averaged its baseline over the whole ring
periods that fit into the 6 ns before the step, and at 174 MHz a period fits
only for some phases of the ring, which the new regulator moved. The
baseline now opens to 1.25 periods for a ring slower than 200 MHz.


17. Benches that see the circuit
================================

17.1 p1 loaded unlike p2 and p3 in the ISF run
----------------------------------------------

The ISF run copied p2's dummy loads onto p1 by walking the extracted netlist
from p2 and stopping at any node that touched another ring node. In the
drawing the detector copy stage's output couples to p1 (0.37 fF) and p3
(0.56 fF), so the walk took it for a stage node and copied only p2's own
wiring (17.5 fF) and none of the nine dummy devices. At tt, band 0, code 8
and 1.077 V on the extracted ring, p1 carried 380.6 fF against 395.4 and
393.5 fF. The dummies are now taken from the schematic's instances on p2 and
found in the extracted netlist by model, size and connection, and each copy
carries the parasitic capacitors of its own nodes. p1 now carries 391.4 fF
against 395.1 and 393.7 fF (isf bench, extracted ring, tt). The remaining
3.7 fF is p1's shorter wire inside the drawn ring.

17.2 DC-shift answer away from the null
---------------------------------------

At the reset code, c0 of p1 is −0.095 from the ISF and −0.105 from a ±10 µA
DC shift (extracted ring, tt). The two differ by only 0.010 against a Γrms of
1.28, yet read 10 to 11 % apart, because c0 lies near its null there. The DC
answer of the isf bench is therefore judged at code 15, where c0 is −0.249
and the two agree within 1.9 %. The gate-offset answer of the effective form
reads 5.3 % (6.99 MHz measured against 7.38 MHz from Γ·gm for ±5 mV on the
NMOS that drives p1). The residual is the same at ±2 mV and moves by 0.2 %
with 50 bias points in place of 16, so it is systematic. The quasi-static gm
term leaves out the change of the device's gate and drain charges with the
offset, which was not separated.

17.3 Trim gain compared at one vreg
-----------------------------------

The model bench extracted the trim and reset codes at the vreg that gave
1 GHz at code 8, so the trimmed ring ran at 775 to 1067 MHz and pn_gain_db
equalled 20·log10(f_fallback/f_trim) within 0.2 dB at every corner. Each code
now runs at its own vreg, found by a secant search on the ring alone to
within 0.4 % of 1 GHz, and the noise figures fail if either ring lies more
than 0.5 % off. The c0 null search takes c0 of each probed code at its own
vreg too, starting at the reset code, and needs four codes in place of six.
The pump's conducting time is the PFD pulse measured on the transistor PFD
(441 to 770 ps over the corners) in place of an assumed 1 ns, and the tuning
curves carry the idle duty detector on p1 as the top cell does. With the
frequency offset gone, pn_gain_db reads −0.23 to 0.26 dB over the five
corners (model bench, `signoff sim ... model --corner C` on each corner,
extracted ring). The ISF takes 32 kicks a node in place of 50, which moved
L(100 kHz) by under 0.05 dB at tt and saved about a minute a corner.

17.4 Trim code above the level-2 preset
---------------------------------------

At its own 1 GHz point the ring at c0's null code needs more vreg than the
level-2 preset gives at two corners: 1.411 V at fs (band 1, code 1) against
1.380 V, and 1.317 V at ss_hot (band 0, code 3) against 1.306 V (ring alone,
model bench). The product's level_restore and detector on p1 add load. The
band accepted at code 8 therefore cannot hold 1 GHz at those codes, and the
second CHECK after TRIM, which the controller already runs, would not accept
it. The duty detector's searched code at fs (5, duty bench without mismatch)
lies closer to the reset code and needs less vreg. What the
controller does after a refused second CHECK at these corners was not run,
so the case stands in the pending list (trim_band_headroom).

17.5 Lock error of an offset-free settling run
----------------------------------------------

The settling run that gave loop.lock_error_ps had a behavioural PFD and a
pump with one current for up and down. It had no static phase offset, and
read 1.25 ps at every corner, half its 2.5 ps edge grid. The settling run now
keeps the schematic pfd, charge_pump, bias, loop_filter and regulator (the
ring stood in for by 700 Ω and 2 pF on vreg, as in the spur bench), and only
the oscillator and the divide-by-16 are behavioural, a phase integrator fitted
to the corner's open-loop probes. It starts 50 mV above lock with fb 1 ns
late, as before. The loop settles with fb late by 71.8 ps at tt, 78.9 ps at
ss_hot and 61.5 ps at ff_cold, about 0.8 fC a cycle of net down charge at the
calibrated icp, and lock_error_ps reads 72.1, 79.1 and 62.0 ps against
150 ps (loop bench, `signoff sim ... loop --corner C`).

The offset rests on under 1 fC a cycle, below ngspice's default charge
tolerance of 10 fC, with which the settled offset moved by up to 7 ps with
TMAX. The run is therefore split in two. The first part (320 cycles, default
tolerance) acquires lock, and its node voltages are carried into the second
(160 cycles, CHGTOL = 1e-18), which settles to the offset. Halving TMAX from
200 to 100 ps moved the mean error at tt by under 0.5 ps. The split now lies at
cycle 384 of 480 (note 18.6).

Started with fb on ref, the whole transistor run drifted toward the loop's
offset during the step response (13 ps in the four cycles before the step at
tt), and its step times came out 16 to 26 % short. It now starts with ref
placed that offset ahead of fb, holds it within 3 to 4.5 ps (74.6, 82.4 and
57.0 ps before the step), and step_error_pct reads 13.77, 15.01 and 13.44 %.
The behavioural model run that gives the model's step times now starts in
lock, 64 cycles ahead of the step, and its step times at tt moved by 0.035 %.
With one pump reference mirror unit at half width (the pump_reference_unit
patch on a copy, tt), the lock error rose from 72.1 to 140.4 ps, still under
the limit, so that fault stays aimed at the pumpref bench.

17.6 Three attempts on the trim's noise gain
--------------------------------------------

The stretch row trim_noise_gain asks the trim to lower the free-running
ring's phase noise at 100 kHz by 5 dB. Three attempts were run with `make
noise-gain-sweep` (model/noise_gain_sweep.py), with every code at its own
1 GHz point, on the extracted ring at tt, sf, fs and ss_hot and on schematic
copies of the ring with longer stage NMOS at tt and sf. These runs took the
ISF's node loads from before note 17.1. The row takes the worse of the two
estimates, and the effective one sets it throughout. The table below gives
the trim's gain, reset code less the attempt's code, in dB.

==================================  ==========  ==========  =============
Attempt                             tt          sf          fs / ss_hot
==================================  ==========  ==========  =============
c0's null (code 5, 11, 2, 6)        0.22        −0.09       −0.12 / 0.02
NMOS at 1.5 × L, its null           0.03        −0.23       not run
NMOS at 2 × L, its null             0.00        −0.15       not run
Least effective estimate            0.69        0.40        0.04 / 0.02
==================================  ==========  ==========  =============

The code of least effective estimate, which is the trim target weighted by
each device's flicker, is code 0 at tt and sf, 9 at fs and 6 at ss_hot.
The trim brings c0 of p1 to zero, and the estimate from c0 and Γrms follows
it by up to 3.4 dB, but the effective estimate stays within 0.7 dB of the
reset code at every code. Each base NMOS keeps an effective DC term of −0.55
to −0.87 whatever the code, and the three carry about 89 % of the ring's
phase noise at 100 kHz. A slow threshold shift of one NMOS changes only its
own stage's fall delay, so its upconversion does not depend on the node's
symmetry. Longer NMOS lower the effective estimate by 1.4 to 2.7 dB at every
code alike, and cost 1.6 % (1.5 × L) and 6.6 % (2 × L) of the ring's speed
at ss_hot, where ring_top_band keeps 5 % to spare. The row therefore stays
missed. At ss_hot codes 0 to 5 cannot reach 1 GHz below vdd − 0.45 V, which
is the case of note 17.4.

18. Sign-off within the core budget
===================================

18.1 Run folders over the core budget
-------------------------------------

A sign-off of the landed revision on 8 cores summed 305.6 core-minutes of
run folders (spec stage 281, fault stage 24.7), against the 200 of the
umaring architecture, section 3.5, and would have taken about two and a half
hours on 2 cores. The largest shares were the block benches with the pump
faults (83.5), the model bench (about 57 over five corners, 280 s of its
728 s at tt in the tuning of eight bands at three levels), the loop bench's
settling run (about 47 over three corners) and the osc bench (27.8). No row,
corner, temperature or sample was dropped. Each bench was made cheaper by
shorter or fewer runs that give the same figure, as the notes below give.

18.2 Sparse solver
------------------

Every transient and operating-point run now uses KLU (method=trap klu in the
sign-off's options). It solves about a fifth faster than ngspice's sparse
solver and gave the same tuning waveforms to 1e-14. KLU has no noise
analysis, so every .noise deck sets the sparse solver itself.

18.3 Block benches carried idle copies
--------------------------------------

The pumpref deck held the preset window's copies beside the pump, the
divider deck both chains and an idle ring, and the regulator deck the
ring-loaded regulator beside its stand-in and start-up copies. Each run now
carries only the circuit that its figures read: pumpref (pump reference,
matching, PFD pulse) and preset are two benches, and the divider and the
regulator are command benches of two decks each. The block benches and the
pump faults fell from 83.5 to 29.7 core-minutes. The regulator's vbn is no
longer loaded by a second tail, which moved its bandwidth and margin
slightly (tt 77.28 to 76.42 MHz and 65.22 to 65.17°, ss_hot 63.39 to
63.36 MHz and 68.43 to 68.32°, ff_cold 118.84 to 117.53 MHz and 63.07 to
62.92°). The comparator's calibration runs take 120 ns, measured from 70 ns.

18.4 Oscillator and ISF runs longer than their figures
------------------------------------------------------

The osc bench ran every band at three levels, although the range and overlap
rows read levels 0 and 2 only, and ran each point to a fixed stop. It now runs
levels 0 and 2, and each run stops 12.4 predicted periods after 10 ns of
settling, so just past the 11th edge that the figures read. The waveform up
to that edge does not depend on the stop, every figure is unchanged, and the
bench fell from 27.8 to about 11.5 core-minutes. The isf bench injects its
20 MHz and 50 MHz tones into p1 in one run. Their cross products fall near
−90 dBc, and isf_sideband moved from 0.236 to 0.249 dB against 1 dB.

18.5 Model tuning runs sized from band 0
----------------------------------------

The model bench ran every tuning point for a fixed time. Band 0 is now
measured first from a wide guess, and each later point records 13 periods
after a settling time of 0.8 of its estimate, at 60 steps a period. A point
short of settled edges or of 50 steps a period runs again. The relock run
places the ring's edges through a d_osc at 200 steps a reference cycle
instead of slicing the oscillator's waveform, and the ring-loaded regulator
is probed at 4 MHz after 60 ns, which moved its pole by −0.6 to −0.8 %. A
deck of several transients can end each of them in ngspice's step failure at
its stop time (note 1.5), so the runner accepts a list of stop times. The
loop half of the model bench takes about 3.2 minutes a corner (193 s at tt),
and the bandwidth, margin and relock figures at tt are unchanged (2.1813 and
2.776 MHz, 65.95°, 2.06 µs).

18.6 Settling run split later, probes cut short
-----------------------------------------------

The loop bench measured every tuning point to choose the band at N = 16. It
now takes the band, icp and lock point from the band search of the fewest
tuning points (5 to 15 of 24, in shortened runs). Once the second whole
open-loop probe is within 2000 ppm, the start is taken on the secant of the
last two and timed by a probe cut short after the first fb edge. The second
part of the settling run at CHGTOL = 1e-18 reaches the static offset within
about 32 cycles once C1 has settled, so it runs 96 cycles after a first part
of 384 at TMAX 400 ps. Looser charge tolerances in the second part (1e-16 and
1e-17) read the offset 2.4 and 1.0 ps low at tt and were not taken. The lock
error reads 58.46, 79.60 and 54.42 ps at tt, ss_hot and ff_cold (loop bench),
and the bench takes 11.3, 9.7 and 15.6 minutes there.

18.7 Circuit fault on a loop row
--------------------------------

The sign-off's two circuit faults were both caught by the pumpref bench, so
no slip in a circuit reached a row of the model. The pump's eight PMOS
reference units drawn at 8 µm in place of 4 µm lowered every pump current,
but moved bandwidth_low past its limit at four corners only. Drawn at 2 µm,
the NMOS units' width, they raise every pump current by 47 to 54 % with up
and down matched and the controller's codes unchanged, and bandwidth_high
reads 4.61, 4.44, 4.38, 4.90 and 4.29 MHz at tt, ss_hot, ff_cold, sf and fs
against 4 MHz (clean 2.77, 2.69, 2.70, 2.89 and 2.66 MHz, model bench on a
patched copy). The fault pump_reference_width reruns the model bench alone.

18.8 Duty reads past the last used decision
-------------------------------------------

The trim search reads each code's swap-high decision only when its rule uses
it, which is known only after the swap-low search. Each code now runs in its
own ngspice, paused after the swap-low decision (97 ns), and goes on to the
swap-high decision (145 ns) or the end of the run only when the search or the
figures need it. The tuning runs share one ngspice, with band and vctrl set
by alter in the integer form that the netlist parser reads alike. Every
figure of the ten tt samples is unchanged, and the bench fell from 1634 to
1353 s.

18.9 Trim search at the loop's own vctrl
----------------------------------------

The model bench took "trim on" at c0's null of p1, with each code at its own
1 GHz, while the detector's search returned other codes (5, 7, 5 and 8 at tt,
sf, fs and ss_hot). The noise bench now runs the controller's trim search on
the transistor detector at its corner and takes "trim on" at the code it
returns. As in TRIM, the loop holds the ring at 1 GHz while the search
steps, so each code is read at the vctrl that gives 1 GHz at that code. That
vctrl comes from the ring alone's vreg at the code, moved by the offset
between vctrl and vreg at the nearest code read, and is checked by the
detector run's own frequency. The searched codes need vctrl of 1.1647,
1.1238, 1.2505, 1.2022 and 1.2614 V at tt, sf, fs, ss_hot and ff_cold.

18.10 Searched code away from c0's null at 125 °C
-------------------------------------------------

With "trim on" at the searched code, the detector left c0's null of p1 by
1.43, 1.10, 3.62, 4.53 and 0.90 codes at tt, sf, fs, ss_hot and ff_cold
(noise bench), against one code. The swap switches sat on p1 and its copy
ahead of the filters and rectified the full swing by 55 to 85 mV, by 2 to
20 mV more on the copy than on p1 depending on the corner. The swap cannot
cancel that difference, so the decision left the balance of the means, most
at ss_hot. The copy NMOS at L = 0.2 µm also kept the null one to two codes
too high at fs and ss_hot for every copy PMOS that held sf within reach.

The first RC section now sits on p1 and the copy ahead of the swap, so the
switches carry only the filtered means. The copy is 2.8/0.5 µm NMOS and
8.0 µm PMOS, and the ring's copy stages on p2 and p3 match it. The table
below gives the attempts with the noise bench at each corner, as searched
code against c0's null, and the distance between them in codes.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Detector
     - tt
     - sf
     - fs
     - ss_hot
     - ff_cold
   * - swap ahead of the filters, copy 1.2/0.2 and 8.2 µm
     - 6 / 4.57, 1.43
     - 8 / 9.10, 1.10
     - 5 / 1.38, 3.62
     - 8 / 3.47, 4.53
     - 4 / 3.10, 0.90
   * - first section ahead of the swap, copy 2.8/0.5 and 8.0 µm
     - 4 / 4.15, 0.15
     - 8 / 8.47, 0.47
     - 2 / 1.12, 0.88
     - 4 / 3.02, 0.99
     - 4 / 2.82, 1.18
   * - as above, copy PMOS 7.6 µm
     - 4 / 4.15, 0.15
     - 7 / 8.46, 1.46
     - 2 / 1.07, 0.93
     - 4 / 2.99, 1.01
     - 4 / 2.82, 1.18
   * - copy NMOS 3.36/0.6 µm, PMOS 8.0 µm
     - 4 / 4.00, 0.00
     - 7 / 8.15, 1.15
     - 2 / 0.89, 1.12
     - 4 / 2.86, 1.14
     - 3 / 2.74, 0.27
   * - copy NMOS 3.36/0.6 µm, PMOS 8.4 µm
     - 4 / 3.95, 0.05
     - 8 / 8.16, 0.16
     - 2 / 0.88, 1.12
     - 4 / 2.90, 1.10
     - 4 / 2.71, 1.29

The search returns the lowest code whose swap-low decision is high, so it
rounds the detector's crossing up. At ff_cold the crossing lies between
codes 3 and 4 while c0's null lies at 2.82, and a smaller copy PMOS moved
sf below its null by more than it moved ff_cold. A longer copy NMOS brought
ff_cold within reach, but its larger gate loads p2 and p3 and moved c0's
null down by 0.1 to 0.3 codes at every corner, so fs and ss_hot fell one
code short, and a wider copy PMOS that mended sf put ff_cold out again. At
fs the ring at code 1 no longer reached 1 GHz inside the control window
with these copies. The second detector is kept, with trim_tracking met at four corners and missed by 0.18 codes at
ff_cold. The attempts on tt, sf and fs alone are in notes 14.3, 16.4 and
16.6. The larger copies load p2 and p3 more, and ring_top_band at ss_hot
fell from 1075.7 to 1058.1 MHz against 1021 MHz (ring bench at ss_hot,
125 °C).

18.11 Noise bench runs shared between its steps
-----------------------------------------------

The noise bench took c0's null from a bisection over all sixteen codes,
and the ISF at each code started from a pre-run and an AC run of its own,
although the vreg search had just run the ring at that code. The trim search
now runs first, and c0's null is searched from the reset and searched codes
along a straight line in 1/(code + 4.4), so two to four codes are measured
by DC injection. The ISF takes the vreg search's last run as its pre-run and
each node's capacitance from the c0 run at that code, and kicks each node 24
times (32 moved the phase noise at 100 kHz by under 0.03 dB). The PFD pulse
is read from one pair of edges after the first. Ten periods under DC
injection after five of warm-up were tried, and 15 kept, because c0 repeats
to about 0.002 only with them. jitter_trim reads 7.396, 7.638, 6.937, 7.48
and 6.116 ps at tt, sf, fs, ss_hot and ff_cold (7.399, 7.637, 6.944, 7.481
and 6.117 before) and trim_tracking 1.43, 1.099, 3.621, 4.534 and 0.904
codes (1.438, 1.064, 3.636, 4.525 and 0.935 before). The bench took 423,
338, 526, 315 and 443 s there with seven runs sharing 8 cores, about 34
core-minutes against about 44 before.

18.12 Band choice inside the tuning runs
----------------------------------------

The band choice of the supply, loop and noise benches ran probes of its own
beside the tuning table. It now probes inside the tuning table's runs and
measures band 0 at every level before its first decision. The supply bench
chooses the same bands at every corner and ratio, supply_shift moved by at
most 0.003 % (0.0307 to 0.0304 % at fs, 0.0188 to 0.0215 % at ss_hot, against
0.5 %), and the bench fell from 1307 to 1141 s over five corners.

18.13 Detailed routing searched pin access twice
------------------------------------------------

The flow bench took 18.1 minutes, most of it in detailed routing, which
searched pin access again after global routing had found it. Detailed
routing now reads the pin access saved by global routing, placement pads
each cell by a site, and global routing keeps half of met1 for the cells'
pins. A diode inserted by the antenna repair has no saved access, so each
reroute after a repair searches again. The router and the pin access search
run with a deep glibc allocator cache, which changes no result. The bench
took 694 s with setup slack 0.335 ns, hold slack 0.11 ns, no routing
violation and all 24 gate-level cases passed. The routed area grew from
33,871 to 34,120 µm² through the padding.

18.14 Cold settling run stalled at the PFD's edges
--------------------------------------------------

At ff_cold the first part of the settling run spent much of its time in
Newton iterations that cycled through the PFD's set and reset after each
ref edge. Below 0 °C the ref wave now has a point every 100 ps for 1 ns
after each rising ramp. The wave is unchanged, but ngspice restarts its step
at every point, which keeps the step short through the reset. The loop
bench at ff_cold fell from 15.6 to 13.4 minutes, with lock_corners 54.33 ps
(54.42 before) and model_agreement 8.08 % (8.09 before).

18.15 Runs that stop at their figure
------------------------------------

The transistor run of the loop bench is held in one ngspice and checked at
every ref cycle from ten cycles after the step, and it stops at the first
cycle at which the remaining error has fallen to 10 %, 16 or 17 cycles
after the step instead of 20 or 21. Pausing moves the later fb edges by
under 3 fs. The model run stops 20 cycles after the step instead of 64, with
bit-identical step times. The settling run's first part now runs 400 cycles
at TMAX 800 ps and the second part 80 cycles at CHGTOL 1e-18. A split at
416 of 480 cycles read the lock error 0.69 ps high at tt and was not taken.
The lock error reads 58.77, 79.48 and 54.37 ps at tt, ss_hot and ff_cold
(58.69, 79.41 and 54.11 before), model_agreement 15.47, 9.79 and 8.01 %
(15.52, 9.72 and 7.93), and the power 0.02 to 0.03 % lower, because it
averages fewer cycles. The bench took 392, 352 and 505 s there (431, 416
and 537 before, loop bench, one extraction).

Each `make layout` writes the extracted ring's capacitors in another order,
which moves node voltages by about 1e-10 V. The settling run carries that to
±0.3 ps of lock error, so lock errors are compared within one extraction.

The model bench's tuning decks and ring-loaded probe save only the vectors
that they read and start their operating point at gmin stepping, because
the first Newton attempt failed at every point. Every waveform and figure is
unchanged, and the bench is 1 to 4 % faster. The duty bench walks the bands
from band 1, and the code-8 run of the search stands in for the last tuning
run when it lies within 0.25 % of 1 GHz, so tuning drops from five runs to
three at tt. Every decision and figure of four samples is unchanged, and the
samples ran about 4 % faster.

The supply bench could not be shortened with the same figure. Its first
window opens while vreg is still settling, so windows of 60 and 40 periods
read supply_shift at fs, N = 8 as 0.0372 and 0.0450 % against 0.0304 %, and
40 steps a period instead of 50 saved no time. Shorter tuning records of the
model bench moved bw_min from 2.1822 to 2.1837 to 2.1854 MHz, and shorter
tuning runs of the duty bench moved vctrl in its fifth decimal and
balance_pct in its fourth, so neither was taken.

18.16 Transistor run started off lock inside the refine limit
-------------------------------------------------------------

A first open-loop probe within 200 ppm of 1 GHz got a second probe 5 mV
below it for the slope, and the run then started at the first probe,
still off lock. With the detector of note 18.10 the first probe landed
159 ppm off at tt and −106 ppm off at ss_hot, and model_agreement read
21.08 % at tt against 20 % in the clean-clone sign-off. The frequency error
adds a ramp to the phase step, and the transistor run's 10 % time grew from
185.6 to 199.5 ns at tt and fell from 186.6 to 179.0 ns at ss_hot. The start
is now taken on the secant of those two probes and timed by a short probe,
as after any pair of probes of which one lies within 2000 ppm. The loop
bench then reads model_agreement 15.19 % at tt and 13.46 % at ss_hot, with
both starts 0 ppm off.
