# ==============================================================================
# test_cosim.py    tests of the controller bridge and its event records
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from benches import loop_cosim
from model import cosim, measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
NODES = ["cosim_ref_clk", "cosim_state0", "cosim_state1", "cosim_state2"]
VDD   = 1.8


def _case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------------
# Event records
# ------------------------------------------------------------------------------

def test_events_known_changes():
    tracks = measure.read_events(_case("cosim_events_good.txt"), NODES)
    times, levels = tracks["cosim_state0"]
    assert list(levels) == [-1, 0, 1, 0]
    assert times == pytest.approx([0, 1e-10, 18.1e-9, 34.1e-9])
    assert measure.rises(tracks["cosim_ref_clk"]) == pytest.approx([2e-9, 18.1e-9, 34.1e-9, 50.1e-9])


def test_events_levels_and_codes():
    tracks = measure.read_events(_case("cosim_events_good.txt"), NODES)
    assert cosim.level_at(tracks["cosim_state0"], 18.1e-9) == 1
    assert cosim.level_at(tracks["cosim_state0"], 18.0e-9) == 0
    assert cosim.code_at(tracks, "cosim_state", 3, 40e-9) == 4
    assert cosim.code_at(tracks, "cosim_state", 3, 60e-9) == 6
    changes = cosim.code_changes(tracks, "cosim_state", 3)
    assert [code for _, code in changes] == [0, 1, 4, 6]
    assert changes[2][0] == pytest.approx(34.1e-9)


def test_events_unknown_code_fails():
    tracks = measure.read_events(_case("cosim_events_good.txt"), NODES)
    with pytest.raises(cosim.CosimError):
        cosim.code_at(tracks, "cosim_state", 3, 0.0)
    with pytest.raises(cosim.CosimError):
        cosim.level_at(tracks["cosim_state0"], -1e-9)


@pytest.mark.parametrize("name", ["cosim_events_ragged.txt", "cosim_events_backwards.txt",
                                  "cosim_events_nodes.txt", "model_wrdata_good.txt",
                                  "no_such_file.txt"])
def test_events_bad_record_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_events(_case(name), NODES)


# ------------------------------------------------------------------------------
# Window count
# ------------------------------------------------------------------------------

def test_window_error_signs():
    ref = np.arange(300) * 16e-9
    fast = np.arange(0.5, 310) * 16e-9 * 256 / 257
    slow = np.arange(0.5, 300) * 16e-9 * 256 / 255
    assert cosim.window_error(ref, ref + 1e-9, ref[-1]) == 0
    assert cosim.window_error(ref, fast, ref[-1]) == 1
    assert cosim.window_error(ref, slow, ref[-1]) == -1


def test_window_error_ends_at_last_ref_edge():
    ref = np.arange(300) * 16e-9
    fb = np.concatenate([ref[:200] + 1e-9, ref[200:] + 1e-9, ref[200:] + 9e-9])
    fb.sort()
    assert cosim.window_error(ref, fb, ref[299] + 5e-9) == 99
    assert cosim.window_error(ref, fb, ref[260]) == 60


def test_window_error_short_record_fails():
    ref = np.arange(200) * 16e-9
    with pytest.raises(cosim.CosimError):
        cosim.window_error(ref, ref, ref[-1])


# ------------------------------------------------------------------------------
# Build and deck
# ------------------------------------------------------------------------------

def test_program_lines():
    assert cosim.manual_program(3, 8, 20, 16) == [
        "write_register(3'd0, 4);", "write_register(3'd2, 3);", "write_register(3'd3, 8);",
        "write_register(3'd4, 20);", "write_register(3'd1, 16);", "write_register(3'd0, 5);"]
    with pytest.raises(cosim.CosimError):
        cosim.write("gain", 1)


def test_build_of_broken_program_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, ["write_register(3'd0"])


def test_build_takes_its_own_program(tmp_path, monkeypatch):
    (tmp_path / cosim.PROGRAM).write_text("write_register(3'd0, 1);\n")
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "run"
    cosim.build(folder, cosim.manual_program(6, 2, 9, 12))
    text = (folder / cosim.VVP).read_text()
    assert text.count("%fork TD_controller_cosim.write_register") == 6


