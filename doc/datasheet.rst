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
(signoff/umaring.toml), the run that the README's results give.

+-------------------------------------------+-------------------------------+----------------------------------------+
| Figure                                    | Value                         | Run and source                         |
+===========================================+===============================+========================================+
| Range reached at every corner             | 453.7 to 1130 MHz             | osc bench, extracted ring              |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Jitter at 1 GHz, trim on and fallback     | 7.573 and 7.573 ps rms (sf)   | noise bench, estimate, extracted ring  |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Closed-loop bandwidth, least phase margin | 2.126 to 2.923 MHz, 65.06°    | model bench, model, extracted ring     |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Reference spur                            | −68.62 dBc (tt sample 5)      | spur bench, schematic blocks,          |
|                                           |                               | extracted ring                         |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Power at 1 GHz, locked                    | 3.516 mW (tt)                 | loop bench, transistor run, extracted  |
|                                           |                               | ring                                   |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Relock to 0.1 %, N = 12 to 14             | 2.588 µs (ss_hot)             | model bench, behavioural loop          |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Calibration from enable, N = 16           | 9,620 ref cycles (154 µs)     | logic bench, RTL                       |
+-------------------------------------------+-------------------------------+----------------------------------------+
| Drawn ring area                           | 13,142 µm² (210.2 × 62.5 µm)  | drawn ring (make layout)               |
+-------------------------------------------+-------------------------------+----------------------------------------+

2. Block diagram
================

The signal path and the controller's connections are shown below. The
controller's enable also reaches the regulator, and level reaches the bias
cell's preset level select.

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
| icp0 to icp4   | in        | ref falling  | vdd    | icp[4:0]             | Icp = icp × iref/8 (1.16 µA at tt),    |
|                |           |              |        |                      | reset 12                               |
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
| vctrl          | analog    | analog       | analog |                      | Window 0.90 V to vdd − 0.37 V, not to  |
|                |           |              |        |                      | be loaded                              |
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
| Control window vctrl   | 0.90 V to vdd − 0.37 V       | 1.34 V at 1.71 V, 1.52 V at 1.89 V           |
+------------------------+------------------------------+----------------------------------------------+
| Preset levels at tt    | 0.918, 1.158, 1.398 V        | Level 2 a fixed drop below vdd, level 0 not  |
|                        |                              | scaled with vdd                              |
+------------------------+------------------------------+----------------------------------------------+

The levels that the bias cell gives at each corner's own supply are listed
below (model bench in the CI run of this revision, schematic bias), and the
drop is the corner's vdd less level 2. The margins are the distances of
levels 0 and 2 inside the window that the pump and the regulator give at that
corner, the least over 1.71 V, the corner's own supply and 1.89 V (preset
bench in the same run, rows preset_level0_margin and preset_level2_margin,
at least 30 mV). Row preset_drop takes the largest drop over the three
supplies, at most 0.45 V, and reads 0.422 V at worst (fs).

+---------+---------+---------+---------+----------+---------------------+---------------------+
| Corner  | Level 0 | Level 1 | Level 2 | Drop (V) | Level-0 margin (mV) | Level-2 margin (mV) |
+=========+=========+=========+=========+==========+=====================+=====================+
| tt      | 0.918   | 1.158   | 1.398   | 0.402    | 57.7                | 113.5               |
+---------+---------+---------+---------+----------+---------------------+---------------------+
| ss_hot  | 0.923   | 1.114   | 1.306   | 0.404    | 45.2                | 106.5               |
+---------+---------+---------+---------+----------+---------------------+---------------------+
| ff_cold | 0.920   | 1.203   | 1.486   | 0.404    | 65.9                | 113.4               |
+---------+---------+---------+---------+----------+---------------------+---------------------+
| sf      | 0.878   | 1.147   | 1.417   | 0.383    | 53.4                | 62.4                |
+---------+---------+---------+---------+----------+---------------------+---------------------+
| fs      | 0.958   | 1.169   | 1.380   | 0.420    | 68.0                | 120.9               |
+---------+---------+---------+---------+----------+---------------------+---------------------+

