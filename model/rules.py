# ==============================================================================
# rules.py    band and pump-code rules of the controller
# ==============================================================================

import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

FREF       = 62.5e6      # Hz
CYCLES     = 1024        # ref cycles of a gain count
MARGIN     = 0.02        # spare at each end of a band's window
K_ICP      = 7978        # icp = K / delta_count
ICP_MIN    = 1
ICP_MAX    = 31
RATIOS     = (8, 10, 12, 14, 16)

# gain constant inputs
FC         = 1.55e6      # Hz, open-loop crossover aimed at
DELTA_V    = 0.25        # V, level 2 less level 0
R_FILTER   = 8e3         # ohm
I_UNIT     = 0.625e-6    # A


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class BandChoice:
    band: int
    accepted: tuple
    cal_fail: bool


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def check_ratio(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n not in RATIOS:
        raise RuleError(f"ratio N must be one of {RATIOS}, not {n!r}")
    return n


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RuleError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise RuleError(f"{name} must be finite and positive, not {value!r}")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
        raise RuleError(f"{name} must be a whole count of zero or more, not {value!r}")
    return value


def modulus(n):
    """Counter modulus M written to ndiv for ratio N."""
    return int(check_ratio(n)) // 2


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def count(frequency, n, fref=FREF, cycles=CYCLES):
    """fb edges the controller counts over cycles ref cycles."""
    check_ratio(n)
    frequency = _positive(frequency, "frequency")
    return math.floor(frequency / n * cycles / _positive(fref, "fref"))


def frequency_from_count(value, n, fref=FREF, cycles=CYCLES):
    check_ratio(n)
    return _count(value, "count") * n * _positive(fref, "fref") / cycles


def gain_constant(fc=FC, delta_v=DELTA_V, r_filter=R_FILTER, i_unit=I_UNIT,
                  fref=FREF, cycles=CYCLES):
    """K of icp = K / delta_count, which places the crossover at fc."""
    return 2 * math.pi * fc * cycles * delta_v / (r_filter * i_unit * fref)


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def _band_table(bands):
    table = []
    for index, band in enumerate(bands):
        try:
            low, middle, high = band
        except (TypeError, ValueError):
            raise RuleError(f"band {index} must give three values (levels 0, 1, 2)") from None
        low = _positive(low, f"band {index} level 0")
        middle = _positive(middle, f"band {index} level 1")
        high = _positive(high, f"band {index} level 2")
        if not low < middle < high:
            raise RuleError(f"band {index} is not rising with level: {low}, {middle}, {high}")
        table.append((low, middle, high))
    if not table:
        raise RuleError("no bands given")
    return table


def choose_band(bands, n, fref=FREF, margin=MARGIN):
    """Band for ratio N from each band's frequencies at levels 0, 1 and 2.

    A band is accepted when N*fref and (N+2)*fref (the latter up to 16) lie
    inside [f0*(1+margin), f2*(1-margin)]. The accepted band whose level-1
    frequency is nearest N*fref is chosen. With none accepted, cal_fail is
    set and the band whose f0..f2 range lies closest to N*fref is kept. Ties
    go to the lower band number.
    """
    check_ratio(n)
    table = _band_table(bands)
    target = n * _positive(fref, "fref")
    targets = [target] + ([(n + 2) * fref] if n + 2 <= max(RATIOS) else [])

    accepted = tuple(index for index, (low, _, high) in enumerate(table)
                     if all(low * (1 + margin) <= f <= high * (1 - margin) for f in targets))
    if accepted:
        band = min(accepted, key=lambda index: (abs(table[index][1] - target), index))
        return BandChoice(band, accepted, False)

    def distance(index):
        low, middle, high = table[index]
        outside = max(low - target, target - high, 0.0)
        return (outside, abs(middle - target), index)

    return BandChoice(min(range(len(table)), key=distance), (), True)


def choose_band_from_counts(counts, n, fref=FREF, cycles=CYCLES, margin=MARGIN):
    """choose_band on fb counts over cycles ref cycles at levels 0, 1 and 2."""
    check_ratio(n)
    bands = []
    for index, band in enumerate(counts):
        try:
            values = tuple(band)
        except TypeError:
            raise RuleError(f"band {index} must give three counts") from None
        if len(values) != 3:
            raise RuleError(f"band {index} must give three counts, not {len(values)}")
        bands.append(tuple(frequency_from_count(value, n, fref, cycles) for value in values))
    return choose_band(bands, n, fref, margin)


# ------------------------------------------------------------------------------
# Pump code
# ------------------------------------------------------------------------------

def _clamp(code):
    return max(ICP_MIN, min(ICP_MAX, code))


def icp_from_gain(delta_count, k=K_ICP):
    """icp = round(K / delta_count), halves rounded up, clamped to 1..31."""
    _count(delta_count, "delta_count")
    if delta_count == 0:
        raise RuleError("delta_count of zero: the band did not tune between levels 0 and 2")
    return _clamp((2 * k + delta_count) // (2 * delta_count))


def icp_for_ratio_step(icp, n_old, n_new):
    """icp after a ratio step with the band held, scaled by N_new/N_old."""
    check_ratio(n_old)
    check_ratio(n_new)
    if isinstance(icp, bool) or not isinstance(icp, numbers.Integral) or not ICP_MIN <= icp <= ICP_MAX:
        raise RuleError(f"icp must be a code from {ICP_MIN} to {ICP_MAX}, not {icp!r}")
    return _clamp((2 * icp * n_new + n_old) // (2 * n_old))


# ------------------------------------------------------------------------------
# Band held on a ratio write
# ------------------------------------------------------------------------------

HOLD   = "hold"
SEARCH = "search"


def hold_band_on_ratio_step(stored_counts, n_old, n_new, cycles=CYCLES, margin=MARGIN):
    """Hold the band on a ratio write, or run the band search.

    stored_counts are the level-0 and level-2 counts kept from CHECK, taken
    at ratio n_old. They are rescaled to n_new, where the new target N*fref
    is a count of exactly cycles, and the band is held only if that target
    lies between them with margin to spare at each end.
    """
    check_ratio(n_old)
    check_ratio(n_new)
    try:
        low, high = stored_counts
    except (TypeError, ValueError):
        raise RuleError(f"stored counts must be the level-0 and level-2 counts, "
                        f"not {stored_counts!r}") from None
    low = _count(low, "level-0 count")
    high = _count(high, "level-2 count")
    if not 0 < low < high:
        raise RuleError(f"stored counts must rise from level 0 to level 2, not {low}, {high}")

    low, high = low * n_old / n_new, high * n_old / n_new
    inside = low * (1 + margin) <= cycles <= high * (1 - margin)
    return HOLD if inside else SEARCH


# ------------------------------------------------------------------------------
# Count limits for the controller
# ------------------------------------------------------------------------------

def _spare(margin):
    # the margin as the decimal it is written as, so limits fall on whole counts exactly
    return Fraction(repr(float(margin)))


def acceptance_limits(n, cycles=CYCLES, margin=MARGIN):
    """Most level-0 count and least level-2 count of a band accepted for ratio N.

    Both counts are taken at N over cycles ref cycles. The limits give the
    same acceptance as choose_band_from_counts.
    """
    check_ratio(n)
    spare = _spare(margin)
    top = n + 2 if n + 2 <= max(RATIOS) else n
    return (math.floor(Fraction(cycles) / (1 + spare)),
            math.ceil(Fraction(cycles * top) / (n * (1 - spare))))


def hold_limits(n_old, n_new, cycles=CYCLES, margin=MARGIN):
    """Most level-0 count and least level-2 count, taken at n_old, that hold the band at n_new.

    The limits give the same decision as hold_band_on_ratio_step.
    """
    check_ratio(n_old)
    check_ratio(n_new)
    spare = _spare(margin)
    low = math.floor(Fraction(cycles * n_new) / (1 + spare))
    high = math.ceil(Fraction(cycles * n_new) / (1 - spare))
    return low // n_old, -(-high // n_old)


# ------------------------------------------------------------------------------
# State order
# ------------------------------------------------------------------------------

# The trim moves the ring by up to about 20 % between codes 0 and 15, far more
# than the 2 % spare of band acceptance, so CHECK runs again once TRIM has
# settled. Band acceptance and icp then come from counts at the code that stays,
# and a refusal there sets trim_fail and counts once more at the reset code.
STATE_ORDER          = ("OFF", "BIAS", "BAND", "CHECK", "ACQUIRE", "TRIM", "CHECK", "ACQUIRE", "LOCKED")
FALLBACK_STATE_ORDER = ("OFF", "BIAS", "BAND", "CHECK", "ACQUIRE", "LOCKED")


def state_order(fallback=False):
    """States from reset to LOCKED, with a second CHECK after TRIM unless in fallback."""
    if not isinstance(fallback, bool):
        raise RuleError(f"fallback must be True or False, not {fallback!r}")
    return FALLBACK_STATE_ORDER if fallback else STATE_ORDER


def counts_are_current(order, trim_codes):
    """True when every CHECK after the last trim change counts at the code that stays.

    trim_codes gives the trim code in force in each state of order.
    """
    order, trim_codes = tuple(order), tuple(trim_codes)
    if len(order) != len(trim_codes) or not order:
        raise RuleError("one trim code is needed for each state")
    final = trim_codes[-1]
    checks = [index for index, state in enumerate(order) if state == "CHECK"]
    if not checks:
        return False
    return trim_codes[checks[-1]] == final and all(code == final for code in trim_codes[checks[-1]:])
