==============================================================================
umaring datasheet
==============================================================================

1. Description
==============

umaring is a per-tile clock PLL for a many-core accelerator on SKY130. It
multiplies a 62.5 MHz reference by N = 8, 10, 12, 14 or 16 to give 500 MHz to
1.0 GHz, from a 1.8 V ±5 % supply between −40 and 125 °C. The oscillator is a
three-stage single-ended inverter ring on its own regulator, so the loop tunes
the ring through its supply, and eight bands of switched MOS capacitors set
its range. Each ring stage carries binary PMOS trim fingers that equalise rise
and fall, which drives the DC term c0 of the impulse sensitivity function (ISF)
toward zero. This is the design's technique, ISF symmetry trim. A duty
detector compares the mean of p1 with the mean of a copy of p1 inverted by a
scaled ring stage, and the controller searches the trim code for the null of
its decisions. In fallback mode the trim stays at its reset code 8, and every
noise figure is given both ways.

The analog blocks are hand-written SPICE subcircuits. The ring is drawn in
Magic and every bench simulates its extracted netlist, while the other analog
blocks are still schematics with estimated wire loads. The controller is
synthesisable SystemVerilog clocked by ref.

The key figures are listed below. Unless a row says otherwise, each is the
worst over the corners of the clean-clone CI run of this revision
(signoff/umaring.toml).

+-------------------------------------------+-------------------------------+----------------------------------------+
| Figure                                    | Value                         | Run and source                         |
+===========================================+===============================+========================================+
| Range reached at every corner             | 470.9 to 913.4 MHz            | osc bench, extracted ring (range_high  |
|                                           |                               | open)                                  |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Jitter at 1 GHz, trim on and fallback     | 9.014 and 9.027 ps rms (sf)   | model bench, estimate, extracted ring  |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Closed-loop bandwidth, least phase margin | 2.169 to 2.471 MHz, 65.63°    | model bench, model, extracted ring     |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Reference spur                            | −71.57 dBc (tt sample 2)      | spur bench, schematic blocks,          |
|                                           |                               | extracted ring                         |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Power at 1 GHz, locked                    | 2.973 mW (tt)                 | loop bench, transistor run, extracted  |
|                                           |                               | ring                                   |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Relock to 0.1 %, N = 12 to 14             | 2.17 µs (tt), none at ss_hot  | model bench, behavioural loop          |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Calibration from enable, N = 16           | 9,620 ref cycles (154 µs)     | logic bench, RTL                       |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Drawn ring area                           | 9,537.5 µm² (128.3 × 74.4 µm) | drawn ring (make layout)               |
+-------------------------------------------+-------------------------------+----------------------------------------+

2. Block diagram
================

The signal path and the controller's connections are shown below. The
controller's enable also reaches the regulator, and level reaches the bias
cell's preset ladder.

::

     ref ──┬─►┌─────┐ up/dn ┌─────────────┐ vctrl ┌───────────┐ vreg ┌──────┐ p1 ┌───────────────┐
           │  │ pfd │──────►│ charge_pump │──┬───►│ regulator │─────►│ ring │─┬─►│ level_restore │──┬──► clk_out
           │  └─────┘       └─────────────┘  │    └───────────┘      └──────┘ │  └───────────────┘  │
           │     ▲ fb             ▲   ┌──────┴──────┐                  ▲      │                     ▼
           │     │                │   │ loop_filter │◄── vpreset       │      │             ┌───────────────┐
           │     │                │   └─────────────┘    (bias)        │      │             │ divide_by_two │
           │ ┌───┴─────┐   half   │          ▲                         │      │             └───────┬───────┘
           │ │ counter │◄─────────┼──────────┼─────────────────────────┼──────┼─────────────────────┘
           │ └───┬───▲─┘          │          │                         │      ▼
           │     │   │            │          │                         │  ┌───────────────┐
           │  fb │   │ ndiv       │ icp,     │ enable, preset,         │  │ duty_detector │
           │     │   │            │ pump_on  │ level                   │  └──┬─────────▲──┘
           │     │   │            │          │              band, trim │     │ duty_out│ duty_enable, swap
           │   ┌─▼───┴────────────┴──────────┴─────────────────────────┴─────▼─────────┴──┐
           └──►│ umaring_controller (ref domain)                                          │◄──► register port
               └──────────────────────────────────────────────────────────────────────────┘

3. Pins
=======

The ports of the top cell umaring and of umaring_controller are listed below,
each top-cell pin with the controller port that drives or reads it, and the
controller's own ports last. Every digital port is at 1.8 V levels, because
the controller is built of sky130_fd_sc_hd cells and the ring decodes band
and trim to vreg levels inside. icp and ndiv change on the falling edge of
ref, half a cycle away from the counter's reload. The controller has no output
for reset, which must come from the tile's reset.

