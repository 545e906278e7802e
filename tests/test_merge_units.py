# ==============================================================================
# test_merge_units.py    merging parallel MOS units of the extracted ring
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_units  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_units_ring.spice"


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            values = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = (fields[1:6], {key: float(value) for key, value in values.items()})
    return found


def test_parallel_units_add_with_areas_on_their_own_nets():
    merged = devices(merge_units.merge(CASE.read_text().splitlines(keepends=True)))
    nets, values = merged["X0"]
    # X1 is X0 with drain and source swapped, so its as belongs with X0's ad
    assert nets == ["p2", "p1", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert values["w"] == pytest.approx(8)
    assert values["nf"] == 2
    assert values["ad"] == pytest.approx(1 + 3)
    assert values["as"] == pytest.approx(2 + 5)
    assert values["pd"] == pytest.approx(4 + 8)
    assert values["ps"] == pytest.approx(6 + 10)
    assert "X1" not in merged


def test_other_length_or_gate_stays_apart():
    merged = devices(merge_units.merge(CASE.read_text().splitlines(keepends=True)))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X2"][1]["w"] == pytest.approx(5)
    assert merged["X3"][1]["l"] == pytest.approx(0.5)


def test_unit_order_does_not_matter():
    lines = CASE.read_text().splitlines(keepends=True)
    swapped = lines[:3] + [lines[4], lines[3]] + lines[5:]
    first = devices(merge_units.merge(lines))["X0"][1]
    second = devices(merge_units.merge(swapped))["X1"][1]
    for key in ("w", "nf", "pd", "ps"):
        assert first[key] == pytest.approx(second[key])
    assert {first["ad"], first["as"]} == {second["ad"], second["as"]}


def test_other_lines_kept_in_order():
    text = "".join(merge_units.merge(CASE.read_text().splitlines(keepends=True)))
    assert text.index(".subckt ring vreg p1 p2 vss") < text.index("X5 p1 p2 sky130_fd_pr__cap_mim_m3_1")
    assert "C0 p1 vss 3.1f" in text and text.rstrip().endswith(".ends")


def test_capacitor_units_kept_apart():
    lines = ["X7 p1 cap_a sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n",
             "X8 p1 cap_a sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"]
    assert merge_units.merge(lines) == lines


@pytest.mark.parametrize("line", [
    "X0 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2 M=2\n",
    "X0 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=four l=0.2\n",
    "X0 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.2\n",
    "X0 p2 p1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.2\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_units.MergeError):
        merge_units.merge([line])


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_units.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "error" in result.stderr
    assert not (tmp_path / "out.spice").exists()
