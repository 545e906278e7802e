# ==============================================================================
# corner.py    loop bandwidth and phase margin at one corner
# ==============================================================================

import math
import numbers
from dataclasses import dataclass

import numpy as np

from model import loop, rules

BANDS       = 8
ACCEPTED    = "accepted"
HELD        = "held"


class CornerError(ValueError):
    pass


class NotReached(CornerError):
    """The blocks at this corner give no band where a figure needs one."""


@dataclass(frozen=True)
class Parts:
    """Block figures measured at one corner."""
    levels:  tuple          # V, vpreset at levels 0, 1 and 2
    curves:  np.ndarray     # Hz, clk_out frequency, one row a band, one column a level
    i_unit:  float          # A, pump unit current
    r:       float          # ohm
    c1:      float          # F
    c2:      float          # F
    f_reg:   float          # Hz, regulator pole
    fref:    float = rules.FREF

    def __post_init__(self):
        levels = _finite(self.levels, "levels")
        if levels.shape != (3,) or not np.all(np.diff(levels) > 0):
            raise CornerError(f"levels must be three rising voltages, not {self.levels!r}")
        curves = _finite(self.curves, "tuning table")
        if curves.shape != (BANDS, 3) or np.any(curves <= 0):
            raise CornerError(f"tuning table must hold {BANDS} bands of three positive "
                              f"frequencies, not shape {curves.shape}")
        for name in ("i_unit", "r", "c1", "c2", "f_reg", "fref"):
            value = getattr(self, name)
            if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                    or not math.isfinite(value) or value <= 0):
                raise CornerError(f"{name} must be finite and positive, not {value!r}")
        object.__setattr__(self, "levels", tuple(float(v) for v in levels))
        object.__setattr__(self, "curves", curves)


@dataclass(frozen=True)
class Case:
    n:         int
    kind:      str         # ACCEPTED, or HELD from N - 2
    band:      int
    cal_fail:  bool
    icp:       int
    vlock:     float       # V
    kvco:      float       # Hz/V at the lock point
    fc:        float       # Hz
    pm:        float       # degrees
    bw:        float       # Hz


def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CornerError(f"{name} is not numeric: {values!r}") from None
    if not np.all(np.isfinite(array)):
        raise CornerError(f"{name} holds NaN or infinite values")
    return array


# ------------------------------------------------------------------------------
# Lock point on a measured curve
# ------------------------------------------------------------------------------

def lock_point(levels, frequencies, target):
    """vctrl and Kvco (Hz/V) at target, from a quadratic in log frequency."""
    levels = _finite(levels, "levels")
    frequencies = _finite(frequencies, "frequencies")
    if levels.shape != (3,) or frequencies.shape != (3,) or np.any(frequencies <= 0):
        raise CornerError("a lock point needs three levels and three positive frequencies")
    fit = np.polyfit(levels, np.log(frequencies), 2)

    shifted = fit.copy()
    shifted[-1] -= math.log(target)
    reach = (levels[0] - 0.2, levels[2] + 0.2)
    roots = [root.real for root in np.roots(shifted)
             if abs(root.imag) < 1e-9 and reach[0] < root.real < reach[1]
             and np.polyval(np.polyder(fit), root.real) > 0]
    if not roots:
        raise CornerError(f"no vctrl within 0.2 V of the levels gives {target / 1e6:.1f} MHz "
                          f"on the curve {frequencies / 1e6} MHz")
    vlock = min(roots, key=lambda root: abs(root - levels[1]))
    return vlock, target * np.polyval(np.polyder(fit), vlock)


# ------------------------------------------------------------------------------
# Cases over every ratio
# ------------------------------------------------------------------------------

def counts(parts, n):
    return [[rules.count(f, n, parts.fref) for f in band] for band in parts.curves]


def gain_code(parts, band, n):
    """icp from the gain count of a band at ratio N."""
    table = counts(parts, n)
    return rules.icp_from_gain(table[band][2] - table[band][0])


def evaluate(parts, n, kind, band, cal_fail, icp):
    vlock, kvco = lock_point(parts.levels, parts.curves[band], n * parts.fref)
    equations = loop.Loop(fref=parts.fref, r=parts.r, c1=parts.c1, c2=parts.c2,
                          icp=icp * parts.i_unit, kvco=kvco, n=n, f_reg=parts.f_reg)
    fc, margin = loop.crossover(equations)
    return Case(n, kind, band, cal_fail, icp, vlock, kvco, fc, margin,
                loop.loop_bandwidth(equations))


