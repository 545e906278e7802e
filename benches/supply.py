#!/usr/bin/env python3
# ==============================================================================
# supply.py    ring frequency shift for a 90 mV supply step
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                                  # noqa: E402
from benches.blocks import LONG_STOP, MIN_EDGES, SETTLE, STOP, bits, references  # noqa: E402
from benches.blocks import point_file, settled_frequency, tuning_deck      # noqa: E402
from model import corner, measure, rules                                   # noqa: E402

RATIOS      = (8, 10, 16)
BANDS       = corner.BANDS
LEVELS      = 3

# supply step
STEP        = 0.09         # V
STEP_DOWN   = 1.85         # V, a supply above this steps down
RAMP        = 10e-9
START       = 10e-9        # first window opens
GAP         = 8e-9         # first window closes to ramp start
AFTER       = 15e-9        # ramp end to second window
CYCLES      = 100          # periods in each window
POINTS      = 50           # time steps a period
SLACK       = 1.05         # windows sized for a ring this much slower than planned

# control window of the umaring architecture, section 3.1
WINDOW_LOW      = 0.90     # V
WINDOW_HEADROOM = 0.37     # V below vdd

# tuning probes
PROBE_SHARE = 0.8          # probe runs sized for a ring this share of its estimate
BAND_STEP   = 1.12         # adjacent bands, for estimates only
LEVEL_STEP  = 1.28         # adjacent levels, for estimates only
PRIOR       = 1e9          # Hz, band 0 at level 1 before anything is measured


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Band choice from the fewest tuning points
# ------------------------------------------------------------------------------

class Points:
    """Tuning points measured so far, and those asked for since the last batch."""

    def __init__(self, known=None):
        self.known = dict(known or {})
        self.asked = set()

    def estimate(self, band, level):
        """A measured point, or a ladder estimate from the nearest measured one."""
        if (band, level) in self.known:
            return self.known[(band, level)]
        if not self.known:
            return PRIOR * BAND_STEP ** -band * LEVEL_STEP ** (level - 1)
        (near_band, near_level), value = min(
            self.known.items(),
            key=lambda item: (item[0][1] != level, abs(item[0][0] - band), item[0]))
        return value * BAND_STEP ** (near_band - band) * LEVEL_STEP ** (level - near_level)

    def __call__(self, band, level):
        if (band, level) not in self.known:
            self.asked.add((band, level))
        return self.estimate(band, level)


def walk(passes, start, low, high):
    """First index in low..high-1 at which passes holds, or high, walking from start.

    passes must be false and then true over the range, so only the indices
    next to start and to the answer are tried.
    """
    index = min(max(start, low), high)
    while index < high and not passes(index):
        index += 1
    while index > low and passes(index - 1):
        index -= 1
    return index


def table_counts(table, n, fref):
    return [[rules.count(value, n, fref) for value in row] for row in table]


