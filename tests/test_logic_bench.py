# ==============================================================================
# test_logic_bench.py    tests of the logic bench script and its fault
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import logic                                   # noqa: E402
from model import rules                                     # noqa: E402

ROOT  = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "logic_lock_window.patch"


def _copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "tb", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def _run(script, environment, folder):
    return subprocess.run([sys.executable, str(script), "--out", str(folder)], env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, check=False)


# ------------------------------------------------------------------------------
# Failures of the bench itself
# ------------------------------------------------------------------------------

def test_missing_tool_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    environment.pop("SIGNOFF_DIR", None)
    result = _run(ROOT / "benches" / "logic.py", environment, tmp_path / "run")
    assert result.returncode != 0
    assert "tool not on PATH" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_source_fails(tmp_path):
    copy = _copy(tmp_path)
    (copy / "rtl" / "divider.sv").unlink()
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = _run(copy / "benches" / "logic.py", environment, tmp_path / "run")
    assert result.returncode != 0
    assert "rtl/divider.sv" in result.stderr
    assert "failures =" not in result.stdout


def test_no_run_folder_fails(tmp_path):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, check=False)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


@pytest.mark.parametrize("text", ["", "logic.failures\n", "logic.failures x\n",
                                  "logic.failures 0\nlogic.failures 1\n", "failures 0\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_figure_read():
    assert logic.figure("case a pass\nlogic.failures 3\nlogic.cases 23\n", "failures") == 3


# ------------------------------------------------------------------------------
# Fault
# ------------------------------------------------------------------------------

def test_fault_patch_says_so_and_applies(tmp_path):
    assert PATCH.read_text().splitlines()[0].startswith("A deliberate test bug")
    copy = _copy(tmp_path)
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    assert result.returncode == 0, result.stdout
    assert "LOCK_SPREAD    = WIDTH'(2)" in (copy / "rtl" / "lock_detector.sv").read_text()


# ------------------------------------------------------------------------------
# RTL count limits against the rules
# ------------------------------------------------------------------------------

def _limits(name, pattern):
    text = (ROOT / "rtl" / name).read_text()
    return re.findall(pattern, text)


def test_acceptance_limits_in_rtl():
    low = _limits("gain_check.sv", r"LOW_LIMIT = WIDTH'\((\d+)\)")
    assert [int(value) for value in low] == [rules.acceptance_limits(16)[0]]
    table = _limits("gain_check.sv", r"4'd(\d):\s+high_limit = WIDTH'\((\d+)\)")
    table += _limits("gain_check.sv", r"default:\s+high_limit = WIDTH'\((\d+)\)")
    found = {int(m): int(value) for m, value in table[:-1]}
    found[8] = int(table[-1])
    assert found == {n // 2: rules.acceptance_limits(n)[1] for n in rules.RATIOS}


def test_hold_limits_in_rtl():
    rows = _limits("ratio_step.sv", r"8'h(\d)(\d): begin low_limit = WIDTH'\((\d+)\);\s+"
                                    r"high_limit = WIDTH'\((\d+)\);")
    found = {(int(old), int(new)): (int(low), int(high)) for old, new, low, high in rows}
    expected = {(n_old // 2, n_new // 2): rules.hold_limits(n_old, n_new)
                for n_old in rules.RATIOS for n_new in rules.RATIOS}
    expected.pop((8, 8))        # the default branch
    assert found == expected
    default = _limits("ratio_step.sv", r"default: begin low_limit = WIDTH'\((\d+)\); high_limit = WIDTH'\((\d+)\)")
    assert [tuple(int(value) for value in row) for row in default] == [rules.hold_limits(16, 16)]
