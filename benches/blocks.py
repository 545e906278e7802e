# ==============================================================================
# blocks.py    block measurements at one corner
# ==============================================================================

import math

import numpy as np

from benches import spice
from model import corner as model_corner
from model import measure

TRIM_RESET  = 8
TMAX        = 10e-12                                       # default of tuning_deck's runs
LEVEL_CODES = ((0, 0), (1, 0), (0, 1))                     # (level0, level1) for levels 0, 1, 2
SETTLE      = 10e-9
STOP        = 45e-9                                        # eight cycles or more down to 230 MHz
LONG_STOP   = 100e-9                                       # the same down to 90 MHz, for bands short of edges
MIN_EDGES   = 8
SETTLED     = 0.01                                         # period within 1 % of the last ones

# tuning table
STEPS          = 60                                        # time steps a period at the point's estimate
LEAST_STEPS    = 50                                        # a point measured with fewer is run again
RECORD_PERIODS = 13                                        # periods after SETTLE ...
RECORD_SHARE   = 0.8                                       # ... at this share of the estimate
BAND_STEP      = 1.12                                      # adjacent bands, for estimates only
BAND0_GUESS    = (0.7e9, 1.2e9, 1.6e9)                     # Hz, band 0 at levels 0, 1 and 2
GUESS_SPREAD   = 1.45                                      # band 0 lies within this factor of its guess
ATTEMPTS       = 4                                         # decks of one batch of points
REGULATOR_SWEEP = (1e5, 1e9, 40)                           # Hz, AC sweep, points a decade
REGULATOR_PROBE = 2e6                                      # Hz, regulator phase taken here
WINDOW_LOW      = 0.90                                     # V, regulator input pair at ss cold
WINDOW_HEADROOM = 0.37                                     # V below vdd, pump up source and pass device

STANDIN = """XMpump    iref     iref     vdd  vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ takes iref as the pump's mirror would
XMload    vreg     vreg     0    0    sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5  $ about 1 mA, the ring's current
XCring    vreg     0        sky130_fd_pr__cap_mim_m3_1  W=22  L=22  $ about 1 pF, the ring's supply capacitance"""

# The duty detector hangs on p1 in the top cell, idle once the trim is chosen.
DETECTOR = """Vidle      idle     0  0
Xdetector  p1 vreg idle idle idle duty_out vbp vdd 0  duty_detector"""


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def control_window(vdd):
    return WINDOW_LOW, vdd - WINDOW_HEADROOM


def sources(prefix, value, width, vdd):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {vdd * bit:g}"
                     for index, bit in enumerate(bits(value, width)))


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def references(corner):
    """vpreset at the three levels, and the unit pump current up and down."""
    vdd = corner["vdd"]
    vmid = sum(control_window(vdd)) / 2
    body = f"""
Vdd       vdd      0  {vdd}
Venable   enable   0  {vdd}
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vup       up       0  0
Vup_b     up_b     0  {vdd}
Vdn       dn       0  0
Vdn_b     dn_b     0  {vdd}
Vctrl     vctrl    0  {vmid}
{sources('icp', 16, 5, vdd)}
Xbias     enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xpump     up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 enable iref vctrl vdd 0  charge_pump
.control
set num_threads=1
"""
    for level, (low, high) in enumerate(LEVEL_CODES):
        body += f"""alter vlevel0 dc={low * vdd}
alter vlevel1 dc={high * vdd}
op
print v(vpreset)
let preset{level} = v(vpreset)
print preset{level}
"""
    body += f"""alter vup dc={vdd}
alter vup_b dc=0
op
let current_up = i(vctrl)
print current_up
alter vup dc=0
alter vup_b dc={vdd}
alter vdn dc={vdd}
alter vdn_b dc=0
op
let current_dn = -i(vctrl)
print current_dn
.endc
"""
    text = spice.run(corner, "references", body)
    found = spice.values(text, ["preset0", "preset1", "preset2", "current_up", "current_dn"])
    return [found[f"preset{level}"] for level in range(3)], found["current_up"] / 16, found["current_dn"] / 16