def decide(points, n, fref=rules.FREF):
    """The controller's band for ratio N, or None while a point it rests on is unmeasured.

    Every band adds switched capacitance to the one before it, so band
    frequencies fall with the band number at every level. The bands accepted
    at N then form a run whose ends are found from the level-0 and level-2
    counts of the bands at each end, and the level-1 frequency nearest N fref
    lies beside its crossing of N fref. The choice among those one or two
    bands is made by the rules themselves. With no band accepted, every band
    is measured and the rules choose from the whole table (cal_fail).
    """
    low_limit, high_limit = rules.acceptance_limits(n)
    target = n * fref
    missing = []

    def lookup(band, level):
        if (band, level) not in points.known:
            missing.append((band, level))
        return points(band, level)

    def boundary(test, low=0, high=BANDS):
        start = next((band for band in range(low, high) if test(points.estimate, band)), high)
        return walk(lambda band: test(lookup, band), start, low, high)

    first = boundary(lambda values, band: rules.count(values(band, 0), n, fref) <= low_limit)
    last = boundary(lambda values, band: rules.count(values(band, 2), n, fref) < high_limit) - 1
    if missing:
        return None

    if first > last:
        table = [[lookup(band, level) for level in range(LEVELS)] for band in range(BANDS)]
        if missing:
            return None
        return rules.choose_band_from_counts(table_counts(table, n, fref), n, fref)

    crossing = boundary(lambda values, band: rules.frequency_from_count(
        rules.count(values(band, 1), n, fref), n, fref) <= target, first, last + 1)
    candidates = [band for band in (crossing - 1, crossing) if first <= band <= last]
    table = [[lookup(band, level) for level in range(LEVELS)] for band in candidates]
    if missing:
        return None

    choice = rules.choose_band_from_counts(table_counts(table, n, fref), n, fref)
    if choice.cal_fail or len(choice.accepted) != len(candidates):
        raise BenchError(f"N = {n}: bands {candidates} lie inside the accepted run {first}..{last} "
                         "but the rules do not accept them all")
    return rules.BandChoice(candidates[choice.band], tuple(range(first, last + 1)), False)


def falling(known):
    """True when every measured level falls with the band number."""
    for level in range(LEVELS):
        values = [value for (band, at), value in sorted(known.items()) if at == level]
        if any(later >= earlier for earlier, later in zip(values, values[1:])):
            return False
    return True


def search(measure_points, ratios=RATIOS, fref=rules.FREF):
    """Band choice at each ratio, and the points measured, in batches.

    measure_points takes a dict from (band, level) to an estimate of its
    frequency and returns the measured frequencies. Should a measured level not fall with the band number, the
    whole table is measured and the rules choose from it.
    """
    points = Points()

    def fetch(wanted):
        found = measure_points({point: points.estimate(*point) for point in sorted(wanted)})
        lost = [point for point in wanted if point not in found]
        if lost:
            raise BenchError(f"tuning points {lost} were asked for and not measured")
        points.known.update({point: found[point] for point in wanted})
        points.asked.clear()

    while True:
        choices = {n: decide(points, n, fref) for n in ratios}
        if all(choice is not None for choice in choices.values()):
            break
        fetch(set(points.asked))

    if not falling(points.known):
        fetch({(band, level) for band in range(BANDS) for level in range(LEVELS)} - set(points.known))
        table = [[points.known[(band, level)] for level in range(LEVELS)] for band in range(BANDS)]
        choices = {n: rules.choose_band_from_counts(table_counts(table, n, fref), n, fref) for n in ratios}
    return choices, points.known


# ------------------------------------------------------------------------------
# Operating point on the chosen band
# ------------------------------------------------------------------------------

def operating_point(levels, curve, target, vdd):
    """vctrl for target on a band's curve, held inside the control window.

    A band kept after cal_fail may not reach target, and the loop then rails
    vctrl at the window end on the target's side. Returns vctrl, the planned
    frequency there, and whether vctrl was held at the window's end.
    """
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    try:
        vctrl, _ = corner.lock_point(levels, curve, target)
    except corner.CornerError:
        vctrl = math.inf if target > curve[1] else -math.inf
    held = not low <= vctrl <= high
    vctrl = min(max(vctrl, low), high)
    fit = np.polyfit(levels, np.log(curve), 2)
    return vctrl, float(np.exp(np.polyval(fit, vctrl))), held


# ------------------------------------------------------------------------------
# Tuning points
# ------------------------------------------------------------------------------

def probe_stop(estimate):
    """Stop time that leaves MIN_EDGES edges after SETTLE at PROBE_SHARE of the estimate."""
    stop = SETTLE + (MIN_EDGES + 1) / (PROBE_SHARE * estimate)
    return min(math.ceil(stop * 1e10) / 1e10, STOP)


