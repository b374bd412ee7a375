import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hormac import flow

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_run():
    figures = flow.measure(read("flow_report.log"), "", read("flow_power.log"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(23.415)
    assert figures["setup_slack_fast_ns"] == pytest.approx(24.235)
    assert figures["setup_slack_ns"] == pytest.approx(23.415)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.308)
    assert figures["hold_slack_ns"] == pytest.approx(0.090)
    assert figures["violations"] == 0
    assert figures["annotated_pins"] == 240
    assert figures["power_uw"] == pytest.approx(50.19339)


def test_every_kind_of_violation_is_counted():
    figures = flow.measure(read("flow_report_violations.log"), read("flow_route_drc.rpt"), read("flow_power.log"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.420)
    assert figures["hold_slack_ns"] == pytest.approx(-0.035)
    assert figures["route_drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["antenna_pin_violations"] == 3
    assert figures["unrouted_nets"] == 1
    assert figures["max_slew_violations"] == 3
    assert figures["max_capacitance_violations"] == 2
    assert figures["max_fanout_violations"] == 1
    assert figures["violations"] == 3 + 2 + 1 + 3 + 2 + 1


@pytest.mark.parametrize("slow, fast, worst", [("-0.250", "1.500", -0.25), ("1.500", "-0.250", -0.25),
                                               ("0.300", "0.200", 0.2), ("0.200", "0.300", 0.2)])
def test_worst_corner_in_both_orders(slow, fast, worst):
    text = read("flow_report.log").replace("clk                                     0.327", f"clk {slow}")
    text = text.replace("clk                                     0.107", f"clk {fast}")
    figures = flow.measure(text, "", read("flow_power.log"))
    assert figures["hold_slack_ns"] == pytest.approx(min(worst, 0.090))
    assert figures["hold_slack_slow_ns"] == pytest.approx(min(float(slow), 0.308))


def test_power_in_microwatts():
    assert flow.power_uw(read("flow_power.log").splitlines()) == pytest.approx(50.19339)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("== end", ""),
    lambda text: text.replace("== hold fast", "== hold typical"),
    lambda text: text.replace("clk                                    23.415", "clk twenty"),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text.replace("== unrouted", "== unrouted\n[WARNING ODB-0001] no block"),
    lambda text: text.replace("asynchronous                           24.435\nclk                                    24.235\n", ""),
    lambda text: "",
])
def test_garbled_timing_report_fails(change):
    with pytest.raises(flow.FlowError):
        flow.measure(change(read("flow_report.log")), "", read("flow_power.log"))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Annotated 240 pin activities.", "Annotated 0 pin activities."),
    lambda text: text.replace("5.019339e-05", "5.019339e-04"),
    lambda text: text.replace("Total ", "Sum "),
    lambda text: text.replace("== power", "== watts"),
])
def test_garbled_power_report_fails(change):
    with pytest.raises(flow.FlowError):
        flow.measure(read("flow_report.log"), "", change(read("flow_power.log")))


def test_routing_report_without_records_fails():
    with pytest.raises(flow.FlowError):
        flow.route_drc_violations("bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")


def test_missing_report_fails(tmp_path):
    shutil.copy(CASES / "flow_report.log", tmp_path / "report.log")
    shutil.copy(CASES / "flow_power.log", tmp_path / "power.log")
    done = subprocess.run([sys.executable, "-m", "hormac.post.flow", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "route_drc.rpt" in done.stderr
