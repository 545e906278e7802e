# ==============================================================================
# cosim.py    controller build and XSPICE bridge for d_cosim
# ==============================================================================

import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

RTL = ("synchronizer.sv", "reset_sync.sv", "fb_counter.sv", "frequency_counter.sv", "divider.sv",
       "band_search.sv", "gain_check.sv", "ratio_step.sv", "trim_search.sv", "lock_detector.sv",
       "registers.sv", "sequencer.sv", "umaring_controller.sv")
WRAPPER = ROOT / "tb" / "controller_cosim.sv"
PROGRAM = "cosim_program.svh"
VVP     = "controller.vvp"

# Vector bits of tb/controller_cosim.sv, bit 0 first
INPUTS  = ("ref_clk", "reset_n", "fb", "duty")
OUTPUTS = ("ratio_write", "program_done", "bias_enable", "preset", "level0", "level1", "pump_enable",
           "icp0", "icp1", "icp2", "icp3", "icp4", "band0", "band1", "band2",
           "trim0", "trim1", "trim2", "trim3", "ndiv0", "ndiv1", "ndiv2", "ndiv3",
           "detector_enable", "swap", "locked", "cal_fail", "trim_fail", "state0", "state1", "state2")

REGISTERS = {"control": 0, "ratio": 1, "band": 2, "trim": 3, "icp": 4}
STATES    = ("OFF", "BIAS", "BAND", "CHECK", "ACQUIRE", "TRIM", "LOCKED", "CAL_FAIL")

# Bridge timing
THRESHOLD    = 0.5         # of vdd, input slicing level
INPUT_DELAY  = 10e-12      # s, adc_bridge edge delay
OUTPUT_DELAY = 100e-12     # s, d_cosim output delay, about a flop's clock-to-output
OUTPUT_EDGE  = 50e-12      # s, dac_bridge rise and fall time


class CosimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Register host program
# ------------------------------------------------------------------------------

def write(register, value):
    if register not in REGISTERS:
        raise CosimError(f"no register named {register!r}")
    return f"write_register(3'd{REGISTERS[register]}, {int(value)});"


def wait_cycles(cycles):
    return f"wait_cycles({int(cycles)});"


def wait_locked(cycles):
    return f"wait_locked({int(cycles)});"


def manual_program(band, trim, icp, n):
    """Manual mode with the given codes and ratio, then enable."""
    return [write("control", 4), write("band", band), write("trim", trim), write("icp", icp),
            write("ratio", n), write("control", 5)]


def automatic_program(n, fallback, steps, hold=16):
    """Calibration at N = n, then one ratio write for each of steps once LOCKED holds.

    The host waits two cycles after a write before it watches locked, because
    locked drops only once the sequencer has taken the write.
    """
    lines = [write("ratio", n), write("control", 3 if fallback else 1), wait_locked(hold)]
    for ratio in steps:
        lines += [write("ratio", ratio), wait_cycles(2), wait_locked(hold)]
    return lines


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder, program):
    """Compile the wrapper with its host program into folder/controller.vvp."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise CosimError("iverilog is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "rtl" / name for name in RTL] + [WRAPPER]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise CosimError("missing source: " + ", ".join(missing))

    # Icarus looks for an include in its working directory before the -I
    # folders, so it runs in the folder, where a stale program elsewhere
    # cannot be picked up
    (folder / PROGRAM).write_text("".join(f"        {line}\n" for line in program))
    done = subprocess.run([iverilog, "-g2012", "-o", VVP, "-I", ".", "-s", "controller_cosim",
                           *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / VVP).is_file():
        raise CosimError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return folder / VVP


# ------------------------------------------------------------------------------
# XSPICE part of a deck
# ------------------------------------------------------------------------------

def deck_part(vdd, inputs, outputs=None, prefix="cosim", digital=()):
    """adc_bridge, d_cosim and dac_bridge lines for the controller.

    inputs maps every name of INPUTS to an analog node, or to a digital node
    for the names in digital. outputs maps names of OUTPUTS to analog nodes,
    and an output left out is driven on a node named after it. The digital
    outputs are the nodes PREFIX_NAME. The deck runs in the folder that holds
    controller.vvp.
    """
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise CosimError("no node for input " + ", ".join(missing))
    outputs = dict(outputs or {})
    unknown = [name for name in outputs if name not in OUTPUTS]
    if unknown:
        raise CosimError("no controller output " + ", ".join(unknown))
    nodes = [outputs.get(name, name) for name in OUTPUTS]

    # d_cosim lists each vector from its top bit down
    sliced = [name for name in reversed(INPUTS) if name not in digital]
    digital_in = " ".join(inputs[name] if name in digital else f"{prefix}_{name}" for name in reversed(INPUTS))
    digital_out = " ".join(f"{prefix}_{name}" for name in reversed(OUTPUTS))
    analog_out = " ".join(reversed(nodes))
    level = THRESHOLD * vdd
    slicer = ""
    if sliced:
        slicer = f"""A{prefix}_in    [{" ".join(inputs[name] for name in sliced)}]