The sign-off judges five corners, tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V,
125 °C, passives high), ff_cold (ff, 1.89 V, −40 °C, passives low), and the
skewed sf and fs at 1.8 V and 27 °C. The closed loop and the project's block
rows run at tt, ss_hot and ff_cold only, and the rows with 10 mismatch samples
(duty and spur) at tt only. The oscillator rows and ring_top_band run at −40
and 125 °C at every corner, and the logic rows have no corner.

The blocks' shortest benches and the model and noise benches were also run
outside the sign-off (`make crossings`, without mismatch) at ss −40 °C
1.71 V, ff 125 °C 1.71 V, and ss and ff with the passives at the opposite
extreme, on the revision before the detector's first filter section moved
ahead of its swap, and not again since. Every row was met there except the
level-2 preset's depth below the window's top at ff, 125 °C and low passives
(22.04 mV against 30 mV) and the two stretch rows (section 9).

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
|      |          | icp from a 16-cycle division, once more at code 8 after a refusal at a trimmed code              |
+------+----------+--------------------------------------------------------------------------------------------------+
| 4    | ACQUIRE  | Preset released, pump on, lock after four 256-cycle windows within ±1 count, BAND again after    |
|      |          | 2048 without lock                                                                                |
+------+----------+--------------------------------------------------------------------------------------------------+
| 5    | TRIM     | Crossing code in each swap state at 32 cycles a code, rounded mean, trim_fail keeps code 8       |
+------+----------+--------------------------------------------------------------------------------------------------+
| 6    | LOCKED   | Lock detector running, BAND again at a window beyond ±2 counts                                   |
+------+----------+--------------------------------------------------------------------------------------------------+
| 7    | CAL_FAIL | No band accepted at code 8, the nearest band kept with the loop closed                           |
+------+----------+--------------------------------------------------------------------------------------------------+

A calibration runs BIAS, BAND, CHECK, ACQUIRE, TRIM, CHECK, ACQUIRE and
LOCKED. The second CHECK counts at the trim code that stays, because the trim
moves the frequency by −31 to +15 % at tt (the design notes, section 7.6). In
fallback mode the calibration runs BIAS, BAND, CHECK, ACQUIRE and LOCKED.

The trim slows the drawn ring by about 3 % a code, so a searched code below 8
can leave the band accepted at code 8 short at level 2. When CHECK refuses a
trimmed code, its walk has already tried every band that could accept it,
because the bands are ordered in frequency. The controller then returns to
code 8, sets trim_fail, and runs CHECK once more from the band kept, which
then goes to ACQUIRE and LOCKED at code 8. CAL_FAIL follows only a refusal at
code 8. At ss_hot and N = 16 band 0 counts 1039 at level 2 at code 4 against
the 1045 that acceptance needs, and 1156 at code 8 (make band-codes
CORNER=ss_hot, extracted ring), so a search that returns code 4 or lower
ends at code 8 with trim_fail set. The same path is taken after a ratio step
whose band search finds no band for the trimmed code.

In the logic bench a calibration at N = 16 takes 9,620 ref cycles (154 µs),
6,045 cycles (96.7 µs) in fallback, and 11,886 cycles (190 µs) when CHECK
refuses the searched code 4 at ss_hot (case second_check_refused). In the behavioural loop with the
controller, in fallback at N = 12, enable to lock takes 100.8 µs at tt, and
82.9 to 100.8 µs over the five corners (model bench).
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
| tt      | 16.76         | 2.41           | 16.76           | 2.55             | yes / yes (band 4, icp 9 to 11)  |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| ss_hot  | 16.76         | 2.92           | 16.76           | 3.07             | yes / yes (band 1, icp 11 to 13) |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| ff_cold | 16.76         | 2.00           | 16.76           | 2.05             | yes / yes (band 7, icp 8 to 9)   |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| sf      | 16.76         | 2.44           | 16.76           | 2.52             | yes / yes (band 4, icp 8 to 9)   |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+
| fs      | 16.76         | 2.42           | 16.76           | 2.54             | yes / yes (band 3, icp 10 to 12) |
+---------+---------------+----------------+-----------------+------------------+----------------------------------+