def cases(parts, ratios=rules.RATIOS):
    """The band chosen at every N, and the band held from N - 2 with icp scaled.

    A band kept after cal_fail at N - 2 is held only where the controller's
    ratio-step rule holds it. An accepted band always passes that rule.
    """
    found = []
    choices = {}
    for n in ratios:
        table = counts(parts, n)
        choice = rules.choose_band_from_counts(table, n, parts.fref)
        icp = gain_code(parts, choice.band, n)
        choices[n] = (choice, icp, (table[choice.band][0], table[choice.band][2]))
        _add(found, parts, n, ACCEPTED, choice.band, choice.cal_fail, icp)

        if n - 2 in choices:
            earlier, earlier_icp, stored = choices[n - 2]
            if rules.hold_band_on_ratio_step(stored, n - 2, n) == rules.HOLD:
                held = rules.icp_for_ratio_step(earlier_icp, n - 2, n)
                _add(found, parts, n, HELD, earlier.band, earlier.cal_fail, held)
    return found


def _add(found, parts, n, kind, band, cal_fail, icp):
    # A band kept after cal_fail may not reach N fref at all. Such a ratio is
    # counted by unaccepted() and judged there, so its case is dropped.
    try:
        found.append(evaluate(parts, n, kind, band, cal_fail, icp))
    except CornerError:
        if not cal_fail:
            raise


def unaccepted(parts, ratios=rules.RATIOS):
    """Ratios for which no band is accepted at the measured levels."""
    return [n for n in ratios
            if rules.choose_band_from_counts(counts(parts, n), n, parts.fref).cal_fail]


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def worst(found):
    """Least and largest bandwidth and least phase margin, each with its case.

    Cases in a band kept after cal_fail are left out, and ties go to the
    earlier case.
    """
    found = list(found)
    if not found:
        raise CornerError("no loop cases to judge")
    for case in found:
        if not isinstance(case, Case):
            raise CornerError(f"not a loop case: {case!r}")
        if not all(math.isfinite(value) for value in (case.bw, case.pm)):
            raise CornerError(f"N = {case.n} {case.kind} has no finite bandwidth or margin")
    found = [case for case in found if not case.cal_fail]
    if not found:
        raise CornerError("no ratio has an accepted band")
    order = range(len(found))
    return {
        "bw_min": found[min(order, key=lambda k: (found[k].bw, k))],
        "bw_max": found[min(order, key=lambda k: (-found[k].bw, k))],
        "pm_min": found[min(order, key=lambda k: (found[k].pm, k))],
    }


# ------------------------------------------------------------------------------
# Regulator response
# ------------------------------------------------------------------------------

def regulator_pole(frequency, response, probe=2e6):
    """One-pole equivalent of vreg/vctrl and its -3 dB frequency (both Hz).

    The equivalent pole gives the measured phase lag at probe, near the loop
    crossover, which is where the loop's phase margin feels the regulator.
    """
    frequency = _finite(frequency, "frequency")
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError):
        raise CornerError("response is not numeric") from None
    if (frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3
            or not np.all(np.isfinite(response))):
        raise CornerError("frequency and response must be matching records of three points or more")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise CornerError("frequency must be positive and rising")
    if not frequency[0] <= probe <= frequency[-1]:
        raise CornerError(f"probe {probe:g} Hz lies outside the sweep")

    logs = np.log(frequency)
    lag = -np.interp(math.log(probe), logs, np.unwrap(np.angle(response)))
    if not 0 < lag < math.pi / 2:
        raise CornerError(f"vreg/vctrl has {math.degrees(-lag):.2f} degrees at {probe:g} Hz, "
                          "which no single pole gives")

    magnitude = np.abs(response) / abs(response[0])
    below = np.flatnonzero(magnitude < math.sqrt(0.5))
    if below.size == 0:
        raise CornerError("vreg/vctrl never falls 3 dB within the sweep")
    k = below[0]
    share = (magnitude[k - 1] - math.sqrt(0.5)) / (magnitude[k - 1] - magnitude[k])
    corner_frequency = math.exp(logs[k - 1] + share * (logs[k] - logs[k - 1]))
    return probe / math.tan(lag), corner_frequency


# ------------------------------------------------------------------------------
# Ring-loaded regulator
# ------------------------------------------------------------------------------

def lock_in(time, wave, frequency, start, periods=1):
    """Complex amplitude of wave at frequency over whole periods from start.

    Trapezoidal weights on the simulator's own time points, so the steps need
    not be even. Ripple at the ring frequency falls out over whole periods.
    """
    time = _finite(time, "time")
    wave = _finite(wave, "wave")
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise CornerError("time and wave must be matching records of three points or more")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise CornerError("time must rise")
    if not (frequency > 0 and isinstance(periods, numbers.Integral) and periods >= 1):
        raise CornerError(f"need a positive frequency and whole periods, not {frequency!r}, {periods!r}")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise CornerError(f"record {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {stop:g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    phasor = values * np.exp(-2j * math.pi * frequency * points)
    area = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(points))
    return 2 * area / (stop - start)


