# ==============================================================================
# relock.py    behavioural relock after a band-held ratio step
# ==============================================================================

import math
import os
from dataclasses import dataclass

import numpy as np

from model import corner, measure, rules
from model import run_behavioural as behavioural

MODEL       = os.path.dirname(os.path.abspath(__file__))
REF_START   = 2e-9        # s, first ref edge
SAMPLE      = 0.1e-9      # s, vctrl record spacing
TOLERANCE   = 1e-3        # relative frequency error of a relocked loop
HOLD        = 1e-6        # s, record kept within tolerance after the relock time
AGREEMENT   = 2e-4        # fb-derived against vctrl-derived frequency at the end
STEPS       = 200         # time steps a ref cycle


class RelockError(RuntimeError):
    pass


@dataclass
class Step:
    f0:          float                 # Hz at v0
    v0:          float                 # V
    kappa:       float                 # 1/V
    icp_old:     float                 # A
    icp_new:     float                 # A
    f_reg:       float = 50e6          # Hz
    n_old:       int   = 12
    n_new:       int   = 14
    fref:        float = rules.FREF
    lock_time:   float = 3e-6          # s, from the first ref edge to the write
    after_time:  float = 12e-6         # s, after the write
    steps:       int   = STEPS
    header:      str   = None

    @property
    def write_time(self):
        """On a falling ref edge, half a cycle away from the counter's wrap."""
        return REF_START + (round(self.lock_time * self.fref) + 0.5) / self.fref

    @property
    def stop_time(self):
        return self.write_time + self.after_time

    def frequency(self, vreg):
        return self.f0 * np.exp(self.kappa * (np.asarray(vreg) - self.v0))


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

def fit_curve(levels, frequencies, n_old, n_new, fref=rules.FREF):
    """f0, v0 and kappa of an exponential through both lock points of a band."""
    f_old, f_new = n_old * fref, n_new * fref
    v_old, _ = corner.lock_point(levels, frequencies, f_old)
    v_new, _ = corner.lock_point(levels, frequencies, f_new)
    if (v_new - v_old) * (f_new - f_old) <= 0:
        raise RelockError(f"the band does not tune from {f_old / 1e6:.1f} to {f_new / 1e6:.1f} MHz "
                          f"(lock points {v_old:.4f} V and {v_new:.4f} V)")
    return f_old, v_old, math.log(f_new / f_old) / (v_new - v_old)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def counter_states(m_old, m_new):
    """d_state table of a counter of modulus m_old with the write low, m_new with it high."""
    high = min(m_old, m_new) // 2
    lines = [f"* counter of modulus {m_old} (write low) or {m_new} (write high)"]
    for state in range(max(m_old, m_new)):
        level = "1s" if state < high else "0s"
        for write, modulus in ((0, m_old), (1, m_new)):
            following = 0 if state + 1 >= modulus else state + 1
            lines.append(f"{state} {level} {write} -> {following}")
    return "\n".join(lines) + "\n"


def _header_line(step):
    try:
        return behavioural._header_line(step)
    except behavioural.RunError as error:
        raise RelockError(str(error)) from None


def write_deck(step, folder):
    m_old, m_new = rules.modulus(step.n_old), rules.modulus(step.n_new)
    if step.lock_time < 64 / step.fref or step.after_time < 2 * HOLD:
        raise RelockError("the run needs 64 ref cycles before the write and 2 us after it")
    tmax = 1 / (step.fref * step.steps)
    period = 1 / step.fref
    cycles = int(math.ceil((step.stop_time - REF_START) * step.fref)) + 1
    edges = ["0.0 0s"]
    for k in range(cycles):
        edges += [f"{REF_START + k * period:.12e} 1s", f"{REF_START + (k + 0.5) * period:.12e} 0s"]

    deck = f"""umaring behavioural relock from N = {step.n_old} to {step.n_new}
{_header_line(step)}

.param icp_old = {step.icp_old:.6e}
.param icp_new = {step.icp_new:.6e}
.param f0      = {step.f0:.6e}
.param v0      = {step.v0:.6f}
.param kappa   = {step.kappa:.6f}
.param f_reg   = {step.f_reg:.6e}

.include {os.path.join(MODEL, "filter.sp")}
.include {os.path.join(MODEL, "relock.sp")}

.ic v(vctrl) = {step.v0:.6f}  v(xfilter.c1) = {step.v0:.6f}
.options method = trap

.control
pre_osdi {behavioural.OSDI}
set num_threads = 1
tran {SAMPLE:.3e} {step.stop_time:.6e} 0 {tmax:.6e} uic
eprint d_ref d_fb > events.txt
linearize vctrl
set wr_singlescale
set wr_vecnames
wrdata vctrl.txt vctrl
.endc

.end
"""
    os.makedirs(folder, exist_ok=True)
    files = {"ref.txt": "\n".join(edges) + "\n",
             "write.txt": f"0.0 0s\n{step.write_time:.12e} 1s\n",
             "counter.txt": counter_states(m_old, m_new),
             "relock_run.sp": deck}
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return os.path.join(folder, "relock_run.sp")


# ------------------------------------------------------------------------------
# Frequency record
# ------------------------------------------------------------------------------