+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| Pin            | Direction | Domain       | Level  | Controller port      | Use                                    |
+================+===========+==============+========+======================+========================================+
| ref            | in        | ref          | vdd    | ref_clk              | Reference, 62.5 MHz                    |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| reset          | in        | asynchronous | vdd    |                      | High resets the divider, fb held high  |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| enable         | in        | static       | vdd    | bias_enable          | Bias and regulator on, low only in OFF |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| preset         | in        | ref          | vdd    | preset               | vctrl tied to vpreset, OFF to CHECK    |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| pump_on        | in        | ref          | vdd    | pump_enable          | Pump on in ACQUIRE, TRIM, LOCKED,      |
|                |           |              |        |                      | CAL_FAIL                               |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| level0, level1 | in        | ref          | vdd    | level[1:0]           | Both low for level 0, level0 for 1,    |
|                |           |              |        |                      | level1 for 2                           |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| icp0 to icp4   | in        | ref falling  | vdd    | icp[4:0]             | Icp = icp × 0.625 µA, reset 12         |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| band0 to band2 | in        | ref          | vdd    | band[2:0]            | Band 0 fastest, reset 0                |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| trim0 to trim3 | in        | ref          | vdd    | trim[3:0]            | Fingers of 1, 2, 4 and 8 units, reset  |
|                |           |              |        |                      | 8                                      |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| ndiv0 to ndiv3 | in        | ref falling  | vdd    | ndiv[3:0]            | M = N/2, 4 to 8, reset 8               |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| duty_clk       | in        | ref          | vdd    |                      | Comparator clock, evaluates while high |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| swap           | in        | ref          | vdd    | swap                 | Swaps the detector's inputs            |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| duty_enable    | in        | ref          | vdd    | detector_enable      | Detector on, only in TRIM              |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| clk_out        | out       | clk_out      | vdd    |                      | N × fref                               |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| fb             | out       | fb           | vdd    | fb                   | fref in lock                           |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| duty_out       | out       | duty_clk     | vdd    | duty                 | Decision, held for a clock cycle       |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| vctrl          | analog    | analog       | analog |                      | Window 0.90 to 1.25 V, not to be       |
|                |           |              |        |                      | loaded                                 |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| vreg           | out       | analog       | vreg   |                      | Ring supply, follows vctrl             |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
| vdd, vss       | supply    |              |        |                      | 1.8 V supply and ground                |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
|                | in        | asynchronous | vdd    | reset_n              | Low resets, two-flop release on ref    |
|                |           |              |        |                      | and fb                                 |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
|                | in        | ref          | vdd    | reg_write,           | Sampled on the rising edge             |
|                |           |              |        | reg_address[2:0],    |                                        |
|                |           |              |        | reg_write_data[15:0] |                                        |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
|                | out       | ref          | vdd    | reg_read_data[15:0]  | Combinational from reg_address         |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+
|                | out       | ref          | vdd    | locked, cal_fail,    | As in the status register              |
|                |           |              |        | trim_fail            |                                        |
+----------------+-----------+--------------+--------+----------------------+----------------------------------------+

4. Register map
===============

The registers are 16 bits wide and are listed below. Bits not listed read as
0. The ratio register reads the modulus M = N/2 in force, the band, trim and
icp registers read the codes in force, the status field state is the code of
section 6.1, and gain reads the level-2 less level-0 count over 1024 cycles
from the last CHECK.

+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| Address | Name    | Fields (bits)                    | Access      | Reset | Write and read                        |
+=========+=========+==================================+=============+=======+=======================================+
| 0       | control | enable (0), fallback (1), manual | read, write | 0     | Always accepted                       |
|         |         | (2)                              |             |       |                                       |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| 1       | ratio   | N (4:0) written, M (3:0) read    | read, write | M = 8 | N refused unless even, 8 to 16 and    |
|         |         |                                  |             |       | bits 15:5 clear                       |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| 2       | band    | band (2:0)                       | read, write | 0     | 0 to 7, refused unless manual is set  |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| 3       | trim    | trim (3:0)                       | read, write | 8     | 0 to 15, refused unless manual is set |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| 4       | icp     | icp (4:0)                        | read, write | 12    | 1 to 31, refused unless manual is set |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| 5       | status  | locked (0), cal_fail (1),        | read, write | 0     | Any write clears refused              |
|         |         | trim_fail (2), state (5:3),      |             |       |                                       |
|         |         | refused (6)                      |             |       |                                       |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+
| 6       | gain    | Δcount (13:0)                    | read        | 0     | Writes refused                        |
+---------+---------+----------------------------------+-------------+-------+---------------------------------------+

A refused write sets the refused bit and changes nothing else, and a write to
address 7 is refused as well. The bit stays set until the status register is
written. fallback and manual are taken while enable is low and when the
controller leaves OFF. Once manual mode is in force, the written band, trim
and icp apply at once, the controller goes from BIAS straight to ACQUIRE, and
a ratio write is applied directly. Otherwise a ratio write is kept pending
until the sequence takes it (section 6.2).