+ [{" ".join(f"{prefix}_{name}" for name in sliced)}]  {prefix}_slicer
.model {prefix}_slicer     adc_bridge(in_low = {level:g} in_high = {level:g}
+                          rise_delay = {INPUT_DELAY:g} fall_delay = {INPUT_DELAY:g})
"""
    return f"""
* Controller through d_cosim: inputs sliced at vdd/2 with {INPUT_DELAY * 1e12:g} ps of delay,
* outputs {OUTPUT_DELAY * 1e12:g} ps after their clock edge, driven with {OUTPUT_EDGE * 1e12:g} ps edges
{slicer}A{prefix}       [{digital_in}]
+ [{digital_out}]  {prefix}_controller
A{prefix}_out   [{digital_out}]
+ [{analog_out}]  {prefix}_driver
.model {prefix}_controller d_cosim(simulation = "ivlng" sim_args = ["{VVP}"] delay = {OUTPUT_DELAY:g})
.model {prefix}_driver     dac_bridge(out_low = 0 out_high = {vdd:g} out_undef = {vdd / 2:g}
+                          t_rise = {OUTPUT_EDGE:g} t_fall = {OUTPUT_EDGE:g})
"""


# ------------------------------------------------------------------------------
# Event tracks
# ------------------------------------------------------------------------------

def level_at(track, time):
    """Level of a node at a time, after any change at that same time."""
    times, levels = track
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise CosimError(f"no event at or before {time:g} s")
    return int(levels[index])


def code_at(tracks, prefix, width, time):
    """Integer code of nodes prefix0.. at a time; an unknown bit is an error."""
    value = 0
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in tracks:
            raise CosimError(f"no events of {name}")
        level = level_at(tracks[name], time)
        if level < 0:
            raise CosimError(f"{name} is unknown at {time:g} s")
        value |= level << bit
    return value


def code_changes(tracks, prefix, width):
    """(time, code) at every change of the code held by nodes prefix0.., unknown bits left out."""
    moments = np.unique(np.concatenate([tracks[f"{prefix}{bit}"][0] for bit in range(width)
                                        if f"{prefix}{bit}" in tracks] or [np.zeros(0)]))
    changes = []
    for moment in moments:
        try:
            value = code_at(tracks, prefix, width, moment)
        except CosimError:
            continue
        if not changes or changes[-1][1] != value:
            changes.append((float(moment), value))
    if not changes:
        raise CosimError(f"no known code on {prefix}0 to {prefix}{width - 1}")
    return changes


def window_error(ref_rises, fb_rises, end, cycles=256):
    """fb edges counted over the cycles ref periods ending at the last ref edge by end, less cycles."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    before = ref_rises[ref_rises <= end]
    if before.size < cycles + 1:
        raise CosimError(f"only {before.size} ref edges by {end:g} s, {cycles + 1} needed")
    first, last = before[-cycles - 1], before[-1]
    return int(np.count_nonzero((fb_rises > first) & (fb_rises <= last))) - cycles