def frequency(time, wave, level, start):
    """Mean frequency over the whole rising-edge periods after start."""
    edges = measure.crossings(time, wave, level)
    edges = edges[edges >= start]
    if edges.size < MIN_EDGES:
        raise measure.MeasureError(f"{edges.size} rising edges after {start * 1e9:g} ns, {MIN_EDGES} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_frequency(time, wave, level, start):
    """Mean frequency over the whole periods after start, from the first that
    lies within SETTLED of the last three periods' median.

    At the window's bottom at ff and -40 C the regulator takes 20 ns or more
    to bring vreg up from the deck's start, so periods after start can still
    be settling.
    """
    edges = measure.crossings(time, wave, level)
    edges = edges[edges >= start]
    if edges.size >= 4:
        periods = np.diff(edges)
        unsettled = np.nonzero(np.abs(periods / np.median(periods[-3:]) - 1) > SETTLED)[0]
        if unsettled.size:
            edges = edges[unsettled[-1] + 1:]
    if edges.size < MIN_EDGES:
        raise measure.MeasureError(f"{edges.size} settled rising edges after {start * 1e9:g} ns, {MIN_EDGES} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def point_file(band, level):
    return f"tuning_b{band}_l{level}.dat"


def tuning_deck(corner, levels, runs, trim=TRIM_RESET):
    """Tuning circuit with one transient for each (band, level, stop time) run.

    A run may carry a fourth value, its largest time step, else TMAX.
    """
    vdd = corner["vdd"]
    body = f"""
Vdd       vdd      0  {vdd}
Venable   enable   0  {vdd}
Vctrl     vctrl    0  {levels[1]}
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vreset    reset    0  0
{sources('band', 0, 3, vdd)}
{sources('trim', trim, 4, vdd)}
Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
Xring      vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
{DETECTOR}
Xhalf      clk_out reset half half_b vdd 0  divide_by_two
Rpump      iref vdd 150k
.ic v(p1)=0 v(p2)={levels[1]}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    for band, level, stop, *step in runs:
        body += "".join(f"alter vband{index} dc={bit * vdd}\n" for index, bit in enumerate(bits(band, 3)))
        body += f"""alter vctrl dc={levels[level]}
tran 5p {stop:.4g} 0 {(step[0] if step else TMAX):.12g}
wrdata {point_file(band, level)} v(clk_out)
"""
    return body + ".endc\n"


def point_run(band, level, slowest, fastest):
    """Run of one tuning point whose ring lies between slowest and fastest (Hz).

    The record holds RECORD_PERIODS periods after SETTLE at the slowest
    frequency, up to STOP, and the time step gives STEPS a period at the
    fastest. The record is cut into equal steps, so that the last one ends on
    the stop time.
    """
    if not 0 < slowest <= fastest:
        raise measure.MeasureError(f"band {band} level {level}: no frequency range "
                                   f"{slowest!r} to {fastest!r} Hz to size its run")
    stop = min(math.ceil((SETTLE + RECORD_PERIODS / slowest) * 1e10) / 1e10, STOP)
    return band, level, stop, stop / math.ceil(stop * STEPS * fastest)


def measure_runs(corner, name, levels, runs, trim=TRIM_RESET):
    """Settled frequency of each run, and the runs to make again.

    A record short of settled edges is run again over STOP, then over
    LONG_STOP, and a point with fewer than LEAST_STEPS steps a period is run
    again with STEPS at its measured frequency.
    """
    for band, level, *_ in runs:
        (corner["dir"] / point_file(band, level)).unlink(missing_ok=True)
    spice.run(corner, name, tuning_deck(corner, levels, runs, trim), stop=[run[2] for run in runs])
    found, again = {}, []
    for band, level, stop, step in runs:
        data = measure.read_wrdata(corner["dir"] / point_file(band, level))
        try:
            frequency = settled_frequency(data["time"], data["v(clk_out)"], corner["vdd"] / 2, SETTLE)
        except measure.MeasureError:
            if stop >= LONG_STOP:
                raise
            again.append((band, level, STOP if stop < STOP else LONG_STOP, step))
            continue
        if frequency * step * LEAST_STEPS > 1:
            again.append((band, level, stop, stop / math.ceil(stop * STEPS * frequency)))
            continue
        found[(band, level)] = frequency
    return found, again


def measure_points(corner, levels, runs, name, trim=TRIM_RESET):
    """Settled frequency of every run, each run again as measure_runs asks, in ATTEMPTS decks at most."""
    found = {}
    for attempt in range(1, ATTEMPTS + 1):
        measured, runs = measure_runs(corner, f"{name}_{attempt}", levels, runs, trim)
        found.update(measured)
        if not runs:
            return found
    raise measure.MeasureError(f"tuning points {[run[:2] for run in runs]} not measured in {ATTEMPTS} decks")


def tuning(corner, levels):
    """clk_out frequency of every band at the three preset levels, trim at reset.

    Band 0 is measured first from a wide guess, and every other band from
    its estimate off band 0 at the same level.
    """
    found = measure_points(corner, levels, [point_run(0, level, guess / GUESS_SPREAD, guess * GUESS_SPREAD)
                                            for level, guess in enumerate(BAND0_GUESS)], "tuning_band0")
    runs = []
    for band in range(1, 8):
        for level in range(3):
            estimate = found[(0, level)] / BAND_STEP ** band
            runs.append(point_run(band, level, RECORD_SHARE * estimate, estimate))
    found.update(measure_points(corner, levels, runs, "tuning"))
    return np.array([[found[(band, level)] for level in range(3)] for band in range(8)])


def lock_voltage(levels, frequencies, target):
    """vctrl for the target frequency, by a quadratic through the three levels in log frequency."""
    fit = np.polyfit(levels, np.log(frequencies), 2)
    fit[-1] -= math.log(target)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12 and levels[0] - 0.2 < root.real < levels[2] + 0.2]
    if not roots:
        raise spice.SimulationError(f"no vctrl in reach gives {target / 1e6:.1f} MHz: {frequencies}")
    return min(roots, key=lambda root: abs(root - levels[1]))

# ------------------------------------------------------------------------------
# Regulator with the stand-in load
# ------------------------------------------------------------------------------

def regulator_deck(site, level, analysis):
    """Bias and regulator at one vctrl, with the regulator bench's stand-in on vreg."""
    vdd = site["vdd"]
    return f"""
Vdd       vdd      0  {vdd}
Venable   enable   0  {vdd}
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vctrl     vctrl    0  dc {level}  ac 1
Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
{STANDIN}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
"""


def regulator_response(site, level):
    """vreg/vctrl of the regulator and bias at one vctrl, stand-in load.

    A running ring has no small-signal operating point, so vreg carries the
    regulator bench's stand-in, a diode-connected NMOS beside a MIM capacitor.
    """
    low, high, points = REGULATOR_SWEEP
    name = f"regulator_{level:.3f}".replace(".", "p")
    analysis = f"ac dec {points} {low:g} {high:g}\nwrdata {name}.txt vr(vreg) vi(vreg)"
    spice.run(site, name, regulator_deck(site, level, analysis))
    table = measure.read_wrdata(site["dir"] / f"{name}.txt")
    return table["frequency"], table["vr(vreg)"] + 1j * table["vi(vreg)"]


def standin_pole(site, levels):
    """Lowest one-pole equivalent and -3 dB frequency over the levels, stand-in load."""
    poles, corners = [], []
    for level in levels:
        pole, corner_frequency = model_corner.regulator_pole(*regulator_response(site, level), REGULATOR_PROBE)
        poles.append(pole)
        corners.append(corner_frequency)
    return min(poles), min(corners)