class Tuner:
    """Measures tuning points at the corner, one deck a batch."""

    def __init__(self, site, levels):
        self.site = site
        self.levels = levels
        self.batches = 0

    def run(self, runs):
        self.batches += 1
        for band, level, _ in runs:
            (self.site["dir"] / point_file(band, level)).unlink(missing_ok=True)
        spice.run(self.site, f"tuning_{self.batches}", tuning_deck(self.site, self.levels, runs))
        found, short = {}, []
        for band, level, stop in runs:
            data = measure.read_wrdata(self.site["dir"] / point_file(band, level))
            try:
                found[(band, level)] = settled_frequency(data["time"], data["v(clk_out)"],
                                                         self.site["vdd"] / 2, SETTLE)
            except measure.MeasureError:
                if stop >= LONG_STOP:
                    raise
                short.append((band, level, STOP if stop < STOP else LONG_STOP))
        return found, short

    def __call__(self, estimates):
        # A point slower than its estimate allows for is run again over the
        # model bench's full tuning run, and then over its long run.
        found, short = self.run([(band, level, probe_stop(value))
                                 for (band, level), value in estimates.items()])
        while short:
            again, short = self.run(short)
            found.update(again)
        return found


# ------------------------------------------------------------------------------
# Supply step
# ------------------------------------------------------------------------------

def step_size(vdd):
    """90 mV toward the middle of the supply range."""
    return -STEP if vdd > STEP_DOWN else STEP


def step_times(planned):
    """Ramp start, second window start and stop time for a ring near planned Hz."""
    span = CYCLES * SLACK / planned
    ramp = START + span + GAP
    after = ramp + RAMP + AFTER
    return ramp, after, after + span


def step_deck(site, name, band, vctrl, planned):
    """The supply bench's circuit with vdd stepped and vctrl held."""
    vdd = site["vdd"]
    ramp, _, stop = step_times(planned)
    drive = {"enable": 0, "level": vdd, "trim": vdd, "trim3": 0, "idle": vdd}
    drive.update({f"band{index}": (1 - bit) * vdd for index, bit in enumerate(bits(band, 3))})
    controls = "\n".join(f"V{name}_b  {name}_b  0  {value:g}\n"
                         f"X{name}    {name}_b  0 0 vdd vdd  {name}  sky130_fd_sc_hd__inv_1"
                         for name, value in drive.items())
    return f"""
{spice.kit_cell('sky130_fd_sc_hd__inv_1')}
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}

Vdd      vdd      0        pwl(0 {vdd} {ramp:.6g} {vdd} {ramp + RAMP:.6g} {vdd + step_size(vdd):.4f})
Vctrl    vctrl    0        {vctrl:.5f}

* Kit inverters stand for the controller, so each source is the complement.
{controls}

Xbias      enable level level iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
XMpump     iref iref vdd vdd  sky130_fd_pr__pfet_01v8  W=4  L=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* trim at its reset code 8
Xring      vreg band0 band1 band2 trim trim trim trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
Xdetector  p1 vreg idle idle idle duty_out vbp vdd 0  duty_detector
Xhalf      clk_out idle half half_b vdd 0  divide_by_two

* A kit inverter stands in for the first buffer of the tile clock tree.
Xtile      clk_out 0 0 vdd vdd  tile  sky130_fd_sc_hd__inv_2
Ctile      tile     0  20f
Cw_clk     clk_out  0  2f
Cw_half    half     0  1f

* The operating point is solved with p1 held low, so the ring starts from a
* full-swing state.
.ic v(p1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(clk_out) v(vreg)
tran 10p {stop:.6g} 0 {1 / (POINTS * planned):.4g}
wrdata {name}.dat v(clk_out) v(vreg)
.endc
"""


def window_frequency(edges, start, cycles=CYCLES):
    """Mean frequency over cycles whole periods from the first edge at or after start."""
    later = edges[edges >= start]
    if later.size < cycles + 1:
        raise BenchError(f"{later.size} rising edges after {start * 1e9:.1f} ns, {cycles + 1} needed")
    return cycles / (later[cycles] - later[0]), later[0], later[cycles]


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(levels, points) / (stop - start))


