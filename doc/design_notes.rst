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

The loop bench steps the reference at 3.5 µs. At tt and ff_cold the loop has
settled by then (13.4 and 39.6 ps), but at ss_hot the phase error left by the
cycle slips of the 50 mV preset was still falling, about 1/e in 0.9 µs, and
read 244.8 ps against 150 ps. The row lock_corners stays open with that
figure. A longer lock phase costs about 8 minutes a corner for each extra
microsecond, so it is weighed against a faster pull-in when the corners are
closed.

1.5 Step failure after the last time point
------------------------------------------

In one sign-off run the typical loop deck wrote every point up to its end
time and then failed with a timestep too small at time = tstop (a step of
2.5e-23 s), so the run was void although the waveform was whole. The command
benches now excuse exactly that message, and the batch-mode lines that follow
it, when the reported time is the end time and the written waveform reaches
it. Any other fault, or the same fault earlier in the run, still fails the
bench.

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
A run still takes about 8 minutes of CPU, because both frequencies need 1740
input periods at 50 points or more.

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