The specification's relock row is judged by the model bench without the
controller, band held from 12 to 14 and icp scaled by 14/12 at the write. It
settles within 2.588 µs at ss_hot, the worst of the five corners in the CI
run (model).

7. Electrical characteristics
=============================

Every figure below comes from the clean-clone CI run of this revision, from
signoff/umaring.toml except ring_top_band, which comes from signoff/ring.toml.
The source is one of model (the model fitted to the extracted ring), estimate
(the model's estimate from simulated sensitivities and device noise, on the
extracted ring), transistors (schematic blocks with the extracted ring),
schematic (schematic blocks alone), drawn ring (extracted, alone), RTL and
routed controller (the flow's netlist). Every open row stands in the pending
list.

The rows of the specification's limits files are listed below.

+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| Row                 | Limit       | Worst (corner)              | Bench, run        | Source             | Status          |
+=====================+=============+=============================+===================+====================+=================+
| lock_typical        | ≤ 150 ps    | 60.45 ps (tt)               | loop, settling    | schematic pump     | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| lock_corners        | ≤ 150 ps    | 81.62 ps (ss_hot)           | loop, settling    | schematic pump     | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| power               | ≤ 14 mW     | 3.516 mW (tt)               | loop, transistor  | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| model_agreement     | ≤ 20 %      | 15.40 % (tt)                | loop, both        | model, transistors | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| logic_bench         | ≤ 0         | 0                           | logic             | RTL                | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| logic_cases         | ≥ 8         | 25                          | logic             | RTL                | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| logic_reset         | ≤ 0         | 0                           | logic, reset test | RTL                | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| flow_setup          | ≥ 0 ns      | 0.309 ns                    | flow              | routed controller  | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| flow_hold           | ≥ 0 ns      | 0.117 ns                    | flow              | routed controller  | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| flow_routing        | ≤ 0         | 0                           | flow              | routed controller  | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| trim_accuracy       | ≤ 1.5 %     | 0.550 % (tt sample 2)       | duty              | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| trim_reach          | ≤ 0         | 0 (every sample)            | duty              | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| jitter_trim         | ≤ 12 ps rms | 7.573 ps (sf)               | noise             | estimate           | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| jitter_fallback     | ≤ 16 ps rms | 7.573 ps (sf)               | noise             | estimate           | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| trim_tracking       | ≤ 1 code    | 1.174 codes (ff_cold)       | noise             | estimate           | open            |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| bandwidth_low       | ≥ 1.5 MHz   | 2.126 MHz (ss_hot)          | model             | model              | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| bandwidth_high      | ≤ 4 MHz     | 2.923 MHz (sf)              | model             | model              | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| phase_margin        | ≥ 50°       | 65.06° (ss_hot)             | model             | model              | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| relock              | ≤ 10 µs     | 2.588 µs (ss_hot)           | model             | model              | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| jitter_trim_stretch | ≤ 10 ps rms | 7.573 ps (sf)               | noise             | estimate           | stretch, met    |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| trim_noise_gain     | ≥ 5 dB      | −0.11 dB (fs)               | noise             | estimate           | stretch, missed |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| range_low           | ≤ 500 MHz   | 453.7 MHz (ff_cold, 125 °C) | osc               | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| range_high          | ≥ 1000 MHz  | 1130 MHz (ss_hot, 125 °C)   | osc               | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| band_overlap        | ≥ 10 %      | 66.37 % (fs, 125 °C)        | osc               | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| supply_shift        | ≤ 0.5 %     | 0.0478 % (fs)               | supply            | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| reference_spur      | ≤ −32 dBc   | −68.62 dBc (tt sample 5)    | spur              | transistors        | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+
| ring_top_band       | ≥ 1021 MHz  | 1058 MHz (ss_hot, 125 °C)   | ring (ring.toml)  | drawn ring         | met             |
+---------------------+-------------+-----------------------------+-------------------+--------------------+-----------------+

The rows that the project adds for the design review's findings are listed
below, from the same run.

+----------------------+----------+-------------------------+------------------+-------------------+--------+
| Row                  | Limit    | Worst (corner)          | Bench, run       | Source            | Status |
+======================+==========+=========================+==================+===================+========+
| flow_gate_bench      | ≤ 0      | 0                       | flow             | routed controller | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| flow_gate_cases      | ≥ 24     | 25                      | flow             | routed controller | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| loop_count           | ≤ 0      | 0 (tt, ss_hot, ff_cold) | loop, transistor | transistors       | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| loop_correction      | ≥ 1      | 1 (tt, ss_hot, ff_cold) | loop, transistor | transistors       | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| ratio_coverage       | ≤ 0      | 0 (every corner)        | model            | model             | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| isf_sideband         | ≤ 1 dB   | 0.246 dB (tt)           | isf              | drawn ring        | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| isf_dc_shift         | ≤ 10 %   | 1.96 % (tt)             | isf              | drawn ring        | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| isf_gate_offset      | ≤ 10 %   | 5.26 % (tt)             | isf              | drawn ring        | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| comparator_decisions | ≤ 0      | 0 (tt, ss_hot, ff_cold) | comparator       | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| divider_count        | ≤ 0      | 0 (tt, ss_hot, ff_cold) | divider          | transistors       | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| regulator_bandwidth  | ≥ 50 MHz | 60.08 MHz (ss_hot)      | regulator        | transistors       | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| regulator_margin     | ≥ 60°    | 62.95° (ff_cold)        | regulator        | transistors       | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| regulator_rejection  | ≥ 40 dB  | 47.78 dB (ff_cold)      | regulator        | transistors       | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| pump_reference       | ≤ 5 %    | 2.24 % (ff_cold)        | pumpref          | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| pump_matching        | ≤ 5 %    | 2.58 % (ss_hot)         | pumpref          | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| preset_drop          | ≤ 0.45 V | 0.422 V (fs)            | preset           | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| preset_level0_margin | ≥ 30 mV  | 45.18 mV (ss_hot)       | preset           | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| preset_level2_margin | ≥ 30 mV  | 62.36 mV (sf)           | preset           | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+
| pfd_pulse            | ≥ 250 ps | 413.7 ps (ff_cold)      | pumpref          | schematic         | met    |
+----------------------+----------+-------------------------+------------------+-------------------+--------+

signoff/ring.toml ends SIGNOFF PASS in this run, and signoff/umaring.toml
ends SIGNOFF OPEN. Its one open row is trim_tracking, 1.174 codes at ff_cold
and 1.011 codes at ss_hot against one code, which stands in the pending list
with its attempts (section 9.1). The stretch row trim_noise_gain is missed
(section 9). The regulator's margin (62.95° at ff_cold) lies closest to its
limit among the rows that are met.

8. Power and area
=================

8.1 Power
---------

Only the total power of the locked loop is measured, 3.516 mW at tt and 1 GHz
(loop bench, transistor run, schematic blocks and extracted ring). It is the
mean current from vdd between the first and last ref edges of the run, times
vdd, so it also holds the two kit inverters that drive ref in the bench. It
covers every analog block with the duty detector off and leaves out the
controller, which is not in the run. The controller's power, 4.18 mW, is the
OpenROAD flow's estimate at tt with its inputs at 0.1 transitions a ref cycle
and fb at its 166.7 MHz constraint rate (flow bench), so it overstates the
controller in lock, where fb runs at 62.5 MHz. No analog block's power is
measured alone, and the architecture's budget by block is listed below beside
the measured figures.

+---------------+----------+-----------+----------+------------------+------------+----------+---------------+--------------------+
|               | Ring     | Regulator | Bias     | Restore,         | PFD, pump, | Duty     | Controller    | Total              |
|               |          |           |          | divider, counter | filter     | detector |               |                    |
+===============+==========+===========+==========+==================+============+==========+===============+====================+
| Budget (mW)   | 1.5      | 0.6       | 0.2      | 1.8              | 0.2        | 0.05     | 0.3           | 4.7                |
+---------------+----------+-----------+----------+------------------+------------+----------+---------------+--------------------+
| Measured (mW) | in total | in total  | in total | in total         | in total   | off      | 4.18, flow    | 3.516 without the  |
|               |          |           |          |                  |            |          | estimate      | controller, 7.70   |
|               |          |           |          |                  |            |          |               | with its estimate  |
+---------------+----------+-----------+----------+------------------+------------+----------+---------------+--------------------+

8.2 Area
--------

The ring's area is that of its layout (`make layout`). The other analog
blocks are not drawn, so their area is estimated as the sum of W × L of their
MOS devices, resistors and MIM capacitors, times 7.2, the drawn ring's own
ratio of layout to device area (13,142 µm² over 1,822 µm²). The loop
filter's C1 and C2 are counted at their plate area, because the architecture
places C1 over other blocks where it can. The factor comes from a ring whose
switches and band capacitors are drawn in banks beside each stage, so it
likely overstates blocks of a few wide devices, such as the regulator's pass
device, and the device area is a lower bound. The area by block is listed
below against the architecture's budget. The total device area leaves out the
controller.

+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Block (cells)                         | Device area (µm²) | Area (µm²) | Basis                     | Budget (µm²) |
+=======================================+===================+============+===========================+==============+
| Ring (ring)                           | 1,822             | 13,142     | drawn                     | 2,500        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Regulator and decoupling (regulator)  | 2,337             | 16,800     | estimate                  | 3,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Bias and pump reference (bias)        | 2,973             | 21,400     | estimate                  | 1,200        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| level_restore, divide_by_two, counter | 68                | 490        | estimate                  | 1,200        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| pfd, charge_pump, loop_filter         | 44,535            | 51,300     | estimate                  | 45,000       |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| duty_detector                         | 339               | 2,440      | estimate                  | 1,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Controller, synthesis at tt           |                   | 25,456     | Yosys cell area           | 8,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Controller, flow                      |                   | 34,868     | OpenROAD, cells with taps | 8,000        |
+---------------------------------------+-------------------+------------+---------------------------+--------------+
| Total with the synthesis figure       | 52,074            | 131,000    | estimate                  | 62,000       |
+---------------------------------------+-------------------+------------+---------------------------+--------------+

By this estimate the IP is about twice its area budget. The controller, the
bias cell's resistor strings and 0.8 pF capacitors, the ring's finger
switches (600 µm of PMOS a stage) and MIM band banks, and the regulator's
pass device and 3.5 pF of gate compensation are the largest overruns, and the
controller's stands in the pending list (controller_area).

9. Trim, c0 and noise
=====================

9.1 c0 before and after trim
----------------------------

The noise bench runs the controller's trim search on the transistor duty
detector at each corner, each code read at the vctrl that holds the ring at
1 GHz at that code, and takes trim on at the code that the search returns.
It gives c0 of p1 from the ISF by charge kicks at that code (trim) and at
the reset code (fallback), each at its own 1 GHz operating point, with the
free-running ring's phase noise at 100 kHz in two forms, from c0 and Γrms
and from each device's effective ISF Γ(x)·α(x). These figures from the CI
run, on the extracted ring, are listed below as trim / fallback. The noise
and jitter are estimates from simulated sensitivities and device noise.

+---------+------+----------------+-----------------+--------------------+-----------------------+--------------+-----------------+
| Corner  | Code | f0 (MHz)       | c0 of p1        | L(100 kHz), c0 and | L(100 kHz), effective | pn_gain (dB) | Jitter (ps rms) |
|         |      |                |                 | Γrms (dBc/Hz)      | (dBc/Hz)              |              |                 |
+=========+======+================+=================+====================+=======================+==============+=================+
| tt      | 4    | 1000.9 / 999.4 | +0.031 / −0.146 | −82.5 / −81.0      | −73.4 / −73.1         | 0.27         | 7.33 / 7.35     |
+---------+------+----------------+-----------------+--------------------+-----------------------+--------------+-----------------+
| ss_hot  | 4    | 1001.2 / 999.7 | −0.020 / −0.174 | −81.9 / −80.3      | −73.1 / −73.0         | 0.11         | 7.16 / 7.18     |
+---------+------+----------------+-----------------+--------------------+-----------------------+--------------+-----------------+
| ff_cold | 4    | 1002.8 / 999.1 | −0.063 / −0.190 | −84.4 / −81.6      | −73.6 / −73.5         | 0.17         | 6.08 / 6.09     |
+---------+------+----------------+-----------------+--------------------+-----------------------+--------------+-----------------+
| sf      | 8    | 998.5 / 998.5  | +0.026 / +0.026 | −82.3 / −82.3      | −73.3 / −73.3         | 0.00         | 7.57 / 7.57     |
+---------+------+----------------+-----------------+--------------------+-----------------------+--------------+-----------------+
| fs      | 2    | 999.6 / 999.6  | −0.060 / −0.266 | −82.7 / −79.3      | −73.1 / −73.2         | −0.11        | 6.86 / 6.89     |
+---------+------+----------------+-----------------+--------------------+-----------------------+--------------+-----------------+

Node symmetry cannot null a device's own flicker upconversion. The trim
brings c0 of p1 from as much as 0.266 at the reset code to 0.063 or less,
and the estimate from c0 and Γrms follows it by up to 3.4 dB. Each base NMOS,
though, conducts only while its node falls, keeps an effective DC term of
−0.68 to −0.86 whatever the PMOS trim does, and carries 29 to 32 % of the
ring's phase noise at 100 kHz. The effective estimate lies 6 to 11 dB above
the other and the trim moves it by 0.27 dB at most, so the stretch row
trim_noise_gain is missed after three recorded attempts, and the loop jitter
is the same both ways within 0.04 ps.

The same bench places c0's null of p1 by DC injection (±4 µA into p1,
Δω = c0·I/(2·qmax)) at the reset and searched codes and at codes between
them, each at its own 1 GHz point, and gives the searched code's distance
from it (row trim_tracking). These figures from the CI run are listed below,
with f0 in MHz in brackets.