def cycle_means(time, wave, edges):
    """Mean of wave over each period between successive edges, at the period's middle."""
    time = _finite(time, "time")
    wave = _finite(wave, "wave")
    edges = _finite(edges, "edges")
    if time.ndim != 1 or time.shape != wave.shape or edges.ndim != 1 or edges.size < 3:
        raise CornerError("cycle means need matching time and wave records and three edges or more")
    if np.any(np.diff(time) < 0) or np.any(np.diff(edges) <= 0):
        raise CornerError("time and edges must rise")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise CornerError("edges lie outside the record")

    # running integral of the wave, read at each edge
    area = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    share = edges - time[index]
    width = time[index + 1] - time[index]
    slope = np.where(width > 0, (wave[index + 1] - wave[index]) / np.where(width > 0, width, 1), 0.0)
    at_edges = area[index] + wave[index] * share + 0.5 * slope * share ** 2
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at_edges) / np.diff(edges)


def pole_from_lag(response, probe):
    """One-pole equivalent (Hz) of a response with a small lag at probe (Hz)."""
    lag = -np.angle(response)
    if not 0 < lag < math.pi / 2:
        raise CornerError(f"response has {math.degrees(-lag):.3f} degrees at {probe:g} Hz, "
                          "which no single pole gives")
    return probe / math.tan(lag)


# ------------------------------------------------------------------------------
# Trim code at the null of c0
# ------------------------------------------------------------------------------

def null_code(c0_at, low=0, high=15, base_units=None, first=None):
    """Code of least |c0| next to its sign change.

    c0_at(code) gives c0 at one code and is called once a code. Without
    base_units the search bisects on the sign. With it, c0 is taken as a
    straight line in 1/(code + base_units), the reciprocal of the stage's
    pull-up width in trim units, and each probe is the code nearest that
    line's zero across the bracket. An end kept twice in a row has its value
    halved in the line (the Illinois rule), so a c0 of another shape still
    ends in a few steps. Without a sign change over the range the end of
    least |c0| is taken. With first, that code is measured before the ends,
    and the end on the side where a falling c0 would cross is measured next,
    so the other end is needed only when c0 does not fall. Returns the code,
    whether a sign change was found, and every value seen.
    """
    seen = {}

    def value(code):
        if code not in seen:
            result = c0_at(code)
            if isinstance(result, bool) or not isinstance(result, numbers.Real) or not math.isfinite(result):
                raise CornerError(f"c0 at code {code} is not a finite number: {result!r}")
            seen[code] = float(result)
        return seen[code]

    def least(codes):
        return min(codes, key=lambda code: (abs(value(code)), code))

    def scale(code):
        return -1 / (code + base_units)

    if base_units is not None and not base_units > -low:
        raise CornerError(f"base_units {base_units!r} leaves a code of no width")
    if first is not None:
        if not low < first < high:
            raise CornerError(f"first code {first!r} lies outside {low} to {high}")
        if value(first) == 0:
            return first, True, seen
        ends = (high, low) if value(first) > 0 else (low, high)
        crossing = next((end for end in ends if value(end) == 0
                         or math.copysign(1, value(end)) != math.copysign(1, value(first))), None)
        if crossing is None:
            return least((low, first, high)), False, seen
        if value(crossing) == 0:
            return crossing, True, seen
        low, high = min(first, crossing), max(first, crossing)
    if value(low) == 0:
        return low, True, seen
    if value(high) == 0 or math.copysign(1, value(low)) == math.copysign(1, value(high)):
        return least((low, high)), value(high) == 0, seen

    weight = {"low": 1.0, "high": 1.0}
    kept = None
    while high - low > 1:
        if base_units is None:
            middle = (low + high) // 2
        else:
            y_low, y_high = weight["low"] * value(low), weight["high"] * value(high)
            zero = scale(low) - y_low * (scale(high) - scale(low)) / (y_high - y_low)
            middle = min(range(low + 1, high), key=lambda code: (abs(scale(code) - zero), code))
        if value(middle) == 0:
            return middle, True, seen
        if math.copysign(1, value(middle)) == math.copysign(1, value(low)):
            low, moved, still = middle, "low", "high"
        else:
            high, moved, still = middle, "high", "low"
        weight[moved] = 1.0
        weight[still] = weight[still] / 2 if kept == still else 1.0
        kept = still
    return least((low, high)), True, seen
