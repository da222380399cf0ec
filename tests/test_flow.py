import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def paths_of(report):
    return [block for block in report.split("\n\n\n") if block.strip()]


def test_violated_setup_path_sets_worst_slack():
    report = (CASES / "flow_setup_violated.rpt").read_text()
    assert flow.worst_slack(report) == pytest.approx(-0.412)


def test_met_hold_paths_give_smallest_slack():
    report = (CASES / "flow_hold_met.rpt").read_text()
    assert flow.worst_slack(report) == pytest.approx(0.225)


@pytest.mark.parametrize("name, worst", [("flow_setup_violated.rpt", -0.412), ("flow_hold_met.rpt", 0.225)])
def test_order_of_paths_does_not_matter(name, worst):
    paths = paths_of((CASES / name).read_text())
    assert len(paths) == 2
    assert flow.worst_slack("\n\n\n".join(paths)) == pytest.approx(worst)
    assert flow.worst_slack("\n\n\n".join(reversed(paths))) == pytest.approx(worst)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unreadable slack"):
        flow.worst_slack((CASES / "flow_setup_garbled.rpt").read_text())


def test_slack_against_its_verdict_fails():
    report = (CASES / "flow_hold_met.rpt").read_text().replace("0.225   slack (MET)", "-0.225   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.worst_slack(report)


def test_violation_under_resolution_stays_negative():
    report = (CASES / "flow_setup_violated.rpt").read_text().replace("-0.412   slack", "-0.000   slack")
    assert flow.worst_slack(report) == pytest.approx(-0.001)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slack("No paths found.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_report(tmp_path / "slow_setup.rpt")


def test_route_violations_are_counted():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    metrics = (CASES / "flow_route_metrics.json").read_text()
    assert flow.route_violations(drc, metrics) == 2


def test_clean_route_has_empty_report():
    metrics = (CASES / "flow_route_metrics.json").read_text().replace('drc_errors": 2', 'drc_errors": 0')
    assert flow.route_violations("", metrics) == 0


def test_route_count_against_metrics_fails():
    metrics = (CASES / "flow_route_metrics.json").read_text()
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations("", metrics)


def test_garbled_route_report_fails():
    lines = (CASES / "flow_route_drc.rpt").read_text().splitlines()
    metrics = (CASES / "flow_route_metrics.json").read_text()
    with pytest.raises(flow.FlowError, match="ends inside"):
        flow.route_violations("\n".join(lines[:-1]), metrics)
    with pytest.raises(flow.FlowError, match="unreadable violation"):
        flow.route_violations("\n".join(lines[1:] + lines[:1]), metrics)


def test_route_metrics_without_count_fail():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError, match="no DRC count"):
        flow.route_violations(drc, '{"detailedroute__route__wirelength": 8655}')
    with pytest.raises(flow.FlowError, match="no DRC count"):
        flow.route_violations(drc, "")


def test_total_power_in_microwatts():
    assert flow.total_power_uw((CASES / "flow_power.rpt").read_text()) == pytest.approx(25.516)


def test_garbled_power_report_fails():
    with pytest.raises(flow.FlowError, match="readable total"):
        flow.total_power_uw((CASES / "flow_power_garbled.rpt").read_text())


def test_power_total_against_its_parts_fails():
    report = (CASES / "flow_power.rpt").read_text().replace("2.5516e-05 100.0%", "2.5516e-06 100.0%")
    with pytest.raises(flow.FlowError, match="sum of its parts"):
        flow.total_power_uw(report)


def test_every_pin_has_simulated_activity():
    assert flow.annotated_pins((CASES / "flow_activity.rpt").read_text()) == 1343


def test_unannotated_pins_fail():
    report = (CASES / "flow_activity.rpt").read_text().replace("unannotated     0", "unannotated    12")
    with pytest.raises(flow.FlowError, match="12 pins"):
        flow.annotated_pins(report)
    with pytest.raises(flow.FlowError, match="no annotation"):
        flow.annotated_pins("")


def test_setup_warnings_fail():
    flow.require_clean_setup("\n")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.require_clean_setup("Warning: There is 1 unconstrained endpoint.\n  pump_sync[0]$_DFF_PN0_/D\n")
