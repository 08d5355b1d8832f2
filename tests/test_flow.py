import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text_of(name):
    return (CASES / name).read_text()


def test_violations_are_the_last_iteration_count():
    assert flow.route_violations(text_of("flow_route.log")) == 0
    assert flow.route_violations(text_of("flow_route_left.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_garbled.log", "flow_route_unfinished.log"])
def test_a_bad_route_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text_of(name))


def test_known_slacks_keep_their_sign():
    slacks = flow.worst_slacks(text_of("flow_slack_slow.log"), "slow")
    assert slacks == {"setup": pytest.approx(4.0871), "hold": pytest.approx(-0.0425)}


def test_worst_group_is_taken_in_either_order():
    text = text_of("flow_slack_slow.log")
    first = "clk                                  27.3310\npath delay                            4.0871\n"
    second = "asynchronous                          0.5120\nclk                                  -0.0425\n"
    assert first in text and second in text
    lines_first, lines_second = first.splitlines(keepends=True), second.splitlines(keepends=True)
    swapped = text.replace(first, "".join(reversed(lines_first))).replace(second, "".join(reversed(lines_second)))
    assert swapped != text
    assert flow.worst_slacks(swapped, "slow") == flow.worst_slacks(text, "slow")


def test_slacks_of_the_other_corner_fail():
    with pytest.raises(flow.FlowError, match="slow"):
        flow.worst_slacks(text_of("flow_slack_fast.log"), "slow")


@pytest.mark.parametrize("name", ["flow_slack_garbled.log", "flow_slack_no_paths.log"])
def test_a_bad_slack_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text_of(name), "slow")


def test_a_slack_log_in_other_units_fails():
    text = text_of("flow_slack_slow.log").replace(" time 1ns", " time 1ps")
    with pytest.raises(flow.FlowError, match="ns"):
        flow.worst_slacks(text, "slow")


def test_violations_in_the_drc_report_are_counted():
    assert flow.report_violations(text_of("flow_route_drc.rpt")) == 3
    assert flow.report_violations("") == 0


def work_folder(tmp_path):
    (tmp_path / flow.ROUTE_LOG).parent.mkdir(parents=True)
    (tmp_path / flow.DRC_REPORT).parent.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_left.log", tmp_path / flow.ROUTE_LOG)
    shutil.copy(CASES / "flow_route_drc.rpt", tmp_path / flow.DRC_REPORT)
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"flow_slack_{corner}.log", tmp_path / f"slack_{corner}.log")
    return tmp_path


def test_figures_of_a_whole_run(tmp_path):
    figures = flow.read_figures(work_folder(tmp_path))
    assert figures == {
        "route_violations": 3,
        "setup_slack_slow_ns": pytest.approx(4.0871),
        "hold_slack_slow_ns": pytest.approx(-0.0425),
        "setup_slack_fast_ns": pytest.approx(5.2216),
        "hold_slack_fast_ns": pytest.approx(0.1052),
    }


def test_a_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / flow.DRC_REPORT).write_text("")
    with pytest.raises(flow.FlowError, match="DRC report"):
        flow.read_figures(work)


@pytest.mark.parametrize("missing", [str(flow.ROUTE_LOG), str(flow.DRC_REPORT), "slack_slow.log", "slack_fast.log"])
def test_a_missing_report_fails(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_figures(work)


def fake_flow(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text(body)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_a_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "echo placement failed\nexit 2\n")
    monkeypatch.setattr(flow, "WORK", work_folder(tmp_path / "work"))
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "placement failed" in captured.err


def test_a_hung_flow_is_stopped(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "sleep 60\n")
    monkeypatch.setattr(flow, "TIME_LIMIT_S", 1)
    with pytest.raises(flow.FlowError, match="timed out"):
        flow.run_flow(tmp_path / "flow.log")
