#!/usr/bin/env python3
# ==============================================================================
# flow.py    controller through OpenROAD, timing and gate-level bench
# ==============================================================================

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import logic                                   # noqa: E402
from benches.logic import BenchError                        # noqa: E402

ROOT    = pathlib.Path(__file__).resolve().parent.parent
TOP     = "umaring_controller"
WORK    = ROOT / "build" / "flow"
SCRIPT  = ROOT / "flow" / "run.sh"
SDC     = ROOT / "flow" / "umaring_controller.sdc"
TOOLS   = ("openroad", "iverilog", "vvp", "make")
STAGE   = pathlib.Path("sky130hd", TOP, "base")

KIT     = pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd")
CORNERS = {
    "slow":    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
MODELS  = ("primitives.v", "sky130_fd_sc_hd.v")

INPUT_ACTIVITY = 0.1       # transitions per ref cycle

# Registers that the logic bench reads inside the controller, with their width
PROBES = (("CHECK_LOW", "gain_checker.low_count", 14),
          ("CHECK_HIGH", "gain_checker.high_count", 14),
          ("RATIO_PENDING", "register_file.ratio_pending", 1))

METRICS = {
    "area":        "finish__design__instance__area__stdcell",
    "utilisation": "finish__design__instance__utilization__stdcell",
    "cells":       "finish__design__instance__count__stdcell",
}


# ------------------------------------------------------------------------------
# Inputs and tools
# ------------------------------------------------------------------------------

def tools():
    found = {name: shutil.which(name) for name in TOOLS}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise BenchError("tool not on PATH: " + ", ".join(missing))
    return found


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / KIT
    paths = [folder / "lib" / name for name in CORNERS.values()] + [folder / "verilog" / name for name in MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("missing from the kit: " + ", ".join(missing))
    return folder


def report(path):
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(text):
    """Least slack over the paths of an OpenSTA report_checks listing, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise BenchError(f"unparsed slack line: {line.strip()}")
        try:
            value = float(match[1])
        except ValueError:
            raise BenchError(f"unparsed slack line: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"unparsed slack line: {line.strip()}")
        if (value < 0) != (match[2] == "VIOLATED"):
            raise BenchError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise BenchError("the timing report lists no path")
    return min(slacks)


def drc_count(text):
    """Violations in a detailed-route DRC report, which is empty when clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\tsrcs:", "\tbbox", "\tcomment")):
            raise BenchError(f"unparsed line in the DRC report: {line.strip()}")
    return count


def last_count(text, pattern, what):
    values = re.findall(pattern, text, re.M)
    if not values:
        raise BenchError(f"the route log gives no {what}")
    return int(values[-1])


def route_counts(text):
    """The router's last violation count and the last antenna check's net count."""
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return drc, antenna


def metrics(text):
    """Area, utilisation and count of the standard cells from the final metrics."""
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the final metrics are not JSON: {error}") from None
    found = {}
    for name, key in METRICS.items():
        value = values.get(key) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"the final metrics give no number for {key}")
        found[name] = value
    if not 0 < found["utilisation"] <= 1 or found["area"] <= 0 or found["cells"] <= 0:
        raise BenchError("the final metrics are out of range")
    return found["area"], 100 * found["utilisation"], int(found["cells"])


def total_power(text):
    """Total of an OpenSTA report_power table, in mW."""
    rows = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1:
        raise BenchError(f"the power report has {len(rows)} Total rows, one expected")
    try:
        watts = float(rows[0][4])
    except (IndexError, ValueError):
        raise BenchError("unparsed Total row in the power report") from None
    if watts <= 0:
        raise BenchError("the power report gives no power")
    return 1e3 * watts


# ------------------------------------------------------------------------------
# Flow and timing
# ------------------------------------------------------------------------------

def flow(folder):
    """Run the flow afresh, so that no report of an earlier run is read."""
    if WORK.exists():
        shutil.rmtree(WORK)
    logic.run(["bash", str(SCRIPT), str(WORK)], folder, "flow")


def timing(found, folder, library, corner):
    """Slack and power reports of the routed design with one corner loaded."""
    results = WORK / "results" / STAGE
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, SDC):
        report(path)
    script = folder / f"sta_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {library}",
        f"read_db {odb}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
        f"read_spef {spef}",
        f"check_setup -verbose > {folder / f'check_{corner}.rpt'}",
        f"report_checks -path_delay max -digits 4 > {folder / f'setup_{corner}.rpt'}",
        f"report_checks -path_delay min -digits 4 > {folder / f'hold_{corner}.rpt'}",
        f"set_power_activity -input -activity {INPUT_ACTIVITY}",
        f"report_power > {folder / f'power_{corner}.rpt'}",
    ]) + "\n")
    for name in ("check", "setup", "hold", "power"):
        (folder / f"{name}_{corner}.rpt").unlink(missing_ok=True)
    logic.run([found["openroad"], "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
              folder, f"sta_{corner}")
    return {name: report(folder / f"{name}_{corner}.rpt") for name in ("check", "setup", "hold", "power")}


# ------------------------------------------------------------------------------
# Gate-level bench
# ------------------------------------------------------------------------------

def probes(netlist):
    """Defines that bind the bench's inner registers to flip-flop outputs of the netlist."""
    lines = []
    for name, register, width in PROBES:
        pattern = r"^\s*sky130_fd_sc_hd__df\w+\s+\\(" + re.escape(register) + r"(?:\[(\d+)\])?\$\S*)\s+\("
        found = {}
        for match in re.finditer(pattern, netlist, re.M):
            bit = int(match[2] or 0)
            if bit in found:
                raise BenchError(f"two flip-flops for {register}[{bit}] in the netlist")
            found[bit] = match[1]
        if sorted(found) != list(range(width)):
            raise BenchError(f"the netlist holds bits {sorted(found)} of {register}, not 0 to {width - 1}")
        bits = ", ".join(f"dut.\\{found[bit]} .Q" for bit in reversed(range(width)))
        lines.append(f"`define {name:<13} " + (f"{{{bits}}}" if width > 1 else bits))
    return "\n".join(lines) + "\n"


def gate_bench(found, folder, models):
    netlist = WORK / "results" / STAGE / "6_final.v"
    (folder / "gate_probes.svh").write_text(probes(report(netlist)))
    bench = logic.sources("tb", logic.BENCH)
    logic.sources("tb", logic.INCLUDE)
    image = folder / "gate.vvp"

    # The kit's functional models have no delays; the flip-flops get 0.1 ns so
    # that no capture races the zero-delay buffers of the clock tree.
    command = [found["iverilog"], "-g2012", "-s", "controller_tb", "-o", str(image),
               "-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
               "-I", str(ROOT / "tb"), "-I", str(folder)]
    command += bench + [str(netlist)] + [str(models / name) for name in MODELS]
    logic.run(command, folder, "gate_build")
    text = logic.run([found["vvp"], "-n", str(image)], folder, "gate")
    lines = [line for line in text.splitlines() if line.strip() and "$finish called" not in line]
    if len(lines) < 2 or not lines[-2].startswith("logic.failures ") or not lines[-1].startswith("logic.cases "):
        raise BenchError("the gate-level bench did not end with logic.failures and logic.cases")
    misses = [line for line in lines if line.startswith(("MISS", "misses:"))]
    return logic.figure(text, "failures"), logic.figure(text, "cases"), misses


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Controller through OpenROAD, timing and gate-level bench")
    parser.add_argument("--out", help="run folder when not run by signoff")
    arguments = parser.parse_args()

    try:
        place = os.environ.get("SIGNOFF_DIR") or arguments.out
        if not place:
            raise BenchError("no run folder: SIGNOFF_DIR is unset and --out not given")
        folder = pathlib.Path(place).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        found = tools()
        library = kit()
        if not os.environ.get("FLOW_HOME"):
            raise BenchError("FLOW_HOME is not set")
        flow(folder)

        reports, logs = WORK / "reports" / STAGE, WORK / "logs" / STAGE
        drc = drc_count(report(reports / "5_route_drc.rpt"))
        logged_drc, antenna = route_counts(report(logs / "5_2_route.log"))
        if drc != logged_drc:
            raise BenchError(f"the DRC report lists {drc} violations and the route log {logged_drc}")
        area, utilisation, cells = metrics(report(logs / "6_report.json"))

        slow = timing(found, folder, library / "lib" / CORNERS["slow"], "slow")
        fast = timing(found, folder, library / "lib" / CORNERS["fast"], "fast")
        typical = timing(found, folder, library / "lib" / CORNERS["typical"], "typical")
        setup, hold = worst_slack(slow["setup"]), worst_slack(fast["hold"])
        other_setup, other_hold = worst_slack(fast["setup"]), worst_slack(slow["hold"])
        power = total_power(typical["power"])
        unchecked = [line.strip() for corner in (slow, fast) for line in corner["check"].splitlines() if line.strip()]

        failures, cases, misses = gate_bench(found, folder, library / "verilog")

    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"note: setup at {CORNERS['slow']}, hold at {CORNERS['fast']}, each alone with its SPEF and a 5% derate")
    print(f"note: setup {other_setup:.3f} ns at the fast corner, hold {other_hold:.3f} ns at the slow one")
    print(f"note: power at {CORNERS['typical']}, inputs at {INPUT_ACTIVITY} transitions a ref cycle, "
          "both clocks at their SDC rates")
    print("note: area, utilisation and cells count the standard cells with well taps, without fillers")
    for line in unchecked:
        print(f"note: check_setup: {line}")
    for line in misses:
        print(f"note: gate {line}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"cells = {cells}")
    print(f"power_mw = {power:.3f}")
    print(f"gate_failures = {failures}")
    print(f"gate_cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
