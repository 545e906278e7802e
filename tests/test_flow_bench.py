# ==============================================================================
# test_flow_bench.py    report parsing of the OpenROAD flow bench
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import flow                                    # noqa: E402
from benches.flow import BenchError                         # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return flow.report(CASES / name)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["flow_setup_violated_last.rpt", "flow_setup_violated_first.rpt"])
def test_worst_slack_in_either_order(name):
    assert flow.worst_slack(case(name)) == pytest.approx(-0.5721, abs=1e-6)


def test_worst_slack_of_one_path():
    single = case("flow_setup_violated_last.rpt").split("\n\n\n")[0]
    assert flow.worst_slack(single) == pytest.approx(5.3784, abs=1e-6)


@pytest.mark.parametrize("name", ["flow_hold_no_paths.rpt", "flow_setup_garbled.rpt",
                                  "flow_setup_verdict_wrong.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(BenchError):
        flow.worst_slack(case(name))


def test_nan_slack_fails():
    with pytest.raises(BenchError):
        flow.worst_slack("             nan   slack (MET)\n")


def test_missing_report_fails():
    with pytest.raises(BenchError, match="missing report"):
        case("flow_setup_absent.rpt")


# ------------------------------------------------------------------------------
# Routing and antennas
# ------------------------------------------------------------------------------

def test_drc_report_count():
    assert flow.drc_count(case("flow_route_drc.rpt")) == 3


def test_clean_drc_report_is_empty():
    assert flow.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(BenchError, match="unparsed"):
        flow.drc_count(case("flow_route_drc_garbled.rpt"))


def test_route_log_takes_the_last_counts():
    assert flow.route_counts(case("flow_route.log")) == (5, 2)


def test_unfinished_route_log_fails():
    with pytest.raises(BenchError, match="antenna"):
        flow.route_counts(case("flow_route_unfinished.log"))


# ------------------------------------------------------------------------------
# Area, cells and power
# ------------------------------------------------------------------------------

def test_metrics_read():
    area, utilisation, cells = flow.metrics(case("flow_metrics.json"))
    assert area == pytest.approx(33871.2)
    assert utilisation == pytest.approx(46.5042)
    assert cells == 4422


@pytest.mark.parametrize("name", ["flow_metrics_cut.json", "flow_metrics_text.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(BenchError):
        flow.metrics(case(name))


def test_power_in_milliwatts():
    assert flow.total_power(case("flow_power.rpt")) == pytest.approx(4.04)


def test_power_without_total_fails():
    with pytest.raises(BenchError):
        flow.total_power(case("flow_power_no_total.rpt"))


# ------------------------------------------------------------------------------
# Gate-level probes
# ------------------------------------------------------------------------------

def test_probes_bind_every_bit_in_order():
    lines = flow.probes(case("flow_netlist.v")).splitlines()
    assert len(lines) == 3
    low = lines[0]
    assert low.startswith("`define CHECK_LOW ")
    assert low.count(" .Q") == 14
    assert low.index("low_count[13]$") < low.index("low_count[12]$") < low.index("low_count[0]$")
    assert lines[2] == "`define RATIO_PENDING dut.\\register_file.ratio_pending$_DFF_PN0_ .Q"


def test_probes_missing_bit_fails():
    with pytest.raises(BenchError, match="high_count"):
        flow.probes(case("flow_netlist_missing_bit.v"))
