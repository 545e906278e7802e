#!/usr/bin/env python3
# ==============================================================================
# logic.py    controller lint, synthesis, logic bench and reset test
# ==============================================================================

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
TOP     = "umaring_controller"
TOOLS   = ("verilator", "yosys", "iverilog", "vvp")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

RTL = ("synchronizer.sv", "reset_sync.sv", "fb_counter.sv", "frequency_counter.sv", "divider.sv",
       "band_search.sv", "gain_check.sv", "ratio_step.sv", "trim_search.sv", "lock_detector.sv",
       "registers.sv", "sequencer.sv", "umaring_controller.sv")
BENCH   = ("loop_model.sv", "controller_tb.sv")
INCLUDE = ("rules.svh",)
RESET   = ("reset_test.sv",)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs and tools
# ------------------------------------------------------------------------------

def sources(folder, names):
    paths = [ROOT / folder / name for name in names]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        raise BenchError("missing source: " + ", ".join(missing))
    return [str(path) for path in paths]


def tools():
    found = {name: shutil.which(name) for name in TOOLS}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise BenchError("tool not on PATH: " + ", ".join(missing))
    return found


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = pathlib.Path(root, LIBERTY)
    if not path.is_file():
        raise BenchError(f"Liberty file {path} not found")
    return path


def run(command, folder, name):
    """Run one tool, keep its output in NAME.log, and return that output."""
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n\n" + result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-15:])
        raise BenchError(f"{name} exited with {result.returncode}:\n{tail}")
    return result.stdout


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def lint(found, folder, rtl):
    text = run([found["verilator"], "--lint-only", "-Wall", "--top-module", TOP] + rtl, folder, "lint")
    flagged = [line for line in text.splitlines() if line.startswith(("%Warning", "%Error"))]
    if flagged:
        raise BenchError("Verilator lint: " + flagged[0])


def synthesise(found, folder, rtl, library):
    """Map to sky130_fd_sc_hd and return the cell count and area."""
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {library}",
        "read_slang " + " ".join(rtl) + f" --top {TOP}",
        f"synth -top {TOP}",
        "select -assert-none t:$*latch* t:$_DLATCH*",
        f"dfflibmap -liberty {library} -dont_use *lpflow*",
        f"abc -liberty {library} -dont_use *lpflow*",
        "opt_clean",
        "check -assert",
        "select -assert-none t:$*",
        f"tee -o stat.txt stat -liberty {library}",
    ]) + "\n")
    run([found["yosys"], "-q", "-s", str(script)], folder, "synth")
    text = (folder / "stat.txt").read_text()
    area = re.search(r"Chip area for module '\\?" + TOP + r"':\s*([0-9.]+)", text)
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    if not area or not cells:
        raise BenchError("the synthesis report gives no cell count or area")
    return int(cells[1]), float(area[1])


def simulate(found, folder, name, files, top, include=None):
    image = folder / f"{name}.vvp"
    command = [found["iverilog"], "-g2012", "-s", top, "-o", str(image)]
    if include:
        command += ["-I", include]
    run(command + files, folder, f"{name}_build")
    return run([found["vvp"], "-n", str(image)], folder, name)


def figure(text, name):
    """The last line must read logic.NAME N, once."""
    values = re.findall(rf"^logic\.{name} (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"logic.{name} printed {len(values)} times, once expected")
    return int(values[0])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Controller lint, synthesis, logic bench and reset test")
    parser.add_argument("--out", help="run folder when not run by signoff")
    arguments = parser.parse_args()

    try:
        place = os.environ.get("SIGNOFF_DIR") or arguments.out
        if not place:
            raise BenchError("no run folder: SIGNOFF_DIR is unset and --out not given")
        folder = pathlib.Path(place).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        rtl = sources("rtl", RTL)
        bench = sources("tb", BENCH)
        sources("tb", INCLUDE)
        reset = sources("tb", RESET)
        found = tools()
        library = liberty()

        lint(found, folder, rtl)
        cells, area = synthesise(found, folder, rtl, library)

        text = simulate(found, folder, "bench", rtl + bench, "controller_tb", str(ROOT / "tb"))
        lines = [line for line in text.splitlines() if line.strip() and "$finish called" not in line]
        if len(lines) < 2 or not lines[-2].startswith("logic.failures ") or not lines[-1].startswith("logic.cases "):
            raise BenchError("the logic bench did not end with logic.failures and logic.cases")
        failures = figure(text, "failures")
        cases = figure(text, "cases")

        text = simulate(found, folder, "reset", rtl + reset, "reset_test")
        unknowns = figure(text, "reset_unknowns")

    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in (folder / "bench.log").read_text().splitlines():
        if line.startswith(("MISS", "misses:")):
            print(f"note: {line}")
    print(f"synth_cells = {cells}")
    print(f"synth_area_um2 = {area:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
