# ==============================================================================
# band_choice.py    controller band choice from the fewest tuning points
# ==============================================================================

import math

import numpy as np

from benches import blocks
from model import corner, rules

BANDS       = corner.BANDS
LEVELS      = 3

# control window of the umaring architecture, section 3.1
WINDOW_LOW      = 0.90     # V
WINDOW_HEADROOM = 0.37     # V below vdd

# ladder estimates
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
    frequency and returns the measured frequencies, which may hold points
    beyond those asked for. Band 0 is measured at every level first, since
    every ladder estimate then rests on a point of its own level. Should a
    measured level not fall with the band number, the whole table is
    measured and the rules choose from it.
    """
    points = Points()

    def fetch(wanted):
        found = measure_points({point: points.estimate(*point) for point in sorted(wanted)})
        lost = [point for point in wanted if point not in found]
        if lost:
            raise BandError(f"tuning points {lost} were asked for and not measured")
        points.known.update(found)
        points.asked.clear()

    fetch({(0, level) for level in range(LEVELS)})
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

def band0_run(level):
    """Run of band 0 at one level, from the tuning table's wide guess."""
    guess = blocks.BAND0_GUESS[level]
    return blocks.point_run(0, level, guess / blocks.GUESS_SPREAD, guess * blocks.GUESS_SPREAD)


def band_run(band, level, band0):
    """Run of one band sized from band 0 at the same level, as the tuning table sizes it."""
    estimate = band0 / blocks.BAND_STEP ** band
    return blocks.point_run(band, level, blocks.RECORD_SHARE * estimate, estimate)


class Tuner:
    """Measures tuning points at the corner in the runs of the model bench's tuning table.

    Band 0 is measured at a level before any other band there, and every
    other band is sized from it. Each point is then the very run that the
    table makes, so the band and icp agree with the model bench's even
    where two bands tie on their counts. The estimates that search passes
    are not used.
    """

    def __init__(self, site, levels):
        self.site = site
        self.levels = levels
        self.batches = 0
        self.band0 = {}

    def measure(self, runs):
        self.batches += 1
        return blocks.measure_points(self.site, self.levels, runs, f"tuning_{self.batches}")

    def __call__(self, estimates):
        wanted = set(estimates)
        levels = sorted({level for _, level in wanted} - set(self.band0))
        if levels:
            found = self.measure([band0_run(level) for level in levels])
            self.band0.update({level: found[(0, level)] for level in levels})
        found = {(0, level): value for level, value in self.band0.items()}
        runs = [band_run(band, level, self.band0[level]) for band, level in sorted(wanted - set(found))]
        if runs:
            found.update(self.measure(runs))
        return found
