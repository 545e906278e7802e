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
20 ps (50 points a cycle at 1 GHz), the run after the phase step was cut to
1 µs (about six times the 10 % time of the loop equations), and the pump and
counter were drawn with fewer devices.

2. Behavioural model
====================

2.1 Oscillator parameter dropped
--------------------------------

A model card written as ``vco(f0 = ...`` with no space before the
parenthesis made ngspice drop the first parameter, so f0 stayed at its
default of 1 GHz and a relock run locked 25 % off. The cards are written with
a space, ``vco (f0 = ...``.
