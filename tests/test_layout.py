# ==============================================================================
# test_layout.py    ring layout plot and layout fault patch
# ==============================================================================

import os
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot_layout.py"
PATCH  = ROOT / "tests" / "faults" / "layout_finger_bridge.patch"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


def plot(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_plot_fails_without_gds(tmp_path):
    result = plot(tmp_path / "ring.gds", tmp_path / "ring.png")
    assert result.returncode != 0
    assert "no GDS" in result.stderr
    assert not (tmp_path / "ring.png").exists()


def test_plot_fails_without_ring_cell(tmp_path):
    gds = tmp_path / "other.gds"
    made = subprocess.run([PYTHON, "-c",
                           "import klayout.db as db, sys\n"
                           "layout = db.Layout()\n"
                           "cell = layout.create_cell('other')\n"
                           "cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))\n"
                           "layout.write(sys.argv[1])\n", str(gds)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    result = plot(gds, tmp_path / "ring.png")
    assert result.returncode != 0
    assert "has no cell ring" in result.stderr


def test_fault_patch_applies():
    assert PATCH.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