def test_deck_part_lists_top_bit_first():
    text = cosim.deck_part(VDD, {"ref_clk": "ref", "reset_n": "rst", "fb": "fb", "duty": "duty"},
                           {"bias_enable": "enable"})
    assert "[duty fb rst ref]" in text
    assert "[state2 state1 state0 trim_fail" in text
    assert "preset enable program_done ratio_write]" in text
    with pytest.raises(cosim.CosimError):
        cosim.deck_part(VDD, {"ref_clk": "ref", "reset_n": "rst", "fb": "fb"})
    with pytest.raises(cosim.CosimError):
        cosim.deck_part(VDD, {"ref_clk": "ref", "reset_n": "rst", "fb": "fb", "duty": "d"},
                        {"lock": "locked"})


# ------------------------------------------------------------------------------
# Bridge self-test
# ------------------------------------------------------------------------------

# fb is a 1 GHz clock divided by 16, so the lock detector sees exactly 256
# edges a window and locks at the earliest cycle.
SELF_TEST = """controller bridge self-test
Vref      ref      0  pulse(0 {vdd} 4n 100p 100p 7.9n 16n)
Vreset_n  reset_n  0  pwl(0 0 {release:.4e} 0 {rise:.4e} {vdd})
Vduty     duty     0  0
Vcontrol  control  0  0
Afast     control  fast_clock  fast_oscillator
Adivide   fast_clock  d_fb  divide_by_16
Afb       [d_fb] [fb]  fb_driver
.model fast_oscillator d_osc(cntl_array = [0 1] freq_array = [1e9 1e9] duty_cycle = 0.5 init_phase = 0
+                            rise_delay = 10p fall_delay = 10p)
.model divide_by_16    d_fdiv(div_factor = 16 high_cycles = 8 i_count = 0
+                             rise_delay = 100p fall_delay = 100p)
.model fb_driver       dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50p t_fall = 50p)
{bridge}
.control
set num_threads=1
stop when v(locked) > {half}
tran 1n {stop:.4e} 0 1n
eprint {events} > events.txt
.endc
.end
"""
EVENTS = ["cosim_ref_clk", "cosim_locked", "cosim_preset", "cosim_pump_enable",
          "cosim_state0", "cosim_state1", "cosim_state2"] + [f"cosim_{name}{bit}" for name, width in
                                                             (("band", 3), ("trim", 4), ("icp", 5), ("ndiv", 4))
                                                             for bit in range(width)]


def test_bridge_self_test(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    release = 44e-9
    cosim.build(tmp_path, cosim.manual_program(5, 3, 20, 16))
    bridge = cosim.deck_part(VDD, {"ref_clk": "ref", "reset_n": "reset_n", "fb": "fb", "duty": "duty"})
    deck = SELF_TEST.format(vdd=VDD, half=VDD / 2, release=release, rise=release + 100e-12,
                            stop=release + 1400 * 16e-9, bridge=bridge, events=" ".join(EVENTS))
    (tmp_path / "self_test.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "self_test.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    tracks = measure.read_events(tmp_path / "events.txt", EVENTS)
    ref = measure.rises(tracks["cosim_ref_clk"])
    states = cosim.code_changes(tracks, "cosim_state", 3)
    cycle = {cosim.STATES[state]: int(np.count_nonzero((ref > release) & (ref <= moment)))
             for moment, state in states}
    assert [cosim.STATES[state] for _, state in states] == ["OFF", "BIAS", "ACQUIRE", "LOCKED"]
    assert cycle["BIAS"] == 17                                # four idle cycles and six writes of two
    assert cycle["ACQUIRE"] - cycle["BIAS"] == 256
    assert cycle["LOCKED"] == loop_cosim.EARLIEST

    end = states[-1][0]
    assert cosim.code_at(tracks, "cosim_band", 3, end) == 5
    assert cosim.code_at(tracks, "cosim_trim", 4, end) == 3
    assert cosim.code_at(tracks, "cosim_icp", 5, end) == 20
    assert cosim.code_at(tracks, "cosim_ndiv", 4, end) == 8
    assert cosim.level_at(tracks["cosim_preset"], states[1][0] + 1e-9) == 1
    assert cosim.level_at(tracks["cosim_pump_enable"], states[1][0] + 1e-9) == 0
    assert cosim.level_at(tracks["cosim_preset"], end) == 0
    assert cosim.level_at(tracks["cosim_pump_enable"], end) == 1
