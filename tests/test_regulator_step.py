# ==============================================================================
# test_regulator_step.py    cycle-averaged step figures of the regulator bench
# ==============================================================================

import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "regulator_ring.sp"
START = "* Cycle-averaged step response"
STOP  = "* Figures"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ------------------------------------------------------------------------------
# Synthetic ring-loaded regulator
# ------------------------------------------------------------------------------

def measurement():
    """The bench's step measurement and worst-case lines, up to the end of its case loop."""
    lines = BENCH.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(START)) - 1
    last = next(index for index, line in enumerate(lines) if line.startswith(STOP)) - 1
    body = lines[first:last]
    while body and body[-1].strip() != "end":
        body.pop()
    assert body, "no case loop end before the figures"
    return "\n".join(body[:-1])


def second_order(zeta, bandwidth):
    """Natural frequency and phase margin of the loop whose closed loop has this damping and bandwidth."""
    wn = 2 * math.pi * bandwidth / math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2))
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
    return wn, margin


def deck(cases, ring_hz=700e6, ripple=4e-3, swing=0.9):
    """vreg as a known second-order step from 25.1 ns with ring ripple, and three ring phases.

    cases holds (zeta, bandwidth, step) for each run. The ring speeds up by 2 %
    at the step, and its ripple follows its phase.
    """
    runs = ""
    for number, (zeta, bandwidth, step) in enumerate(cases, start=1):
        wn, _ = second_order(zeta, bandwidth)
        runs += f"""  if $case = {number}
    alterparam zeta = {zeta}
    alterparam wn = {wn}
    alterparam vstep = {step}
  end
"""
    square = "{swing}/2*(1 + tanh(30*sin(2*pi*(v(phase) - {shift}))))"
    return f"""* regulator step measurement test
.param zeta = 0.6
.param wn = 4e8
.param vstep = 0.01
.param swing = {swing}
.param fring = {ring_hz}
.param ripple = {ripple}

Bphase  0 phase  I = fring*(1 + 0.02*u(time - 25.1n))
Cphase  phase 0  1
Rphase  phase 0  1e12
Bstep   settle 0 V = u(time - 25.1n)*(1 - exp(-zeta*wn*(time - 25.1n))/sqrt(1 - zeta*zeta)
+                    *sin(wn*sqrt(1 - zeta*zeta)*(time - 25.1n) + acos(zeta)))
Bvreg   vreg_ring 0 V = 0.9 + vstep*v(settle) + ripple*sin(2*pi*v(phase)) + 0.5*ripple*cos(6*pi*v(phase))
Bp1     p1_ring 0 V = {square.format(swing=swing, shift=0)}
Bp2     p2_ring 0 V = {square.format(swing=swing, shift=2 / 3)}
Bp3     p3_ring 0 V = {square.format(swing=swing, shift=1 / 3)}
.ic v(phase)=0

.control
set num_threads=1
set bw_worst = 1e12
set pm_worst = 360
set start = {swing}
foreach case {' '.join(str(number) for number in range(1, len(cases) + 1))}
{runs}  set label = case$case
  reset
  tran 8p 65n 0 8p
{measurement()}
end
echo "bw_mhz = $bw_worst"
echo "pm_deg = $pm_worst"
.endc
.end
"""


def run(tmp_path, text):
    path = tmp_path / "step.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def figure(text, name):
    hits = re.findall(rf"(?m)^{re.escape(name)} = ([-+0-9.eE]+)\s*$", text)
    assert hits, f"{name} was not printed"
    return float(hits[-1])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta, step", [(0.5, 0.01), (0.65, 0.01), (0.65, -0.01)])
def test_margin_and_bandwidth_of_a_known_step(tmp_path, zeta, step):
    text = run(tmp_path, deck([(zeta, 60e6, step)]))
    _, margin = second_order(zeta, 60e6)
    assert figure(text, "pm_deg_case1") == pytest.approx(margin, abs=1.5)
    assert figure(text, "bw_mhz_case1") == pytest.approx(60, rel=0.08)
    assert figure(text, "ring_mhz_case1") == pytest.approx(700, rel=0.01)


def test_bandwidth_scales_with_the_loop(tmp_path):
    text = run(tmp_path, deck([(0.6, 40e6, 0.01), (0.6, 80e6, 0.01)]))
    ratio = figure(text, "bw_mhz_case2") / figure(text, "bw_mhz_case1")
    assert ratio == pytest.approx(2, rel=0.08)


def test_slow_ring_keeps_the_margin(tmp_path):
    # a 220 MHz ring averages over 4.5 ns, close to the 6 ns rise
    text = run(tmp_path, deck([(0.6, 60e6, 0.01)], ring_hz=220e6))
    _, margin = second_order(0.6, 60e6)
    assert figure(text, "pm_deg_case1") == pytest.approx(margin, abs=2)
    assert 0.8 * 60 < figure(text, "bw_mhz_case1") < 1.05 * 60


@pytest.mark.parametrize("cases", [[(0.5, 90e6, 0.01), (0.7, 50e6, -0.01)],
                                   [(0.7, 50e6, -0.01), (0.5, 90e6, 0.01)]])
def test_worst_case_is_kept_in_either_order(tmp_path, cases):
    # the least margin and the least bandwidth come from different runs
    text = run(tmp_path, deck(cases))
    assert figure(text, "pm_deg") == pytest.approx(second_order(0.5, 60e6)[1], abs=1.5)
    assert figure(text, "bw_mhz") == pytest.approx(50, rel=0.08)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_ring_that_stops_fails(tmp_path):
    text = run(tmp_path, deck([(0.6, 60e6, 0.01)]).replace("Bp1     p1_ring 0 V =", "Bp1     p1_ring 0 V = 0*"))
    assert re.search(r"(?im)^error", text)
    assert not re.search(r"(?m)^pm_deg_case1 = [-+0-9.eE]+\s*$", text)


def test_missing_ring_node_fails(tmp_path):
    # ngspice keeps the last good value of a failed measure, and the error
    # line is what voids the run
    text = run(tmp_path, deck([(0.6, 60e6, 0.01)]).replace("p3_ring 0 V", "p3_other 0 V"))
    assert re.search(r"(?im)^error: measure", text)