5. Operating conditions
=======================

The operating conditions are listed below.

+------------------------+------------------------------+----------------------------------------------+
| Parameter              | Value                        | Note                                         |
+========================+==============================+==============================================+
| Supply vdd             | 1.71 to 1.89 V               | 1.8 V ±5 %                                   |
+------------------------+------------------------------+----------------------------------------------+
| Temperature            | −40 to 125 °C                |                                              |
+------------------------+------------------------------+----------------------------------------------+
| Reference fref         | 62.5 MHz                     |                                              |
+------------------------+------------------------------+----------------------------------------------+
| Ratio N                | 8, 10, 12, 14, 16            | Counter modulus M = N/2 after divide_by_two  |
+------------------------+------------------------------+----------------------------------------------+
| Output frequency       | 500, 625, 750, 875, 1000 MHz | N × fref                                     |
+------------------------+------------------------------+----------------------------------------------+
| Control window vctrl   | 0.90 to 1.25 V               |                                              |
+------------------------+------------------------------+----------------------------------------------+
| Preset levels at 1.8 V | 0.95, 1.075, 1.20 V          | From a ladder on vdd, so they scale with vdd |
+------------------------+------------------------------+----------------------------------------------+

Levels 0 and 2 lie 50 mV inside the control window at 1.8 V. The ladder gives
0.9492, 1.0742 and 1.1992 V at tt, 0.9019 to 1.1394 V at 1.71 V and 0.9966 to
1.2590 V at 1.89 V (bias cell, schematic, printed by the pumpref and model
benches and recorded in the design notes, section 3.9).

The sign-off judges five corners, tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V,
125 °C, passives high), ff_cold (ff, 1.89 V, −40 °C, passives low), and the
skewed sf and fs at 1.8 V and 27 °C. The closed loop and the project's block
rows run at tt, ss_hot and ff_cold only, and the rows with 10 mismatch samples
(duty and spur) at tt only. The oscillator rows and ring_top_band run at −40
and 125 °C at every corner, and the logic rows have no corner.