+---------+-----------+----------+-----------+----------+-----------------+------------------+-----------------+
| Corner  | Band, icp | Searched | c0's null | Distance | c0 at the       | c0 at the code   | c0 at the       |
|         |           | code     | (code)    | (codes)  | searched code   | nearest the null | reset code      |
+=========+===========+==========+===========+==========+=================+==================+=================+
| tt      | 1, 9      | 4        | 4.20      | 0.20     | +0.010 (1001.2) | +0.010 (1001.2)  | −0.150 (999.6)  |
+---------+-----------+----------+-----------+----------+-----------------+------------------+-----------------+
| ss_hot  | 0, 14     | 4        | 2.99      | 1.01     | −0.041 (1002.1) | −0.001 (997.1)   | −0.182 (1000.5) |
+---------+-----------+----------+-----------+----------+-----------------+------------------+-----------------+
| ff_cold | 4, 8      | 4        | 2.83      | 1.17     | −0.062 (1002.8) | −0.012 (999.7)   | −0.202 (999.1)  |
+---------+-----------+----------+-----------+----------+-----------------+------------------+-----------------+
| sf      | 1, 8      | 8        | 8.50      | 0.50     | +0.016 (998.7)  | −0.015 (1000.3)  | +0.016 (998.7)  |
+---------+-----------+----------+-----------+----------+-----------------+------------------+-----------------+
| fs      | 1, 11     | 2        | 1.07      | 0.93     | −0.059 (999.6)  | +0.006 (999.9)   | −0.268 (999.8)  |
+---------+-----------+----------+-----------+----------+-----------------+------------------+-----------------+

