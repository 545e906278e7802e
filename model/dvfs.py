# ==============================================================================
# dvfs.py    ratio steps of the behavioural loop under the controller
# ==============================================================================

import math
import os
import pathlib
import re
import subprocess
import time
from dataclasses import dataclass

import numpy as np

from model import cosim, measure, relock
from model import run_behavioural as behavioural

MODEL        = pathlib.Path(__file__).resolve().parent
RATIO_START  = 12
RATIO_UP     = 14
STEPS        = 50            # time steps a cycle of the fastest analog waveform
REF_START    = 2e-9          # s, first ref edge
RELEASE      = 2.5           # ref periods from the first edge to reset release
HOLD_CYCLES  = 16            # ref cycles of LOCKED before the next write
LIMIT        = 16384         # ref cycles after release, enough for two band searches
REACH        = 0.25          # V, tuning curve kept this far beyond the outer levels
SAMPLE       = 1e-9          # s, spacing of the frequency record
TOLERANCE    = relock.TOLERANCE
NODES        = ("ratio_write", "program_done", "locked", "cal_fail",
                "state0", "state1", "state2", "band0", "band1", "band2",
                "icp0", "icp1", "icp2", "icp3", "icp4")
EVENTS       = ("d_ref", "d_fb") + tuple(f"cosim_{name}" for name in NODES)
FALLBACK     = "note: dvfs runs in fallback mode, because the behavioural loop has no duty detector"


class DvfsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Oscillator edges
# ------------------------------------------------------------------------------

# timed: d_osc places every ring edge from the model's rate output, so the
# solver resolves nothing faster than ref and the step is 50 a ref cycle.
# sliced: the model's own clk waveform is sliced, as in the relock run, which
# needs 50 steps a cycle of the fastest band and ran fourteen times longer at tt.
EDGES = {
    "timed":  """Aedges    rate  d_clk  ring_edges
.model ring_edges d_osc(cntl_array = [0 10] freq_array = [1e3 1e10] duty_cycle = 0.5
+                       init_phase = 0 rise_delay = 10p fall_delay = 10p)
""",
    "sliced": """Aedges    [clk] [d_clk]  ring_slicer
.model ring_slicer adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p)
""",
}


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

@dataclass
class Tuning:
    v0:      float         # V, level 1, where f0 is taken
    v_low:   float         # V, curve clamped below
    v_high:  float         # V, curve clamped above
    f0:      np.ndarray    # Hz, one a band
    kappa:   np.ndarray    # 1/V
    curve:   np.ndarray    # 1/V^2

    def frequency(self, vreg, band):
        dv = min(max(vreg, self.v_low), self.v_high) - self.v0
        return self.f0[band] * math.exp(self.kappa[band] * dv + self.curve[band] * dv * dv)


def fit_tuning(levels, curves, reach=REACH):
    """Quadratic in log frequency through each band's three measured levels.

    The clamp range reaches REACH beyond the outer levels but stops short of
    any band's turning point, so frequency never falls as vreg rises.
    """
    levels = np.asarray(levels, dtype=float)
    curves = np.asarray(curves, dtype=float)
    if levels.shape != (3,) or curves.ndim != 2 or curves.shape[1] != 3:
        raise DvfsError(f"need three levels and three frequencies a band, not {levels.shape} and {curves.shape}")
    if not (np.all(np.isfinite(curves)) and np.all(curves > 0) and np.all(np.diff(levels) > 0)):
        raise DvfsError("levels must rise and frequencies be finite and positive")
    dv = levels - levels[1]
    matrix = np.vstack([np.ones(3), dv, dv * dv]).T
    fits = np.array([np.linalg.solve(matrix, np.log(row)) for row in curves])
    v_low, v_high = levels[0] - reach, levels[2] + reach
    for _, kappa, curve in fits:
        if kappa <= 0:
            raise DvfsError(f"a band falls with vreg at level 1 (slope {kappa:.3f} /V)")
        if curve != 0:
            turn = levels[1] - kappa / (2 * curve)
            if curve > 0:
                v_low = max(v_low, turn + 0.02)
            else:
                v_high = min(v_high, turn - 0.02)
    if not (v_low < levels[0] and levels[2] < v_high):
        raise DvfsError(f"a band turns over between the preset levels (clamp {v_low:.3f} to {v_high:.3f} V)")
    return Tuning(float(levels[1]), float(v_low), float(v_high), np.exp(fits[:, 0]), fits[:, 1], fits[:, 2])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def counter_states(bits=4, states=8):
    """d_state table of a counter whose modulus is the ndiv input, 8 for codes outside 4 to 8."""
    lines = ["* counter of modulus ndiv, inputs ndiv3 to ndiv0"]
    for state in range(states):
        for code in range(2 ** bits):
            modulus = code if 4 <= code <= states else states
            following = 0 if state + 1 >= modulus else state + 1
            inputs = " ".join(str((code >> bit) & 1) for bit in reversed(range(bits)))
            lines.append(f"{state} {'1s' if state < 2 else '0s'} {inputs} -> {following}")
    return "\n".join(lines) + "\n"


