# ==============================================================================
# measure.py    edge times, phase error and lock error
# ==============================================================================

import math
import os

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _increasing(times, name, strict=True):
    steps = np.diff(times)
    if strict and np.any(steps <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    if np.any(steps < 0):
        raise MeasureError(f"{name} goes back in time")
    return times


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    names = lines[0]
    width = len(names)
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(set(names)) != width:
        raise MeasureError(f"{path}: repeated column names {names} (set wr_singlescale)")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return {name: table[:, column] for column, name in enumerate(names)}


STATES = {"0": 0, "1": 1, "U": -1}


def read_events(path, names):
    """Changes of digital nodes in an ngspice eprint file, as (times, levels) for each node.

    A level is 1 or 0, of any strength, or -1 for an unknown state. The file
    must list exactly the nodes in names, in that order.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]

    try:
        start = next(k for k, fields in enumerate(lines) if fields == ["Time", "or", "Step"])
    except StopIteration:
        raise MeasureError(f"{path}: not an eprint file (no 'Time or Step' line)") from None
    header = [fields[0] for fields in lines[start + 1:start + 1 + len(names)]]
    if header != list(names):
        raise MeasureError(f"{path}: nodes {header}, expected {list(names)}")

    # data rows end where the messages and statistics sections begin
    rows = lines[start + 1 + len(names):]
    rows = rows[:next((k for k, fields in enumerate(rows) if fields[0].startswith("****")),
                      len(rows))]
    if not rows:
        raise MeasureError(f"{path}: no events")
    tracks = {name: ([], []) for name in names}
    last = -math.inf
    for number, fields in enumerate(rows, start=1):
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}: event row {number} has {len(fields)} fields")
        try:
            time = float(fields[0])
        except ValueError:
            raise MeasureError(f"{path}: event row {number} has no time") from None
        if not math.isfinite(time) or time < last:
            raise MeasureError(f"{path}: event row {number} goes back in time")
        last = time
        for name, state in zip(names, fields[1:]):
            if state[:1] not in STATES:
                raise MeasureError(f"{path}: event row {number} has state {state!r}")
            times, levels = tracks[name]
            if not levels or levels[-1] != STATES[state[0]]:
                times.append(time)
                levels.append(STATES[state[0]])
    return {name: (np.array(times), np.array(levels, dtype=int)) for name, (times, levels) in tracks.items()}


def rises(track):
    """Times at which a node goes from 0 to 1."""
    times, levels = track
    return times[1:][(levels[:-1] == 0) & (levels[1:] == 1)]


def read_eprint(path, names):
    """Rising-edge times of digital nodes from an ngspice eprint file."""
    return {name: rises(track) for name, track in read_events(path, names).items()}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, values, level, edge="rise"):
    """Times at which a waveform crosses level, linearly interpolated.

    Repeated time points, which ngspice writes at breakpoints, are accepted.
    """
    time = _increasing(_series(time, "time"), "time", strict=False)
    values = _series(values, "values")
    if time.size != values.size:
        raise MeasureError(f"time has {time.size} points and values {values.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not math.isfinite(level):
        raise MeasureError("crossing level must be finite")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    before, after = values[:-1], values[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))

    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def period(edges):
    """Median spacing of a list of edge times."""
    edges = _increasing(_series(edges, "edges"), "edges")
    if edges.size < 2:
        raise MeasureError("a period needs at least two edges")
    return float(np.median(np.diff(edges)))


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def phase_error(ref_edges, fb_edges):
    """fb-minus-ref error at every ref edge, fb edge taken as the nearest one.

    Ref edges outside the span of fb edges (by more than half a ref period)
    are dropped. Returns the ref edge times and the errors.
    """
    ref_edges = _increasing(_series(ref_edges, "ref edges"), "ref edges")
    fb_edges = _increasing(_series(fb_edges, "fb edges"), "fb edges")
    if fb_edges.size == 0:
        raise MeasureError("no fb edges")
    half = 0.5 * period(ref_edges)

    inside = (ref_edges >= fb_edges[0] - half) & (ref_edges <= fb_edges[-1] + half)
    ref_edges = ref_edges[inside]
    if ref_edges.size == 0:
        raise MeasureError("no ref edge falls within the fb edges")

    right = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    left = right - 1
    if fb_edges.size == 1:
        nearest = np.zeros(ref_edges.size, dtype=int)
    else:
        later = np.abs(fb_edges[right] - ref_edges) < np.abs(fb_edges[left] - ref_edges)
        nearest = np.where(later, right, left)
    return ref_edges, fb_edges[nearest] - ref_edges


def lock_error(ref_edges, fb_edges, cycles=16, before=None):
    """Largest abs(t_fb - t_ref) over the last cycles ref edges before a time."""
    times, errors = phase_error(ref_edges, fb_edges)
    if before is not None:
        keep = times < before
        times, errors = times[keep], errors[keep]
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} paired edges, {cycles} needed for the lock error")
    return float(np.max(np.abs(errors[-cycles:])))


# ------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------

def remaining_error(times, errors, t_step, step, baseline_cycles=16):
    """Share of a ref phase step left in the error, one value a ref cycle.

    step is the ref delay (positive when ref moves later), which lowers
    fb-minus-ref by step at the first ref edge after t_step, so t_step must
    fall between the last unstepped ref edge and the first stepped one. The
    baseline is the mean error over the baseline_cycles edges before t_step.
    Times are counted from the first stepped ref edge.
    """
    times = _increasing(_series(times, "times"), "times")
    errors = _series(errors, "errors")
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times and {errors.size} errors")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError("step must be finite and non-zero")

    prior = errors[times < t_step]
    if prior.size == 0:
        raise MeasureError("no error sample before the step")
    baseline = float(np.mean(prior[-baseline_cycles:]))

    after = times >= t_step
    if np.count_nonzero(after) < 2:
        raise MeasureError("fewer than two error samples after the step")
    return times[after] - times[after][0], (baseline - errors[after]) / step


def settling_times(elapsed, remaining, fractions=(0.5, 0.1)):
    """First times at which the remaining error falls to each fraction."""
    elapsed = _increasing(_series(elapsed, "elapsed"), "elapsed")
    remaining = _series(remaining, "remaining")
    if elapsed.size != remaining.size or elapsed.size < 2:
        raise MeasureError("elapsed and remaining must match and hold two samples or more")
    if remaining[0] <= max(fractions):
        raise MeasureError(
            f"remaining error starts at {remaining[0]:.3f}, so the step was not seen "
            "(wrong sign or wrong instant)")

    result = []
    for fraction in fractions:
        below = np.flatnonzero(remaining <= fraction)
        if below.size == 0:
            raise MeasureError(f"remaining error never falls to {fraction:g}")
        k = below[0]
        share = (remaining[k - 1] - fraction) / (remaining[k - 1] - remaining[k])
        result.append(float(elapsed[k - 1] + share * (elapsed[k] - elapsed[k - 1])))
    return tuple(result)


# ------------------------------------------------------------------------------
# Lock and step figures of a closed loop
# ------------------------------------------------------------------------------

def lock_time(times, errors, limit=150e-12):
    """Ref edge after which every error stays within limit."""
    times = _increasing(_series(times, "times"), "times")
    errors = _series(errors, "errors")
    if times.size != errors.size or times.size == 0:
        raise MeasureError(f"{times.size} times and {errors.size} errors")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        raise MeasureError(f"the error is still beyond {limit * 1e12:.0f} ps at the last edge")
    return float(times[outside[-1] + 1])


def count_errors(clock_edges, fb_edges, ratio, periods=10):
    """Number of fb periods that do not hold exactly ratio clock edges.

    An fb period runs from one fb edge up to the next, the first edge
    included. At least periods whole fb periods must lie within the clock
    record.
    """
    clock_edges = _increasing(_series(clock_edges, "clock edges"), "clock edges")
    fb_edges = _increasing(_series(fb_edges, "fb edges"), "fb edges")
    if isinstance(ratio, bool) or int(ratio) != ratio or ratio < 1:
        raise MeasureError(f"ratio must be a positive whole number, not {ratio!r}")
    if clock_edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    inside = fb_edges[(fb_edges > clock_edges[0]) & (fb_edges < clock_edges[-1])]
    if inside.size < periods + 1:
        raise MeasureError(f"{max(inside.size - 1, 0)} whole fb periods within the clock record, "
                           f"{periods} needed")
    counts = np.diff(np.searchsorted(clock_edges, inside))
    return int(np.count_nonzero(counts != ratio))


def correction_sign(time, vctrl, t_step, t_half, remaining, step, period):
    """1 when the loop corrects a ref step the right way, else 0.

    A ref step made later (step > 0) leaves fb early, so the pump must pull
    vctrl down to slow the ring. The right way is a mean vctrl from t_step to
    t_half on that side of its mean over the period before t_step, and a
    remaining share at the last edge under half of its first value.
    """
    time = _increasing(_series(time, "time"), "time", strict=False)
    vctrl = _series(vctrl, "vctrl")
    remaining = _series(remaining, "remaining")
    if time.size != vctrl.size:
        raise MeasureError(f"time has {time.size} points and vctrl {vctrl.size}")
    if not (math.isfinite(step) and step != 0):
        raise MeasureError("step must be finite and non-zero")
    if not (math.isfinite(period) and period > 0 and t_half > t_step):
        raise MeasureError("the period must be positive and t_half after t_step")
    if remaining.size < 2:
        raise MeasureError("fewer than two remaining-error samples")

    before = (time >= t_step - period) & (time < t_step)
    after = (time >= t_step) & (time <= t_half)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("too few vctrl samples around the step")
    move = np.mean(vctrl[after]) - np.mean(vctrl[before])
    shrinks = abs(remaining[-1]) < 0.5 * abs(remaining[0])
    return int(move * step < 0 and shrinks)


def step_error_pct(transistor_times, model_times):
    """Largest relative difference of the model's step times, in % of the transistors'."""
    transistor_times = _series(transistor_times, "transistor step times")
    model_times = _series(model_times, "model step times")
    if transistor_times.size != model_times.size or transistor_times.size == 0:
        raise MeasureError("the two sides need the same number of step times")
    if np.any(transistor_times <= 0) or np.any(model_times <= 0):
        raise MeasureError("step times must be positive")
    return float(100 * np.max(np.abs(model_times - transistor_times) / transistor_times))