The search rounds the detector's crossing up to the next code. At ss_hot and
ff_cold the crossing lies between codes 3 and 4 while the null lies near
code 3, so the searched code lies 1.01 and 1.17 codes from it there, against
one code, and trim_tracking stays in the pending list with five recorded
detector designs. At ss_hot and N = 16 the searched code 4 leaves band 0
short of acceptance at level 2, so the controller keeps code 8 with
trim_fail set (section 6.1), and the product there runs at the fallback
figures.

9.2 Jitter and phase noise by source
------------------------------------

The jitter from 10 kHz to 31.25 MHz at 1 GHz by source, at the worst corner
(sf) with the trim on, where the searched code is the reset code, is listed
below against the architecture's budget (noise bench, CI run, extracted
ring). It is an estimate from simulated
sensitivities and device noise. Sources add as powers, and the ring enters in
the worse of its two forms.

+--------------------------+-----------------+------------------------------------+
| Source                   | Jitter (ps rms) | Budget, trim on (ps rms)           |
+==========================+=================+====================================+
| ring                     | 1.88            | 5.5                                |
+--------------------------+-----------------+------------------------------------+
| regulator                | 5.57            | 5.5                                |
+--------------------------+-----------------+------------------------------------+
| resistor                 | 3.91            | 4.5                                |
+--------------------------+-----------------+------------------------------------+
| pump                     | 2.50            | 3, with PFD, divider and reference |
+--------------------------+-----------------+------------------------------------+
| bias                     | 1.09            | 2                                  |
+--------------------------+-----------------+------------------------------------+
| divider, assumed floor   | 0.22            | in the pump's line                 |
+--------------------------+-----------------+------------------------------------+
| reference, assumed floor | 0.22            | in the pump's line                 |
+--------------------------+-----------------+------------------------------------+
| total                    | 7.57            | 9.7                                |
+--------------------------+-----------------+------------------------------------+