The blocks' shortest benches were also run outside the sign-off (`make
crossings`, schematic ring) at ss −40 °C 1.71 V, ff 125 °C 1.71 V, and ss and
ff with the passives at the opposite extreme. pumpref, regulator, divider and
supply met their rows at all four, the comparator failed at ss −40 °C
(section 11), and the oscillator bench and the model's bandwidth were not run
there.

6. Sequences
============

6.1 Enable to lock
------------------

Setting enable in the control register starts calibration from OFF. The
states and their fixed lengths are listed below.

+------+----------+--------------------------------------------------------------------------------------------------+
| Code | State    | Action and length in ref cycles                                                                  |
+======+==========+==================================================================================================+
| 0    | OFF      | Everything off, codes at reset (band 0, trim 8, icp 12, N = 16), left one cycle after enable     |
+------+----------+--------------------------------------------------------------------------------------------------+
| 1    | BIAS     | Bias and regulator on, preset high at level 1 so that C1 charges, 256 cycles                     |
+------+----------+--------------------------------------------------------------------------------------------------+
| 2    | BAND     | Binary search at level 1, three trials of 16 settling and 64 counting, then the last two bands   |
|      |          | over 1024 after 96 settling                                                                      |
+------+----------+--------------------------------------------------------------------------------------------------+
| 3    | CHECK    | Counts at levels 0 and 2, each 1024 after 96 settling, acceptance or a walk to the next band,    |
|      |          | icp from a 16-cycle division                                                                     |
+------+----------+--------------------------------------------------------------------------------------------------+
| 4    | ACQUIRE  | Preset released, pump on, lock after four 256-cycle windows within ±1 count, BAND again after    |
|      |          | 2048 without lock                                                                                |
+------+----------+--------------------------------------------------------------------------------------------------+
| 5    | TRIM     | Crossing code in each swap state at 32 cycles a code, rounded mean, trim_fail keeps code 8       |
+------+----------+--------------------------------------------------------------------------------------------------+
| 6    | LOCKED   | Lock detector running, BAND again at a window beyond ±2 counts                                   |
+------+----------+--------------------------------------------------------------------------------------------------+
| 7    | CAL_FAIL | No band accepted, the nearest band kept with the loop closed                                     |
+------+----------+--------------------------------------------------------------------------------------------------+

A calibration runs BIAS, BAND, CHECK, ACQUIRE, TRIM, CHECK, ACQUIRE and
LOCKED. The second CHECK counts at the trim code that stays, because the trim
moves the frequency by −31 to +15 % at tt (the design notes, section 7.6). In
fallback mode the calibration runs BIAS, BAND, CHECK, ACQUIRE and LOCKED.

In the logic bench a calibration at N = 16 takes 9,620 ref cycles (154 µs),
and 6,045 cycles (96.7 µs) in fallback. In the behavioural loop with the
controller, in fallback at N = 12, enable to lock takes 100.8 µs at tt, and
96.7 to 100.8 µs at the other corners where a band is accepted (model bench).
On the whole umaring on transistors at tt, with the controller in manual mode
at the preset codes, locked rose at ref cycle 1,299 after reset release
(20.78 µs), the earliest that BIAS and four lock windows allow (make
cosim-loop, run outside the sign-off).

6.2 Ratio change
----------------

A write of the ratio register while LOCKED is the DVFS sequence, which runs
as follows.

1. locked falls within two ref cycles of the write.
2. The level-0 and level-2 counts of the last CHECK are rescaled to the new N,
   and the band is held only if the new target lies between them with 2 % to
   spare.
3. With the band held, icp becomes round(icp × N_new/N_old), halves up and
   clamped to 1 to 31, from a 16-cycle division. The new modulus and icp then
   reach the counter and pump on a falling edge of ref, the controller
   returns to ACQUIRE, and the lock detector's windows restart.
4. Lock needs four good windows, so locked rises no earlier than 1,024 ref
   cycles (16.4 µs) after the restart, however fast the loop settles. Without
   lock within 2048 cycles the band search runs.
5. When the band cannot be held, the new modulus is applied and the band search
   runs at once.

A ratio write in any other state is kept and applied on entry to BAND or
LOCKED, and one in CAL_FAIL restarts BAND. The logic bench checks the held
band and scaled icp (cases ratio_12_to_14 and ratio_14_to_12), the walk from 8
to 14 (ratio_walk_8_to_14) and the band search after 2048 cycles
(ratio_held_band_short).

The timings of the behavioural loop with the controller are listed below
(model bench in the CI run of this revision, fallback, up from N = 12 to 14 and down again). A lock time runs
from the write to the rise of locked, and a settling time to the output
frequency within 0.1 % of its target.

+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| Corner  | Up, lock (µs) | Up, 0.1 % (µs) | Down, lock (µs) | Down, 0.1 % (µs) | Band held, up / down             |
+=========+===============+================+=================+==================+==================================+
| tt      | 16.76         | 2.51           | 16.76           | 2.60             | yes / yes (band 2, icp 14 to 16) |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| ss_hot  | none          | none           | none            | none             | no step, CAL_FAIL at N = 12      |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| ff_cold | 16.76         | 2.05           | 16.76           | 2.13             | yes / yes (band 6, icp 16 to 19) |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| sf      | 16.76         | 2.49           | 16.76           | 2.62             | yes / yes (band 3, icp 15 to 18) |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| fs      | 16.76         | 2.48           | 16.76           | 2.57             | yes / yes (band 1, icp 14 to 16) |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+

The specification's relock row is judged by the model bench without the
controller, band held from 12 to 14 and icp scaled by 14/12 at the write. It
settles within 2.17 µs at tt, the worst of four corners in the CI run. At
ss_hot no band is accepted at N = 12, so no band is held and no time is given.

7. Electrical characteristics
=============================

Every figure below comes from the clean-clone CI run of this revision, from
signoff/umaring.toml except ring_top_band, which comes from signoff/ring.toml.
The source is one of model (the model fitted to the extracted ring), estimate
(the model's estimate from simulated sensitivities and device noise, on the
extracted ring), transistors (schematic blocks with the extracted ring),
schematic (schematic blocks alone), drawn ring (extracted, alone) and RTL.
Every open row stands in the pending list.

The rows of the specification's limits files are listed below.

+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| Row                 | Limit       | Worst (corner)             | Bench, run       | Source            | Status     |
+=====================+=============+============================+==================+===================+============+
| lock_typical        | ≤ 150 ps    | 1.25 ps (tt)               | loop, settling   | model             | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| lock_corners        | ≤ 150 ps    | 1.25 ps (tt, ss_hot,       | loop, settling   | model             | met        |
|                     |             | ff_cold)                   |                  |                   |            |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| power               | ≤ 14 mW     | 2.973 mW (tt)              | loop, transistor | transistors       | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| model_agreement     | ≤ 20 %      | 22.89 % (ss_hot)           | loop, both       | model,            | open       |
|                     |             |                            |                  | transistors       |            |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| logic_bench         | ≤ 0         | 0                          | logic            | RTL               | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| logic_cases         | ≥ 8         | 24                         | logic            | RTL               | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| logic_reset         | ≤ 0         | 0                          | logic, reset     | RTL               | met        |
|                     |             |                            | test             |                   |            |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| flow_setup          | ≥ 0 ns      | 0.285 ns (slow view)       | flow             | routed controller | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| flow_hold           | ≥ 0 ns      | 0.099 ns (fast view)       | flow             | routed controller | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| flow_routing        | ≤ 0         | 0                          | flow             | routed controller | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| trim_accuracy       | ≤ 1.5 %     | 1.147 % (tt sample 6)      | duty             | transistors       | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| trim_reach          | ≤ 0         | 0 (every sample)           | duty             | transistors       | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| jitter_trim         | ≤ 12 ps rms | 9.014 ps (sf)              | model            | estimate          | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| jitter_fallback     | ≤ 16 ps rms | 9.027 ps (sf)              | model            | estimate          | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| bandwidth_low       | ≥ 1.5 MHz   | 2.169 MHz (ff_cold)        | model            | model             | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| bandwidth_high      | ≤ 4 MHz     | 2.471 MHz (ss_hot)         | model            | model             | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| phase_margin        | ≥ 50°       | 65.63° (ss_hot)            | model            | model             | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| relock              | ≤ 10 µs     | 2.17 µs (tt), none at      | model            | model             | open       |
|                     |             | ss_hot                     |                  |                   |            |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| jitter_trim_stretch | ≤ 10 ps rms | 9.014 ps (sf)              | model            | estimate          | stretch,   |
|                     |             |                            |                  |                   | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| trim_noise_gain     | ≥ 5 dB      | −0.79 dB (sf)              | model            | estimate          | stretch,   |
|                     |             |                            |                  |                   | missed     |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| range_low           | ≤ 500 MHz   | 470.9 MHz (ff_cold, −40    | osc              | transistors       | met        |
|                     |             | °C)                        |                  |                   |            |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| range_high          | ≥ 1000 MHz  | 913.4 MHz (ss_hot, 125 °C) | osc              | transistors       | open       |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| band_overlap        | ≥ 10 %      | 32.94 % (ff_cold, 125 °C)  | osc              | transistors       | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| supply_shift        | ≤ 0.5 %     | 0.2672 % (ff_cold)         | supply           | transistors       | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| reference_spur      | ≤ −32 dBc   | −71.57 dBc (tt sample 2)   | spur             | transistors       | met        |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+
| ring_top_band       | ≥ 1021 MHz  | 825.3 MHz (ss_hot, 125 °C) | ring (ring.toml) | drawn ring        | open       |
+---------------------+-------------+----------------------------+------------------+-------------------+------------+

The rows that the project adds for the design review's findings are listed
below, from the same run.

+----------------------+----------+-------------------------+------------------+-------------+--------+
| Row                  | Limit    | Worst (corner)          | Bench, run       | Source      | Status |
+======================+==========+=========================+==================+=============+========+
| loop_count           | ≤ 0      | 0 (tt, ss_hot, ff_cold) | loop, transistor | transistors | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| loop_correction      | ≥ 1      | 1 (tt, ss_hot, ff_cold) | loop, transistor | transistors | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| ratio_coverage       | ≤ 0      | 3 (ss_hot)              | model            | model       | open   |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| comparator_decisions | ≤ 0      | 0 (tt, ss_hot, ff_cold) | comparator       | schematic   | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| divider_count        | ≤ 0      | 0 (tt, ss_hot, ff_cold) | divider          | transistors | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| regulator_bandwidth  | ≥ 50 MHz | 62.19 MHz (ss_hot)      | regulator        | transistors | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| regulator_margin     | ≥ 60°    | 64.22° (ff_cold)        | regulator        | transistors | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| regulator_rejection  | ≥ 40 dB  | 47.87 dB (ff_cold)      | regulator        | transistors | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| pump_reference       | ≤ 5 %    | 0.6544 % (tt)           | pumpref          | schematic   | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| pump_matching        | ≤ 5 %    | 0.7989 % (ss_hot)       | pumpref          | schematic   | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+
| pfd_pulse            | ≥ 250 ps | 418.2 ps (ff_cold)      | pumpref          | schematic   | met    |
+----------------------+----------+-------------------------+------------------+-------------+--------+

The open analog rows share one cause, the ring's speed. The extracted ring
keeps 0.87 to 0.91 of the schematic's speed, so at ss_hot band 0 reaches only
846.9 MHz at the level-2 preset and no band is accepted at N = 12, 14 or 16.
The loop there locks on band 0 with cal_fail set, at vctrl 1.281 V, above the
window, and its two runs differ by 22.89 % on the step times, against 6.84 %
at tt and 11.84 % at ff_cold in single-corner runs of the loop bench. At
ff_cold N = 8 has no band, because band 7 runs at 537.5 MHz at the level-0
preset. The ring alone misses ring_top_band at 4 of its 10 points (tt 125 °C
1006.6 MHz, ss_hot −40 °C 1004.5 MHz, ss_hot 125 °C 825.3 MHz, fs 125 °C
907.8 MHz).

8. Power and area
=================

8.1 Power
---------

Only the total power of the locked loop is measured, 2.973 mW at tt and 1 GHz
(loop bench, transistor run, schematic blocks and extracted ring). It is the
mean current from vdd between the first and last ref edges of the run, times
vdd, so it also holds the two kit inverters that drive ref in the bench. It
covers every analog block with the duty detector off and leaves out the
controller, which is not in the run. The controller's power, 4.04 mW, is the
OpenROAD flow's estimate at tt with its inputs at 0.1 transitions a ref cycle
and fb at its 166.7 MHz constraint rate (flow bench), so it overstates the
controller in lock, where fb runs at 62.5 MHz. No analog block's power is
measured alone, and the architecture's budget by block is listed below beside
the measured figures.

+---------------+----------+-----------+----------+------------------+------------+----------+---------------+-------+
|               | Ring     | Regulator | Bias     | Restore,         | PFD, pump, | Duty     | Controller    | Total |
|               |          |           |          | divider, counter | filter     | detector |               |       |
+===============+==========+===========+==========+==================+============+==========+===============+=======+
| Budget (mW)   | 1.5      | 0.6       | 0.2      | 1.8              | 0.2        | 0.05     | 0.3           | 4.7   |
+---------------+----------+-----------+----------+------------------+------------+----------+---------------+-------+
| Measured (mW) | in total | in total  | in total | in total         | in total   | off      | 4.04, flow    | 2.973 |
|               |          |           |          |                  |            |          | estimate      |       |
+---------------+----------+-----------+----------+------------------+------------+----------+---------------+-------+

8.2 Area
--------

The ring's area is that of its layout (`make layout`). The other analog
blocks are not drawn, so their area is estimated as the sum of W × L of their
MOS devices, resistors and MIM capacitors, times 8.1, the drawn ring's own
ratio of layout to device area (9,537.5 µm² over 1,181 µm²). The loop
filter's C1 and C2 are counted at their plate area, because the architecture
places C1 over other blocks where it can. The factor comes from a ring drawn
in single-finger units with long node buses, so it likely overstates blocks
of a few wide devices, such as the regulator's pass device and MOS
capacitors, and the device area is a lower bound. The area by block is listed
below against the architecture's budget. The total device area leaves out the
controller.

+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Block (cells)                         | Device area (µm²) | Area (µm²) | Basis                     | Budget (µm²) |
+=======================================+===================+============+===========================+==============+
| Ring (ring)                           | 1,181             | 9,537.5    | drawn                     | 2,500        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Regulator and decoupling (regulator)  | 2,161             | 17,500     | estimate                  | 3,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Bias and pump reference (bias)        | 2,272             | 18,400     | estimate                  | 1,200        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| level_restore, divide_by_two, counter | 87                | 710        | estimate                  | 1,200        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| pfd, charge_pump, loop_filter         | 44,544            | 52,700     | estimate                  | 45,000       |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| duty_detector                         | 339               | 2,740      | estimate                  | 1,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Controller, synthesis at tt           |                   | 25,371     | Yosys cell area           | 8,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Controller, flow                      |                   | 33,871     | OpenROAD, cells with taps | 8,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Total with the synthesis figure       | 50,584            | 127,000    | estimate                  | 62,000       |
+---------------------------------------+-------------------+------------+---------------------------+--------------+

By this estimate the IP is about twice its area budget. The controller, the
bias cell's 98 resistor units and two 0.8 pF capacitors, and the regulator's
13 pF of pass-gate compensation are the largest overruns, and the
controller's stands in the pending list (controller_area).

9. Trim, c0 and noise
=====================

9.1 c0 before and after trim
----------------------------

The model bench gives c0 of p1 on the drawn ring, extracted, at the code of
c0's null (trim) and at the reset code (fallback), with the free-running
ring's phase noise at 100 kHz in two forms, from c0 and Γrms and from each
device's effective ISF Γ(x)·α(x). These figures from the CI run are listed
below as trim / fallback. The noise and jitter are estimates from simulated
sensitivities and device noise.

+---------+------+-----------------+-----------------------+------------------------+--------------+-----------------+
| Corner  | Code | c0 of p1        | L(100 kHz), c0 and    | L(100 kHz), effective  | pn_gain (dB) | Jitter (ps rms) |
|         |      |                 | Γrms (dBc/Hz)         | (dBc/Hz)               |              |                 |
+=========+======+=================+=======================+========================+==============+=================+
| tt      | 6    | −0.013 / −0.078 | −81.5 / −81.2         | −74.2 / −73.7          | 0.53         | 8.53 / 8.53     |
+---------+------+-----------------+-----------------------+------------------------+--------------+-----------------+
| ss_hot  | 3    | −0.002 / −0.160 | −81.8 / −80.4         | −74.0 / −72.6          | 1.37         | 6.55 / 6.69     |
+---------+------+-----------------+-----------------------+------------------------+--------------+-----------------+
| ff_cold | 7    | +0.012 / −0.022 | −84.2 / −84.0         | −74.8 / −74.3          | 0.44         | 6.89 / 6.89     |
+---------+------+-----------------+-----------------------+------------------------+--------------+-----------------+
| sf      | 12   | −0.016 / +0.115 | −81.3 / −80.5         | −73.0 / −73.8          | −0.79        | 9.01 / 9.03     |
+---------+------+-----------------+-----------------------+------------------------+--------------+-----------------+
| fs      | 3    | +0.009 / −0.165 | −82.8 / −80.5         | −76.1 / −73.9          | 2.25         | 7.89 / 7.92     |
+---------+------+-----------------+-----------------------+------------------------+--------------+-----------------+

The trim brings c0 of p1 within 0.016 of zero at every corner, from as much
as 0.165 at the reset code, but it does not null flicker upconversion. The
NMOS devices' flicker noise dominates, and their own effective DC term stays
near −0.3 whatever the PMOS trim does, because an NMOS conducts only while its
node falls. The effective form lies 7 to 9 dB above the other, the trim moves
it by 2.3 dB at most and the wrong way at sf, and the loop jitter is the same
both ways within 0.14 ps.

The trim sweep (`make trim-sweep`) places c0's null by DC injection beside the
duty bench's searched code. It ran on the schematic ring with the regulator's
first pass device, before the ring was drawn, and put c0's null at codes 6.69
(tt), 12.47 (sf), 3.59 (fs), 4.44 (ss_hot) and 8.31 (ff_cold). The searched
code lies within one code of it at tt, sf and fs, and 3.6 and 3.3 codes from
it at ss_hot and ff_cold.

9.2 Jitter and phase noise by source
------------------------------------

The jitter from 10 kHz to 31.25 MHz at 1 GHz by source, at the worst corner
(sf) with the trim on, is listed below against the architecture's budget
(model bench, CI run, extracted ring). It is an estimate from simulated
sensitivities and device noise. Sources add as powers, and the ring enters in
the worse of its two forms.

+--------------------------+-----------------+------------------------------------+
| Source                   | Jitter (ps rms) | Budget, trim on (ps rms)           |
+==========================+=================+====================================+
| ring                     | 2.21            | 5.5                                |
+--------------------------+-----------------+------------------------------------+
| regulator                | 6.49            | 5.5                                |
+--------------------------+-----------------+------------------------------------+
| resistor                 | 4.28            | 4.5                                |
+--------------------------+-----------------+------------------------------------+
| pump                     | 3.80            | 3, with PFD, divider and reference |
+--------------------------+-----------------+------------------------------------+
| bias                     | 1.23            | 2                                  |
+--------------------------+-----------------+------------------------------------+
| divider, assumed floor   | 0.20            | in the pump's line                 |
+--------------------------+-----------------+------------------------------------+
| reference, assumed floor | 0.20            | in the pump's line                 |
+--------------------------+-----------------+------------------------------------+
| total                    | 9.01            | 9.7                                |
+--------------------------+-----------------+------------------------------------+

In fallback the total at sf is 9.027 ps. Its breakdown by source is given
only as the right half of the phase-noise plot (section 10). The regulator is
above its budget, and the ring is well inside its own.

10. Plots
=========

The plots are placed below with their runs.

.. figure:: plots/tuning_tt.png

   Every band at the measured preset levels, trim 8, tt (loop bench, CI run,
   extracted ring). The plot's title still reads schematic.

.. figure:: plots/lock_tt.png

   vctrl and t_fb − t_ref of the settling run at N = 16, tt, with the 0.5 ns
   reference step (loop bench, CI run, model fitted to the extracted ring).

.. figure:: plots/phase_noise.png

   Phase noise by source at sf, trim on and fallback (model bench, CI run,
   estimate from simulated sensitivities and device noise, extracted ring).

.. figure:: plots/ring_layout.png

   The drawn ring (`make layout-plot`, from the GDS that `make layout`
   builds).

11. Blocks
==========

Each block is described below with its weak points, and the names in
parentheses are the entries of the pending list that hold them.

**pfd.** A NAND-based tri-state detector whose reset path adds three weak
inverters with 2 fF loads to the flip-flops' own clear delay. Its least pulse
is 418.2 ps at ff_cold against 250 ps (pumpref bench, schematic). With the
whole delay chain removed the pulse was still 316 ps at tt, so the chain has
little authority. With fb high under the counter's reset the fb flip-flop has
a second DC state with dn set, which the transistor run clears with initial
conditions (the design notes, sections 1.8 and 5.4).

**charge_pump.** Current steering into vctrl or a dump node held at vctrl by
a unity-gain buffer, with a 5-bit code of 0.625 µA units. Icp·R lies 0.6544 %
from nominal at tt and up and down match within 0.7989 % (pumpref bench,
schematic), and it leaves −0.30 to −0.48 fC a cycle on vctrl (the design
notes, section 4.4). It is the third jitter source (3.80 ps at sf), a figure
that rests on an assumed conducting time of 1 ns a cycle.

**loop_filter.** Four res_high_po units in series with C1 (four plates of
21.2 pF), and C2 (2.1 pF) across both, which the behavioural loop's fit at tt
reads as 8.48 kΩ, 85.1 pF and 2.10 pF (the model README, section 5). A native
3.3 V NMOS ties vctrl to vpreset. It leaves vctrl 3.3 mV (tt) to 6.5 mV
(ss_hot) from vpreset after 96 cycles against 2 mV, and the transistor run
from power-up that would judge this (design review R9) is not built.

**bias.** A beta multiplier of 7 µA at tt (5 to 12 µA over corners), a
72-unit res_high_po ladder from vdd buffered onto vpreset, and the pump
reference, a ladder voltage across 20 units of the filter's resistor, so Icp·R
follows vdd alone. Because the ladder follows vdd, level 2 reaches 1.2590 V at
1.89 V, above the window, and level 0 sits 2 mV above its floor at 1.71 V. A
bandgap would mend it but is not a block of this design (preset_window).

**regulator.** A five-transistor OTA with an NMOS pair drives a PMOS pass
device of 820 µm by 0.18 µm, with the dominant pole on the pass gate (about
13 pF) and about 2 pF on vreg. It meets its rows (section 7), but it is the
largest jitter source (6.49 ps at sf), above its 5.5 ps budget,
and the loop bench's settling run still takes its pole from a diode stand-in
(loop_regulator_pole).

**ring.** Three lvt inverter stages on vreg with a 22 µm base pull-up, trim
fingers of 5 µm units behind switches four times their width, and band
capacitors of 1, 2 and 4 units behind transmission gates on every node. The drawn ring is DRC clean,
matches 89 devices and 12 ports in LVS, and carries 39, 43 and 44 fF of wiring
on p1, p2 and p3. The fingers' gates load every node, so the extracted ring
reaches only 913.4 MHz at ss_hot and 125 °C, and with wire resistance extracted
as well the ring alone falls to 679.9 MHz there. Four ring attempts and four
floorplans are recorded (range_high, ring_top_band).

**level_restore.** An AC-coupled, self-biased inverter (72 fF MIM capacitor,
50 kΩ res_high_po bias) and two inverters restore the ring's swing to 1.8 V,
loading p1 with 9.4 fF. The divider bench counts through it without error at
tt, ss_hot and ff_cold. At ss_hot it dropped edges from a 4.0 GHz stand-in, a
frequency the ring cannot reach there. Its output duty is not a row of the
sign-off.

**divide_by_two.** A TSPC toggle stage whose reset holds the output low with
the clock stopped. With level_restore and the counter it counts exactly from
the ring at band 0 with vctrl at vdd, the highest frequency the loop can reach,
at tt, ss_hot and ff_cold (transistors) and at the four crossings (schematic
ring). Like every block but the ring, it is not yet drawn.

**counter.** Modulus 4 to 8, loading 8 − M at terminal count so that a modulus
change never gives a runt cycle, with the first fb edge exactly M clocks after
reset. Only ndiv2 to ndiv0 are decoded, since M = 8 is the one legal code with
ndiv3 set, so an illegal code would alias. The ratio register refuses every
such code, and the counter's reset is not driven by the controller.

**duty_detector.** An inverted copy of p1 from a scaled ring stage, an input
swap ahead of 25 kΩ averaging filters, a PMOS lvt preamplifier and a
StrongARM latch, settling in 4 reference cycles. The duty bench leaves at most
1.147 % of error with no trim_fail in 10 samples at tt. Its null lies 3.6 and 3.3 codes from c0's
null at ss_hot and ff_cold, and at ss −40 °C and 1.71 V it gives 15 wrong
decisions, all with swap high, from more than 3 mV of systematic offset that
the swap switches' rectification likely causes (trim_tracking_ss_ff,
crossing_comparator_ss_cold).

**controller.** Synthesisable SystemVerilog on ref with a Gray-coded fb
counter, one shared window counter and serial divider, and the band search,
gain check, trim search, ratio step and lock detector. The logic bench passes
24 cases with no failure, and the reset test leaves no unknown output. Yosys
gives 2,909 cells and 25,371 µm² (422 flip-flops), about three times the
budget, with gain_check the largest part at about 7,200 µm². Through the
OpenROAD flow it takes 33,871 µm² of cells with well taps (4,422 cells at
46.5 % of a 72,835 µm² core), with 0.285 ns of setup slack at the slow view,
0.099 ns of hold slack at the fast view and no routing or antenna violation,
and the logic bench passes all 24 cases on the routed netlist (flow bench).
Its area is four times the budget and stays open (controller_area).
