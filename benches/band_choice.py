# ==============================================================================
# band_choice.py    controller band choice from the fewest tuning points
# ==============================================================================

import math

import numpy as np

from benches import spice
from benches.blocks import LONG_STOP, MIN_EDGES, SETTLE, STOP, point_file, settled_frequency, tuning_deck
from model import corner, measure, rules

BANDS       = corner.BANDS
LEVELS      = 3

# control window of the umaring architecture, section 3.1
WINDOW_LOW      = 0.90     # V
WINDOW_HEADROOM = 0.37     # V below vdd

# tuning probes
PROBE_SHARE = 0.8          # probe runs sized for a ring this share of its estimate
BAND_STEP   = 1.12         # adjacent bands, for estimates only
LEVEL_STEP  = 1.28         # adjacent levels, for estimates only
PRIOR       = 1e9          # Hz, band 0 at level 1 before anything is measured


class BandError(RuntimeError):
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
        raise BandError(f"N = {n}: bands {candidates} lie inside the accepted run {first}..{last} "
                         "but the rules do not accept them all")
    return rules.BandChoice(candidates[choice.band], tuple(range(first, last + 1)), False)


def falling(known):
    """True when every measured level falls with the band number."""
    for level in range(LEVELS):
        values = [value for (band, at), value in sorted(known.items()) if at == level]
        if any(later >= earlier for earlier, later in zip(values, values[1:])):
            return False
    return True


def search(measure_points, ratios, fref=rules.FREF):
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
            raise BandError(f"tuning points {lost} were asked for and not measured")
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