In fallback the total at sf is 7.573 ps. Its breakdown by source is given
only as the right half of the phase-noise plot (section 10). The regulator is
above its budget, and the ring is well inside its own.

10. Plots
=========

The plots are placed below with their runs.

.. figure:: plots/tuning_tt.png

   Every band at the measured preset levels, trim 8, tt (model bench, CI run,
   schematic blocks and extracted ring).

.. figure:: plots/tuning_ss_hot.png

   The same at ss_hot, where level 2 is 1.306 V.

.. figure:: plots/tuning_ff_cold.png

   The same at ff_cold, where band 7 must stay below 490 MHz at level 0.

.. figure:: plots/lock_tt.png

   vctrl and t_fb − t_ref of the settling run at N = 16, tt, started 50 mV
   above lock with fb 1 ns late (loop bench, CI run, schematic pump and
   filter, oscillator model fitted to the extracted ring).

.. figure:: plots/phase_noise.png

   Phase noise by source at sf, trim on and fallback (noise bench, CI run,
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
is 413.7 ps at ff_cold against 250 ps (pumpref bench in the CI run,
schematic). With the
whole delay chain removed the pulse was still 316 ps at tt, so the chain has
little authority. With fb high under the counter's reset the fb flip-flop has
a second DC state with dn set, which the transistor run clears with initial
conditions (the design notes, sections 1.8 and 5.4).

**charge_pump.** Current steering into vctrl or a dump node held at vctrl by
a unity-gain buffer, with a 5-bit code of units of iref/8, 1.16 µA at tt
(0.78 to 1.63 µA from ss_hot to ff_cold, model bench in the CI run), because
iref is the level span over 24 units of the filter's resistor. Icp·R lies
2.24 % from a third of the span at worst (ff_cold), and up and down match
within 2.58 % over the wider window (ss_hot, pumpref bench, schematic), and it leaves −0.30 to −0.48 fC a cycle on vctrl
at the old unit current (the design notes, section 4.4). It is the third
jitter source (2.50 ps at sf), a figure that rests on an assumed conducting
time of 1 ns a cycle.

**loop_filter.** Four res_high_po units in series with C1 (four plates of
21.2 pF), and C2 (2.1 pF) across both, which the behavioural loop's fit at tt
reads as 8.48 kΩ, 85.1 pF and 2.10 pF (the model README, section 5). A native
3.3 V NMOS ties vctrl to vpreset. With the old levels it left vctrl 3.3 mV
(tt) to 6.5 mV (ss_hot) from vpreset after 96 cycles against 2 mV, a figure
not measured again at the new level 2, and the transistor run
from power-up that would judge this (design review R9) is not built.

**bias.** A beta multiplier of 7 µA at tt (5 to 12 µA over corners) and
three references that do not scale with vdd. Level 0 is 1.2 times the VGS of
a replica of the regulator's input pair plus one core current through ten
resistor units, level 2 lies vref0 × 12/27 below vdd (a drop of 0.38 to
0.42 V), and level 1 is the midpoint of a 24-unit span resistor of the
filter's resistor unit held between them. iref is a copy of the span current,
so Icp·R follows the span that the gain count sees. Level 0 moves with
process (0.878 V at sf, 0.918 V at tt) and rises by about 30 mV from −40 to
125 °C at ff, where band 7 at level 0 runs at 453.7 MHz (range_low in the
CI run).
The cell holds about 100 resistor units and three 0.8 pF capacitors, the
largest block of the estimate after the filter.

**regulator.** A five-transistor OTA with an NMOS pair and a 145 µA tail
drives an lvt PMOS pass device of 820 µm by 0.5 µm, with the dominant pole
on the pass gate (a 3.5 pF MIM capacitor) and about 2 pF on vreg. The mirror
load shares the pass device's length, so the pass device keeps its gate
drive, and the OTA its gain, at ff and 125 °C, where at 0.35 µm the rejection
fell to 29.8 dB. It covers vctrl from 0.90 V to vdd − 0.37 V and meets its
rows (section 7). Its margin (62.95° at ff_cold) sits close to the limit, it
is the largest jitter source, and the loop bench's settling run still takes
its pole from a diode stand-in (loop_regulator_pole).

**ring.** Three lvt inverter stages on vreg with a 22 µm base pull-up, trim
fingers of 5 µm units behind switches eight times their width, and band units
of 1, 2 and 4 MIM capacitors of 5 × 5 µm from each node to a net that an lvt
NMOS ties to ground, gated from a second inverter on vreg. The band switches
therefore no longer carry vdd into the ring's load. The drawn ring is DRC
clean, matches 98 devices and 12 ports in LVS, measures 210.2 × 62.5 µm, and
its band 0 reaches 1058.1 MHz at ss_hot and 125 °C at code 8 with vreg at
vdd − 0.45 V (ring_top_band in the CI run). Before the copy stages on p2 and
p3 grew with the detector's copy, the drawn ring ran at 0.87 to 0.92 of its
schematic, a ratio not measured again since. The idle fingers still load every node, because
gate-switched fingers were slower at the reset code (review_idle_fingers).
With wire resistance extracted as well, the ring alone fell to 790.5 MHz
there before its copy stages grew, a check outside the sign-off.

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

**duty_detector.** An inverted copy of p1 from a scaled ring stage (lvt
NMOS 2.8/0.5 µm and lvt PMOS 8.0/0.35 µm on vreg), a first 25 kΩ RC section
on p1 and on the copy, the input swap, a second section that the
comparator's input pair completes, a PMOS lvt preamplifier and a StrongARM
latch, settling in 4 reference cycles. The first section sits ahead of the
swap, because swap switches on p1 and the copy rectified the whole swing by
unequal amounts that the swap cannot cancel. The ring's copy stages on p2 and
p3 match the copy on p1. The searched code lies 0.20, 0.50, 0.93, 1.01 and
1.17 codes from c0's null at tt, sf, fs, ss_hot and ff_cold (noise bench in
the CI run, extracted ring), against one code (trim_tracking in the pending
list).

**controller.** Synthesisable SystemVerilog on ref with a Gray-coded fb
counter, one shared window counter and serial divider, and the band search,
gain check, trim search, ratio step and lock detector. The logic bench passes
25 cases with no failure, and the reset test leaves no unknown output. Yosys
gives 2,965 cells and 25,456 µm² (422 flip-flops), about three times the
budget, with gain_check the largest part at about 7,200 µm². Through the
OpenROAD flow it takes 34,868 µm² of cells with well taps (4,524 cells at
47.8 % of a 72,835 µm² core), with 0.309 ns of setup slack at the slow view,
0.117 ns of hold slack at the fast view and no routing or antenna violation,
and the logic bench passes all 25 cases on the routed netlist (flow bench,
`signoff sim signoff/umaring.toml flow --corner tt`).
Its area is four times the budget and stays open (controller_area).
