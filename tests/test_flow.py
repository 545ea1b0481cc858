#------------------------------------------------------------------------------
# test_flow.py  Report parsers of the flow bench
#------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


#------------------------------------------------------------------------------
# Slack
#------------------------------------------------------------------------------

def test_slack_of_a_routed_report():
    text = case("slack_slow.log")
    assert flow_bench.parse_worst_slack(text, "max") == pytest.approx(0.9028)
    assert flow_bench.parse_worst_slack(text, "min") == pytest.approx(0.0992)


def test_slack_lines_in_either_order():
    text = "worst slack min -0.2500\nworst slack max 1.5000\n"
    assert flow_bench.parse_worst_slack(text, "max") == pytest.approx(1.5)
    assert flow_bench.parse_worst_slack(text, "min") == pytest.approx(-0.25)


@pytest.mark.parametrize("setup, hold, worst", [(0.9028, 0.0992, 0.0992), (0.0992, 0.9028, 0.0992),
                                                (-0.3, 0.2, -0.3), (0.2, -0.3, -0.3)])
def test_corner_slack_takes_the_worse_check(setup, hold, worst):
    assert flow_bench.corner_slack(setup, hold) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.9028\n",
    "worst slack max 0.9028\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max 0.9028\nworst slack min INF\n",
    "worst slack max 0.9028\nworst slack min 0.1.2\n",
    "worst slack max 0.9028\nworst slack min -inf\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_worst_slack(text, "max")
        flow_bench.parse_worst_slack(text, "min")


#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------

def test_power_of_a_routed_report():
    assert flow_bench.parse_total_power_mw(case("power_typ.log")) == pytest.approx(8.590312)


def test_power_takes_the_total_column():
    text = "Total                1.000000e-03 2.000000e-03 3.000000e-06 3.003000e-03 100.0%\n"
    assert flow_bench.parse_total_power_mw(text) == pytest.approx(3.003)


@pytest.mark.parametrize("text", [
    "",
    case("power_typ.log").replace("Total ", "Totals "),
    case("power_typ.log").replace("8.590312e-03", "8.590312e-02"),
    case("power_typ.log").replace("8.590312e-03", "nan"),
    case("power_typ.log") + case("power_typ.log"),
])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_total_power_mw(text)


#------------------------------------------------------------------------------
# Route and cells
#------------------------------------------------------------------------------

def test_clean_route():
    assert flow_bench.parse_route_violations(case("route_clean.json")) == (0, 0)


def test_route_keeps_drc_and_antenna_apart():
    assert flow_bench.parse_route_violations(case("route_dirty.json")) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}",
])
def test_missing_or_garbled_route_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_route_violations(text)


def test_cell_count():
    assert flow_bench.parse_cell_count(case("final_metrics.json")) == 4177


@pytest.mark.parametrize("text", ["", "[]", "{}", "{\"finish__design__instance__count__stdcell\": 0}"])
def test_missing_or_garbled_cell_count_fails(text):
    with pytest.raises(FlowError):
        flow_bench.parse_cell_count(text)
