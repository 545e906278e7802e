# ==============================================================================
# test_comparator_bench.py    calibration and decision count of the comparator bench
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comparator.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ------------------------------------------------------------------------------
# Synthetic detector
# ------------------------------------------------------------------------------

def control():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def deck(threshold=0.0, gain=0.85, shift=0.05, probe="inp"):
    """The bench's control block on a behavioural detector.

    in is the inverted pulse and its copy a linear function of the pulse
    whose slope the bench does not assume, so the calibration needs its
    secant step. Three buffered 3 ns poles average each side, and the output is the
    sign of inp - inn against threshold, sampled at each clock rise.
    """
    return f"""* synthetic duty detector
Vdd       vdd      0    1.8
Vreg      vreg     0    0.9
Vpulse    pulse    0    pulse(0 0.9 0 20p 20p 480p 1n)
Vclk      clk      0    pulse(0 1 2n 10p 10p 100p 16n)
Vswap     swap     0    pwl(0 0 217.8n 0 218n 1.8)
Xdut      pulse vreg swap clk out  dut

.subckt dut pulse vreg swap clk out
Bin       in       0    V = v(vreg) - v(pulse)
Bcopy     copy     0    V = {gain}*v(pulse) + {shift}
Bfp       front_p  0    V = v(swap) > 0.9 ? v(copy) : v(in)
Bfn       front_n  0    V = v(swap) > 0.9 ? v(in) : v(copy)
Rp1       front_p  p1   3k
Cp1       p1       0    1p
Bp1       p1_out   0    V = v(p1)
Rp2       p1_out   p2   3k
Cp2       p2       0    1p
Bp2       p2_out   0    V = v(p2)
Rp3       p2_out   {probe}  3k
Cp3       {probe}  0    1p
Rn1       front_n  n1   3k
Cn1       n1       0    1p
Bn1       n1_out   0    V = v(n1)
Rn2       n1_out   n2   3k
Cn2       n2       0    1p
Bn2       n2_out   0    V = v(n2)
Rn3       n2_out   inn  3k
Cn3       inn      0    1p
Bdecide   decide   0    V = v({probe}) - v(inn) > {threshold} ? 1.8 : 0
Ssample   decide   out  clk 0  sample
Cout      out      0    1f
.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends

{control()}
.end
"""


def run(tmp_path, text):
    path = tmp_path / "comparator.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def wrong(text):
    hits = re.findall(r"(?m)^wrong_decisions = ([-+0-9.eE]+)\s*$", text)
    assert hits, "wrong_decisions was not printed"
    return float(hits[-1])


def apart(text):
    return [float(value) for value in re.findall(r"(?m)^common mode .*, filters ([-+0-9.eE]+) mV apart$", text)]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_calibration_sets_the_inputs_3_mv_apart(tmp_path):
    text = run(tmp_path, deck())
    assert apart(text) == pytest.approx([-3, 3, -3, 3], abs=0.05)
    assert wrong(text) == 0


def test_a_smaller_offset_is_decided_right(tmp_path):
    assert wrong(run(tmp_path, deck(threshold=0.002))) == 0


@pytest.mark.parametrize("threshold", [0.004, -0.004])
def test_an_offset_past_3_mv_fails_half_the_decisions(tmp_path, threshold):
    # the decisions that want one side fail, 8 cycles in each of two runs
    # at each common mode
    assert wrong(run(tmp_path, deck(threshold=threshold))) == 32


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_filter_node_fails(tmp_path):
    text = run(tmp_path, deck(probe="inq"))
    assert re.search(r"(?im)^error", text)
