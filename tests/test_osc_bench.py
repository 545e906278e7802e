# ==============================================================================
# test_osc_bench.py    band sweep of the osc deck on a stand-in oscillator
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

DECK   = pathlib.Path(__file__).resolve().parent.parent / "benches" / "osc.sp"
LEVELS = (0.95, 1.16, 1.38)
SLOPE  = 2.0                     # relative frequency change a volt of vctrl
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The deck's sweep drives a phase integrator whose rate follows the band
# sources and vctrl, in place of bias, regulator and ring. v(phase) counts
# cycles, so clk_out rises at every whole cycle. The integrator's current is
# off in the operating points, and it leaks with a 1 s time constant.
STANDIN = """osc sweep on a stand-in oscillator
Vdd        vdd       0  1.8
Vctrl      vctrl     0  1.0
Vlevel0_b  level0_b  0  1.8
Vlevel1_b  level1_b  0  1.8
Vband0_b   band0_b   0  1.8
Vband1_b   band1_b   0  1.8
Vband2_b   band2_b   0  1.8
Bpreset    vpreset   0  V = v(level1_b) < 0.9 ? {high} : (v(level0_b) < 0.9 ? {middle} : {low})
Bband      band      0  V = (v(band0_b) < 0.9) + 2*(v(band1_b) < 0.9) + 4*(v(band2_b) < 0.9)
Brate      0  phase  I = (time > 0) * 1e-3 * pwl(v(band), {table}) * (1 + {slope}*(v(vctrl) - {low}))
Cphase     phase     0  1e-12
Rphase     phase     0  1e12
Bclock     clk_out   0  V = 0.9 + 0.9*tanh(3*sin(2*pi*v(phase)))
.ic v(phase)=0
"""


def control_block():
    text = DECK.read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, f"{DECK} has no control block"
    return found[0]


def frequency(band, level, ghz):
    return ghz[band] * 1e9 * (1 + SLOPE * (LEVELS[level] - LEVELS[0]))


def sweep(tmp_path, ghz):
    """Run the deck's sweep on the stand-in with band frequencies ghz at level 0."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    table = ", ".join(f"{band}, {value:.6g}" for band, value in enumerate(ghz))
    deck = STANDIN.format(low=LEVELS[0], middle=LEVELS[1], high=LEVELS[2], table=table, slope=SLOPE)
    (tmp_path / "sweep.sp").write_text(deck + control_block() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log)}
    return values, log


def expected(ghz):
    fmin = min(frequency(band, 0, ghz) for band in range(8))
    fmax = max(frequency(band, 2, ghz) for band in range(8))
    overlap = min(100 * (frequency(band + 1, 2, ghz) / frequency(band, 0, ghz) - 1) for band in range(7))
    return fmin / 1e6, fmax / 1e6, overlap


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

LADDER    = [0.70 / 1.15 ** band for band in range(8)]
# band 1 at half of band 0 and band 0 below the deck's 480 MHz guess, so
# both runs fall short of 11 edges and run again
SHORTFALL = [0.40, 0.20] + [0.20 / 1.1 ** band for band in range(1, 7)]
# the least overlap at the slowest pair in one table and at the fastest in the other
SLOW_PAIR = [0.70 / 1.15 ** band for band in range(7)] + [0.70 / 1.15 ** 6 / 1.5]
FAST_PAIR = [0.70, 0.70 / 1.5] + [0.70 / 1.5 / 1.15 ** band for band in range(1, 7)]


@pytest.mark.parametrize("ghz", [LADDER, SHORTFALL, SLOW_PAIR, FAST_PAIR])
def test_sweep_gives_every_band_and_the_figures(tmp_path, ghz):
    values, log = sweep(tmp_path, ghz)
    assert "fmin_mhz" in values, log[-3000:]
    for band in range(8):
        for level in (0, 2):
            assert values[f"f_b{band}_l{level}_mhz"] == pytest.approx(frequency(band, level, ghz) / 1e6, rel=5e-4)
        assert f"f_b{band}_l1_mhz" not in values
    fmin, fmax, overlap = expected(ghz)
    assert values["fmin_mhz"] == pytest.approx(fmin, rel=5e-4)
    assert values["fmax_mhz"] == pytest.approx(fmax, rel=5e-4)
    assert values["overlap_pct"] == pytest.approx(overlap, abs=0.05)
    for level in range(3):
        assert values[f"preset_level{level}_v"] == pytest.approx(LEVELS[level], abs=1e-6)


@pytest.mark.parametrize("ghz, pair", [(SLOW_PAIR, 6), (FAST_PAIR, 0)])
def test_tables_put_the_least_overlap_at_either_end(ghz, pair):
    overlaps = [frequency(band + 1, 2, ghz) / frequency(band, 0, ghz) for band in range(7)]
    assert min(range(7), key=overlaps.__getitem__) == pair
    assert sorted(overlaps)[1] > overlaps[pair] * 1.1


def test_a_stopped_band_fails(tmp_path):
    # The edge count of band 5 stays short after three runs, so its measure
    # fails and the sign-off voids the run.
    ghz = list(LADDER)
    ghz[5] = 0.001
    _, log = sweep(tmp_path, ghz)
    assert re.search(r"(?m)^\s*meas tran edge_last when .* failed!", log)
    assert re.search(r"(?m)^Error:", log)
