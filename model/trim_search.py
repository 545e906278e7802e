# ==============================================================================
# trim_search.py    symmetry-trim search on duty detector decisions
# ==============================================================================

from dataclasses import dataclass

CODES       = range(16)
RESET_CODE  = 8
SWAP_STATES = (0, 1)

# More pull-up fingers raise the mean of p1 and lower that of the detector's
# inverted copy, so the undone decision turns from below to above balance as
# the code rises.
DUTY_RISES  = True


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    trim_fail: bool
    crossings: tuple        # crossing code in each swap state, None where there is none


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def check_decision(value):
    if isinstance(value, bool):
        return value
    if isinstance(value, int) and value in (0, 1):
        return bool(value)
    raise TrimError(f"a detector decision must be 0 or 1, not {value!r}")


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"trim code {code!r} is outside 0 to 15")
    return code


def undo(decision, swap):
    """True where p1's mean is above its copy's, with the swap taken out."""
    if swap not in SWAP_STATES:
        raise TrimError(f"swap state {swap!r} is neither 0 nor 1")
    return check_decision(decision) != bool(swap)


def passed(above, rising):
    """True once the decision lies on the far side of balance in the direction of the scan."""
    return above if rising else not above


# ------------------------------------------------------------------------------
# Crossing rule
# ------------------------------------------------------------------------------

def crossing(above, rising=DUTY_RISES):
    """Lowest code whose decision has passed balance while the code below has not.

    above holds the undone decision of every code from 0 to 15.
    """
    above = list(above)
    if len(above) != len(CODES):
        raise TrimError(f"{len(above)} decisions given, one for each of the {len(CODES)} codes needed")
    past = [passed(check_decision(value), rising) for value in above]
    for code in CODES[1:]:
        if past[code] and not past[code - 1]:
            return code
    return None


def bisect_crossing(read, rising=DUTY_RISES, start=None):
    """The same crossing as crossing() on monotonic decisions, from few reads.

    read(code) gives the undone decision at one code. Given a start code near
    the answer, the search steps outward from it by doubling steps before it
    bisects, so a crossing next to the start takes two reads.
    """
    low, high = CODES[0] - 1, CODES[-1] + 1        # bounds never read

    def past(code):
        return passed(check_decision(read(code)), rising)

    step = 1
    if start is not None and past(check_code(start)):
        high = start
        while high - low > 1:
            probe = max(high - step, low + 1)
            if not past(probe):
                low = probe
                break
            high, step = probe, 2 * step
    elif start is not None:
        low = start
        while high - low > 1:
            probe = min(low + step, high - 1)
            if past(probe):
                high = probe
                break
            low, step = probe, 2 * step

    while high - low > 1:
        middle = (low + high) // 2
        if past(middle):
            high = middle
        else:
            low = middle
    return high if high in CODES[1:] else None


def combine(crossings):
    """Rounded mean of the two crossings (half up), or the reset code with trim_fail."""
    crossings = tuple(crossings)
    if len(crossings) != len(SWAP_STATES):
        raise TrimError("one crossing is needed for each swap state")
    if any(code is None for code in crossings):
        return TrimResult(RESET_CODE, True, crossings)
    low, high = (check_code(code) for code in crossings)
    return TrimResult((low + high + 1) // 2, False, crossings)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def search_lists(decisions, rising=DUTY_RISES):
    """Linear scan of recorded raw decisions, decisions[swap][code]."""
    if len(decisions) != len(SWAP_STATES):
        raise TrimError("decisions are needed for both swap states")
    crossings = []
    for swap in SWAP_STATES:
        raw = list(decisions[swap])
        crossings.append(crossing([undo(value, swap) for value in raw], rising))
    return combine(crossings)


def search_detector(read, rising=DUTY_RISES):
    """Search outward from the reset code, then bisect, in each swap state.

    Each code is read once. read(code) settles the detector at one code and
    returns its raw decisions (swap low, swap high). Returns the result and
    the codes in the order read.
    """
    pairs = {}

    def decision(code, swap):
        if code not in pairs:
            pair = tuple(read(code))
            if len(pair) != len(SWAP_STATES):
                raise TrimError(f"code {code}: two decisions expected, got {pair!r}")
            pairs[code] = tuple(check_decision(value) for value in pair)
        return pairs[code][swap]

    return search_decisions(decision, rising)


def search_decisions(read, rising=DUTY_RISES):
    """The search of search_detector, asking for each decision only when the rule uses it.

    read(code, swap) gives one raw decision and is called at most once for
    each code and swap state. The swap-high search starts from the swap-low
    crossing, so which swap-high decisions it uses is known only once the
    swap-low search is done. Returns the result and the codes in the order
    first read.
    """
    readings = {}
    order = []

    def raw(code, swap):
        code = check_code(code)
        if (code, swap) not in readings:
            if code not in order:
                order.append(code)
            readings[code, swap] = check_decision(read(code, swap))
        return readings[code, swap]

    first = bisect_crossing(lambda code: undo(raw(code, 0), 0), rising, start=RESET_CODE)
    second = bisect_crossing(lambda code: undo(raw(code, 1), 1), rising, start=first)
    return combine((first, second)), order