def regulator_output(times, vctrl, f_reg):
    """vreg of the oscillator's one-pole regulator, exact for a piecewise-linear vctrl."""
    times = measure._increasing(measure._series(times, "times"), "times")
    vctrl = measure._series(vctrl, "vctrl")
    if times.size != vctrl.size or times.size < 2:
        raise measure.MeasureError("times and vctrl must match and hold two samples or more")
    tau = 1 / (2 * math.pi * f_reg)
    vreg = np.empty_like(vctrl)
    vreg[0] = vctrl[0]
    for k in range(times.size - 1):
        h = times[k + 1] - times[k]
        slope = (vctrl[k + 1] - vctrl[k]) / h
        decay = math.exp(-h / tau)
        vreg[k + 1] = vctrl[k + 1] - slope * tau + (vreg[k] - vctrl[k] + slope * tau) * decay
    return vreg


def window_average(times, values, window):
    """Mean of values over the window before each sample, from the first full window on."""
    times = measure._increasing(measure._series(times, "times"), "times")
    values = measure._series(values, "values")
    if times.size != values.size:
        raise measure.MeasureError(f"{times.size} times and {values.size} values")
    if not (math.isfinite(window) and window > 0):
        raise measure.MeasureError(f"window must be finite and positive, not {window!r}")
    if times[-1] - times[0] < window:
        raise measure.MeasureError("the record is shorter than one window")

    integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))])
    full = times >= times[0] + window * (1 - 1e-9)
    earlier = np.interp(times[full] - window, times, integral)
    return times[full], (integral[full] - earlier) / window


def settle_time(times, values, target, start, tolerance=TOLERANCE, hold=HOLD):
    """Time from start until values stay within tolerance of target.

    The crossing into tolerance is interpolated between samples. The record
    must leave tolerance after start, or the step was not seen, and must stay
    inside for hold to its end, or the settling was not seen.
    """
    times = measure._increasing(measure._series(times, "times"), "times")
    values = measure._series(values, "values")
    if times.size != values.size:
        raise measure.MeasureError(f"{times.size} times and {values.size} values")
    if not (math.isfinite(target) and target > 0):
        raise measure.MeasureError(f"target must be finite and positive, not {target!r}")

    after = times >= start
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("fewer than two samples after the start")
    times, errors = times[after], np.abs(values[after] / target - 1)
    outside = np.flatnonzero(errors > tolerance)
    if outside.size == 0:
        raise measure.MeasureError("the record never leaves tolerance after the start, "
                                   "so the step was not seen")
    last = outside[-1]
    if last + 1 >= times.size:
        raise measure.MeasureError(f"still {errors[-1] * 100:.3f} % off target at the end "
                                   "of the record")

    share = (errors[last] - tolerance) / (errors[last] - errors[last + 1])
    settled = times[last] + share * (times[last + 1] - times[last])
    if times[-1] - settled < hold:
        raise measure.MeasureError(f"only {(times[-1] - settled) * 1e9:.0f} ns of record after "
                                   f"settling, {hold * 1e9:.0f} ns needed")
    return float(settled - start)


def fb_frequency(fb_edges, start, stop):
    """Mean fb frequency over the whole fb periods between two times."""
    fb_edges = measure._increasing(measure._series(fb_edges, "fb edges"), "fb edges")
    inside = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if inside.size < 3:
        raise measure.MeasureError("fewer than three fb edges in the span")
    return (inside.size - 1) / (inside[-1] - inside[0])


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

@dataclass
class Result:
    step:          Step
    relock:        float     # s, from the write
    locked_error:  float     # relative, before the write
    final_error:   float     # relative, over the last HOLD
    fb_error:      float     # relative, fb-derived output frequency over the last HOLD
    cpu_seconds:   float


def measure_run(step, folder):
    trace = measure.read_wrdata(os.path.join(folder, "vctrl.txt"))
    if "time" not in trace or "vctrl" not in trace:
        raise measure.MeasureError(f"{folder}/vctrl.txt lacks the time or vctrl column")
    edges = measure.read_eprint(os.path.join(folder, "events.txt"), ["d_ref", "d_fb"])

    vreg = regulator_output(trace["time"], trace["vctrl"], step.f_reg)
    times, average = window_average(trace["time"], step.frequency(vreg), 1 / step.fref)
    old, new = step.n_old * step.fref, step.n_new * step.fref

    before = (times > step.write_time - HOLD / 2) & (times <= step.write_time)
    locked = float(np.max(np.abs(average[before] / old - 1)))
    if locked > TOLERANCE:
        raise RelockError(f"not locked at N = {step.n_old} before the write "
                          f"({locked * 100:.3f} % off)")

    relock = settle_time(times, average, new, step.write_time)
    end = times > times[-1] - HOLD
    final = float(np.max(np.abs(average[end] / new - 1)))
    fb = fb_frequency(edges["d_fb"], times[-1] - HOLD, times[-1]) * step.n_new / new - 1
    if abs(fb - (np.mean(average[end]) / new - 1)) > AGREEMENT:
        raise RelockError(f"fb periods give {fb * 100:+.4f} % and the tuning law "
                          f"{(np.mean(average[end]) / new - 1) * 100:+.4f} % at the end")
    return relock, locked, final, fb


def run(step, folder):
    deck = write_deck(step, folder)
    cpu = behavioural.run_ngspice(deck, folder)
    relock, locked, final, fb = measure_run(step, folder)
    return Result(step, relock, locked, final, fb, cpu)
