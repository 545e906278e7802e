# ==============================================================================
# loop.py    charge-pump loop gain, bandwidth and step response
# ==============================================================================

import math
import numbers
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg

from model import measure

FREF   = 62.5e6      # Hz
R      = 8e3         # ohm
C1     = 85e-12      # F
C2     = 2.1e-12     # F
ICP    = 8e-6        # A
KVCO   = 2.5e9       # Hz/V at N = 16
N      = 16
F_REG  = 50e6        # Hz, regulator pole

GRID_POINTS   = 2000       # log grid, 1 kHz to 1 GHz
REFINE_STEPS  = 60         # bisection steps on each crossing


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    fref:  float = FREF
    r:     float = R
    c1:    float = C1
    c2:    float = C2
    icp:   float = ICP
    kvco:  float = KVCO
    n:     int   = N
    f_reg: float = F_REG
    delay: float = None      # PFD sampling delay, Tref/2 when None

    def __post_init__(self):
        for name in ("fref", "r", "c1", "c2", "icp", "kvco", "n", "f_reg", "delay"):
            value = getattr(self, name)
            if value is None and name in ("f_reg", "delay"):
                continue
            valid = (isinstance(value, numbers.Real) and not isinstance(value, bool)
                     and math.isfinite(value) and (value >= 0 if name == "delay" else value > 0))
            if not valid:
                raise LoopError(f"{name} must be finite and positive, not {value!r}")

    @property
    def sampling_delay(self):
        return 0.5 / self.fref if self.delay is None else self.delay

    def scaled(self, gain):
        """The same loop with Icp times gain."""
        return replace(self, icp=self.icp * gain)


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def filter_impedance(loop, s):
    total = loop.c1 + loop.c2
    pole = loop.r * loop.c1 * loop.c2 / total
    return (1 + s * loop.r * loop.c1) / (s * total * (1 + s * pole))


def open_loop(loop, frequency):
    """L(j*2*pi*f) = (Icp/2pi) Z (2pi Kvco)/(N s) exp(-s Tref/2) / (1 + s/w_reg)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain = loop.icp * loop.kvco * filter_impedance(loop, s) / (loop.n * s)
    gain = gain * np.exp(-s * loop.sampling_delay)
    if loop.f_reg is not None:
        gain = gain / (1 + s / (2 * math.pi * loop.f_reg))
    return gain


def closed_loop(loop, frequency):
    """H/N from reference phase to output phase, divided by N."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


# ------------------------------------------------------------------------------
# Crossings on a log grid
# ------------------------------------------------------------------------------

def _last_fall(function, level, low, high, points, steps):
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = function(grid)
    above = values >= level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise LoopError(f"no fall through {level:g} between {low:g} and {high:g} Hz")

    lower, upper = grid[falls[-1]], grid[falls[-1] + 1]
    for _ in range(steps):
        middle = math.sqrt(lower * upper)
        if function(middle) >= level:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def crossover(loop, low=1e3, high=1e9, points=GRID_POINTS, steps=REFINE_STEPS):
    """Open-loop unity-gain frequency fc (Hz) and phase margin (degrees)."""
    fc = _last_fall(lambda f: np.abs(open_loop(loop, f)), 1.0, low, high, points, steps)
    phase = math.degrees(np.angle(open_loop(loop, fc)))
    margin = 180.0 + phase
    while margin > 180.0:
        margin -= 360.0
    while margin <= -180.0:
        margin += 360.0
    return fc, margin


def bandwidth(transfer, low=1e3, high=1e9, points=GRID_POINTS, steps=REFINE_STEPS):
    """Highest frequency at which abs(transfer(f)) falls through half power."""
    level = math.sqrt(0.5)
    return _last_fall(lambda f: np.abs(transfer(f)), level, low, high, points, steps)


def loop_bandwidth(loop, **options):
    return bandwidth(lambda f: closed_loop(loop, f), **options)


def summary(loop):
    fc, margin = crossover(loop)
    return {"fc_hz": fc, "pm_deg": margin, "bw_hz": loop_bandwidth(loop)}


# ------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------

def sampled_loop(loop):
    """One reference period of the loop as x[k+1] = phi @ (x[k] + b * Icp * e[k]).

    The state holds the C1 and vctrl voltages, vreg (with a regulator pole)
    and the oscillator's excess phase in cycles. The pump's charge Icp*e
    arrives as an impulse at each ref edge, so the Tref/2 delay of L(s) is
    not added again here.
    """
    r, c1, c2 = loop.r, loop.c1, loop.c2
    rows = [[-1 / (r * c1), 1 / (r * c1)],
            [1 / (r * c2), -1 / (r * c2)]]
    if loop.f_reg is None:
        a = np.array([row + [0.0] for row in rows] + [[0.0, loop.kvco, 0.0]])
    else:
        w_reg = 2 * math.pi * loop.f_reg
        a = np.array([row + [0.0, 0.0] for row in rows]
                     + [[0.0, w_reg, -w_reg, 0.0], [0.0, 0.0, loop.kvco, 0.0]])
    b = np.zeros(len(a))
    b[1] = 1 / c2
    return linalg.expm(a / loop.fref), b


def step_remaining(loop, cycles=1024):
    """Share of a ref phase step left in fb-minus-ref, one value a ref cycle.

    A cycle-by-cycle simulation of the sampled loop: the error at each ref
    edge sets the pump charge, and the state is carried exactly to the next
    edge. Returns the times from the stepped edge and the remaining shares.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 2:
        raise LoopError(f"cycles must be a whole number of two or more, not {cycles!r}")
    phi, b = sampled_loop(loop)
    closed = phi @ (np.eye(len(b)) - np.outer(b, np.eye(len(b))[-1]) * loop.icp
                    / (loop.n * loop.fref))
    if np.max(np.abs(linalg.eigvals(closed))) >= 1:
        raise LoopError("sampled loop is unstable")

    # error e = -phase/(N fref) - 1 for a unit ref delay, remaining = -e
    state = np.zeros(len(b))
    remaining = np.empty(cycles)
    for k in range(cycles):
        error = -state[-1] / (loop.n * loop.fref) - 1.0
        remaining[k] = -error
        state = phi @ (state + b * loop.icp * error)
    return np.arange(cycles) / loop.fref, remaining


def step_times(loop, fractions=(0.5, 0.1), cycles=1024):
    """Times to each remaining fraction of a ref phase step."""
    elapsed, remaining = step_remaining(loop, cycles)
    return measure.settling_times(elapsed, remaining, fractions)
