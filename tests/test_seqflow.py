import json

import pytest

from weyquad import seqflow

FINAL_LOG = (
    "define_corners slow fast\n"
    "read_liberty -corner slow /kit/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
    "read_liberty -corner fast /kit/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n"
)


def write_metrics(path, **metrics):
    path.write_text(json.dumps(metrics))
    return path


def final_report(tmp_path, setup, hold, log=FINAL_LOG):
    metrics = write_metrics(
        tmp_path / "6_report.json", finish__timing__setup__ws=setup, finish__timing__hold__ws=hold
    )
    (tmp_path / "6_report.log").write_text(log)
    return metrics, tmp_path / "6_report.log"


# SLACK
@pytest.mark.parametrize("setup, hold, worst", [(20.22, 0.20, 0.20), (0.35, 4.1, 0.35), (-0.08, 0.12, -0.08), (0.3, -0.05, -0.05)])
def test_worst_of_setup_and_hold_in_either_order(tmp_path, setup, hold, worst):
    found = seqflow.worst_slack(*final_report(tmp_path, setup, hold))
    assert found == (pytest.approx(worst), pytest.approx(setup), pytest.approx(hold))


@pytest.mark.parametrize("dropped", ["slow", "fast"])
def test_a_corner_missing_from_the_final_session_fails(tmp_path, dropped):
    log = "".join(line + "\n" for line in FINAL_LOG.splitlines() if f"-corner {dropped}" not in line)
    with pytest.raises(seqflow.FlowError, match=dropped):
        seqflow.worst_slack(*final_report(tmp_path, 1.0, 1.0, log))


def test_a_missing_final_report_fails(tmp_path):
    (tmp_path / "6_report.log").write_text(FINAL_LOG)
    with pytest.raises(seqflow.FlowError, match="no such report"):
        seqflow.worst_slack(tmp_path / "6_report.json", tmp_path / "6_report.log")


def test_a_missing_final_log_fails(tmp_path):
    metrics = write_metrics(tmp_path / "6_report.json", finish__timing__setup__ws=1.0, finish__timing__hold__ws=1.0)
    with pytest.raises(seqflow.FlowError, match="no such log"):
        seqflow.worst_slack(metrics, tmp_path / "6_report.log")


@pytest.mark.parametrize("hold", [None, "N/A", float("nan"), True])
def test_a_slack_that_is_not_a_number_fails(tmp_path, hold):
    metrics, log = final_report(tmp_path, 1.0, hold)
    with pytest.raises(seqflow.FlowError, match="finish__timing__hold__ws"):
        seqflow.worst_slack(metrics, log)


def test_a_garbled_report_fails(tmp_path):
    metrics, log = final_report(tmp_path, 1.0, 1.0)
    metrics.write_text('{"finish__timing__setup__ws": 1.0, "finish__tim')
    with pytest.raises(seqflow.FlowError, match="unreadable"):
        seqflow.worst_slack(metrics, log)


# ROUTING
@pytest.mark.parametrize("drc, antenna", [(3, 0), (0, 2), (0, 0)])
def test_route_violations_counts_drc_and_antenna_apart(tmp_path, drc, antenna):
    path = write_metrics(
        tmp_path / "5_2_route.json",
        detailedroute__route__drc_errors=drc,
        detailedroute__antenna__violating__nets=antenna,
    )
    assert seqflow.route_violations(path) == (drc, antenna)


def test_a_route_report_without_the_drc_count_fails(tmp_path):
    path = write_metrics(tmp_path / "5_2_route.json", detailedroute__antenna__violating__nets=0)
    with pytest.raises(seqflow.FlowError, match="drc_errors"):
        seqflow.route_violations(path)


def test_a_missing_route_report_fails(tmp_path):
    with pytest.raises(seqflow.FlowError, match="no such report"):
        seqflow.route_violations(tmp_path / "5_2_route.json")


def test_no_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(seqflow.FlowError, match="FLOW_HOME"):
        seqflow.run_flow(tmp_path / "flow", 1)


def test_a_flow_that_stops_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo placement failed; exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(seqflow.FlowError, match="exit code 2"):
        seqflow.run_flow(tmp_path / "work", 1)
    assert "placement failed" in (tmp_path / "work" / "flow.log").read_text()