def write_deck(folder, parts, vdd, header, edges="timed"):
    """Deck and its data files; returns the deck's path, the release, stop and step times."""
    if edges not in EDGES:
        raise DvfsError(f"edges must be one of {', '.join(EDGES)}, not {edges!r}")
    folder = pathlib.Path(folder)
    tuning = fit_tuning(parts.levels, parts.curves)
    period = 1 / parts.fref
    release = REF_START + RELEASE * period
    stop = release + LIMIT * period
    fastest = float(np.max(parts.curves)) if edges == "sliced" else parts.fref
    tmax = 1 / (STEPS * fastest)
    cycles = int(math.ceil((stop - REF_START) * parts.fref)) + 1
    reference = ["0.0 0s"]
    for k in range(cycles):
        reference += [f"{REF_START + k * period:.12e} 1s", f"{REF_START + (k + 0.5) * period:.12e} 0s"]

    params = {"supply": vdd, "i_unit": parts.i_unit, "f_reg": parts.f_reg, "v0": tuning.v0,
              "v_low": tuning.v_low, "v_high": tuning.v_high}
    params.update({f"level_{index}": value for index, value in enumerate(parts.levels)})
    for band in range(len(tuning.f0)):
        params.update({f"f0_{band}": tuning.f0[band], f"kappa_{band}": tuning.kappa[band],
                       f"curve_{band}": tuning.curve[band]})
    width = max(map(len, params))
    bridge = cosim.deck_part(vdd, {"ref_clk": "d_ref", "reset_n": "d_reset_n", "fb": "d_fb", "duty": "zero"},
                             {"bias_enable": "enable"}, digital=cosim.INPUTS)
    events = " ".join(EVENTS)
    deck = f"""umaring behavioural loop under the controller, N = {RATIO_START} to {RATIO_UP} and back
{_header_line(header)}

{chr(10).join(f".param {name:<{width}} = {value:.9g}" for name, value in params.items())}

.include {MODEL / "filter.sp"}
.include {MODEL / "dvfs.sp"}
{EDGES[edges]}{bridge}
.ic v(vctrl) = {parts.levels[1]:.6f}  v(xfilter.c1) = {parts.levels[1]:.6f}
.options method = trap

.control
pre_osdi {behavioural.OSDI}
set num_threads = 1
save v(rate) v(vctrl) v(program_done) v(cal_fail)
stop when v(program_done) > {vdd / 2:g}
stop when v(cal_fail) > {vdd / 2:g}
tran {SAMPLE:g} {stop:.9e} 0 {tmax:.6e} uic
eprint {events} > events.txt
let run_end = time[length(time) - 1]
print run_end
linearize v(rate) v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata rate.txt v(rate) v(vctrl)
.endc

.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    files = {"ref.txt": "\n".join(reference) + "\n", "reset.txt": f"0.0 0s\n{release:.12e} 1s\n",
             "counter.txt": counter_states(), "dvfs_run.sp": deck}
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder / "dvfs_run.sp", release, stop, tmax


def _header_line(header):
    try:
        return behavioural._header_line(behavioural.Settings(header=header))
    except behavioural.RunError as error:
        raise DvfsError(str(error)) from None


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# A stop condition of the control block ends the transient with this line
STOPPED  = "tran simulation interrupted"
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBLEMS = re.compile(r"(?i)error|singular|timestep too small|aborted|interrupted")


def run_ngspice(deck):
    """Runs the deck in its folder; returns wall seconds, whether a stop condition ended it
    and the last time point.

    linearize pads the record with zeros up to the tran stop time when a stop
    condition ended the run, so the record is cut at the last time point.
    """
    folder = deck.parent
    if not os.path.isfile(behavioural.OSDI):
        raise DvfsError(f"{behavioural.OSDI} missing: openvaf model/vco.va -o {behavioural.OSDI}")
    started = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    wall = time.perf_counter() - started
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    problems = [line for line in text.splitlines() if PROBLEMS.search(line) and STOPPED not in line]
    if done.returncode != 0 or problems:
        raise DvfsError(f"{deck}: " + (problems[0] if problems else f"ngspice exit code {done.returncode}"))
    ends = re.findall(rf"(?m)^run_end\s*=\s*({NUMBER})", text)
    if len(ends) != 1:
        raise DvfsError(f"{deck}: ngspice printed {len(ends)} end times, one expected")
    return wall, STOPPED in text, float(ends[0])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def first_after(times, start):
    """First time after start, or None."""
    later = np.asarray(times, dtype=float)
    later = later[later > start]
    return float(later[0]) if later.size else None


def band_held(tracks, start, stop):
    """1 when the band code holds one known value from start to stop."""
    changes = [moment for moment, _ in cosim.code_changes(tracks, "cosim_band", 3) if start < moment <= stop]
    return int(not changes)


def settle(times, rate, target, start, stop, fref):
    """Time from start until the output frequency stays within TOLERANCE of target, up to stop."""
    times = np.asarray(times, dtype=float)
    rate = np.asarray(rate, dtype=float)
    kept = (times >= start - 2 / fref) & (times <= stop)
    middles, average = relock.window_average(times[kept], rate[kept], 1 / fref)
    return relock.settle_time(middles, average, target, start, TOLERANCE)


@dataclass
class Step:
    name:      str
    ratio:     int
    write:     float
    lock:      float = None
    settle:    float = None
    held:      int   = None
    before:    tuple = None     # band and icp at the write
    after:     tuple = None     # band and icp at lock, or at the end


def steps(tracks, record, release, end, fref, ratios=(RATIO_UP, RATIO_START)):
    """Enable time, first lock, and the figures of each ratio write, from the run's records."""
    states = cosim.code_changes(tracks, "cosim_state", 3)
    bias = next((moment for moment, state in states if cosim.STATES[state] == "BIAS"), None)
    if bias is None:
        raise DvfsError("the controller never left OFF")

    # The enable write starts a falling edge and the sequencer leaves OFF a
    # rising edge and one cycle later
    enable = bias - 1.5 / fref
    locks = measure.rises(tracks["cosim_locked"])
    writes = [moment for moment in measure.rises(tracks["cosim_ratio_write"]) if moment > bias]
    first = first_after(locks, enable)

    found = []
    for index, write in enumerate(writes[:len(ratios)]):
        stop = writes[index + 1] if index + 1 < len(writes) else end
        step = Step(("up", "down")[index] if index < 2 else f"step{index}", ratios[index], write)
        step.before = (cosim.code_at(tracks, "cosim_band", 3, write), cosim.code_at(tracks, "cosim_icp", 5, write))
        step.lock = first_after(locks[locks <= stop], write)
        moment = step.lock if step.lock is not None else end
        step.after = (cosim.code_at(tracks, "cosim_band", 3, moment), cosim.code_at(tracks, "cosim_icp", 5, moment))
        step.held = band_held(tracks, write, moment)
        try:
            step.settle = settle(record["time"], record["v(rate)"] * 1e9, ratios[index] * fref, write, stop, fref)
        except measure.MeasureError as error:
            print(f"note: dvfs {step.name} step has no settling time: {error}")
        found.append(step)
    return enable, first, found, states


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(site, parts, edges="timed"):
    folder = pathlib.Path(site["dir"]) / "dvfs"
    vdd = site["vdd"]
    cosim.build(folder, cosim.automatic_program(RATIO_START, True, [RATIO_UP, RATIO_START], HOLD_CYCLES))
    deck, release, stop, tmax = write_deck(folder, parts, vdd, site["header"], edges)
    wall, stopped, end = run_ngspice(deck)

    tracks = measure.read_events(folder / "events.txt", EVENTS)
    record = measure.read_wrdata(folder / "rate.txt")
    kept = record["time"] <= end
    record = {name: values[kept] for name, values in record.items()}
    if not stopped and end < stop * (1 - 1e-9):
        raise DvfsError(f"the run ends at {end:g} s, before {stop:g} s")
    enable, first, found, states = steps(tracks, record, release, end, parts.fref)
    final = cosim.code_at(tracks, "cosim_state", 3, end)

    print(FALLBACK)
    print(f"note: dvfs ran {(end - release) * 1e6:.1f} us in {wall:.1f} s, {edges} ring edges, time step at most "
          f"{tmax * 1e12:.1f} ps, final state {cosim.STATES[final]}, states "
          + " ".join(cosim.STATES[state] for _, state in states[1:]))
    print(f"dvfs_cal_fail = {int(measure.rises(tracks['cosim_cal_fail']).size > 0)}")
    print(f"dvfs_final_state = {final}")
    print(f"dvfs_wall_s = {wall:.1f}")
    if first is None:
        print(f"note: dvfs no lock at N = {RATIO_START} after enable, controller in "
              f"{cosim.STATES[final]} at {(end - release) * 1e6:.1f} us with band "
              f"{cosim.code_at(tracks, 'cosim_band', 3, end)} and icp {cosim.code_at(tracks, 'cosim_icp', 5, end)}")
        return
    print(f"dvfs_enable_to_lock_us = {(first - enable) * 1e6:.4f}")
    for step in found:
        tag = f"dvfs_{step.name}"
        print(f"{tag}_band_before = {step.before[0]}")
        print(f"{tag}_icp_before = {step.before[1]}")
        print(f"{tag}_band_after = {step.after[0]}")
        print(f"{tag}_icp_after = {step.after[1]}")
        print(f"{tag}_band_held = {step.held}")
        if step.lock is None:
            print(f"note: dvfs {step.name} step to N = {step.ratio} has no lock by the end of the run")
        else:
            print(f"{tag}_lock_us = {(step.lock - step.write) * 1e6:.4f}")
        if step.settle is not None:
            print(f"{tag}_settle_us = {step.settle * 1e6:.4f}")
    if len(found) < 2:
        print(f"note: dvfs made {len(found)} of 2 ratio writes")