def shift(time, clock, vreg, level, after):
    """Frequency before and after the step, their change in percent, and the vreg change.

    Each frequency is the mean over CYCLES periods, the first from START and
    the second from after.
    """
    edges = measure.crossings(time, clock, level)
    before, start, stop = window_frequency(edges, START)
    if stop >= after:
        raise BenchError(f"the first window runs to {stop * 1e9:.1f} ns, past the second's start")
    later, later_start, later_stop = window_frequency(edges, after)
    vreg_change = window_mean(time, vreg, later_start, later_stop) - window_mean(time, vreg, start, stop)
    return before, later, 100 * (later - before) / before, vreg_change


def read_step(path):
    """time, clk_out and vreg from the step run's wrdata file."""
    data = measure.read_wrdata(path)
    missing = [name for name in ("time", "v(clk_out)", "v(vreg)") if name not in data]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return data["time"], data["v(clk_out)"], data["v(vreg)"]


def worst(results):
    """Ratio with the largest shift, the earlier ratio on a tie."""
    if not results:
        raise BenchError("no ratio was measured")
    for n, result in results.items():
        if not math.isfinite(result["change"]):
            raise BenchError(f"N = {n} has no finite shift")
    return max(results, key=lambda n: (abs(results[n]["change"]), -list(results).index(n)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    site = spice.environment()
    vdd = site["vdd"]
    levels, _, _ = references(site)
    for level, value in enumerate(levels):
        print(f"vpreset_l{level} = {value:.4f}")

    tuner = Tuner(site, levels)
    choices, known = search(tuner)
    print(f"tuning_points = {len(known)}")
    print(f"tuning_batches = {tuner.batches}")
    for (band, level), value in sorted(known.items()):
        print(f"band {band} level {level}: {value / 1e6:.2f} MHz", file=sys.stderr)

    results = {}
    for n in RATIOS:
        choice = choices[n]
        if choice.cal_fail:
            print(f"note: no band is accepted at N = {n}, so band {choice.band} is kept as after cal_fail")
        curve = [known[(choice.band, level)] for level in range(LEVELS)]
        vctrl, planned, held = operating_point(levels, curve, n * rules.FREF, vdd)
        if held:
            print(f"note: band {choice.band} does not reach {n * rules.FREF / 1e6:g} MHz inside the "
                  f"control window, so vctrl is held at {vctrl:.3f} V")

        name = f"supply_n{n}"
        _, after, stop = step_times(planned)
        spice.run(site, name, step_deck(site, name, choice.band, vctrl, planned), stop=stop)
        time, clock, vreg = read_step(site["dir"] / f"{name}.dat")
        before, later, change, vreg_change = shift(time, clock, vreg, vdd / 2, after)
        results[n] = {"band": choice.band, "cal_fail": choice.cal_fail, "vctrl": vctrl,
                      "before": before, "after": later, "change": change, "vreg": vreg_change}

        print(f"band_n{n} = {choice.band}")
        print(f"cal_fail_n{n} = {int(choice.cal_fail)}")
        print(f"vctrl_n{n}_v = {vctrl:.4f}")
        print(f"f_before_n{n}_mhz = {before / 1e6:.3f}")
        print(f"f_after_n{n}_mhz = {later / 1e6:.3f}")
        print(f"change_n{n}_pct = {change:.4f}")
        print(f"shift_n{n}_pct = {abs(change):.4f}")
        print(f"vreg_shift_n{n}_mv = {vreg_change * 1e3:.3f}")

    ratio = worst(results)
    print(f"worst_ratio = {ratio}")
    print(f"shift_pct = {abs(results[ratio]['change']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, rules.RuleError, corner.CornerError,
            BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
