"""Flow report tests"""

import shutil
from pathlib import Path

import pytest

from bench import flow

CASES = Path(__file__).parent / "cases" / "flow"


def work_tree(root, corner_slack="corner_slack_known.rpt", report="report_known.json",
              drc="route_drc_two.rpt", route_log="route_antenna.log", route_metrics="route_two.json"):
    """A flow work folder holding the given report excerpts."""
    reports, logs = flow.folders(root)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, folder, target in ((corner_slack, reports, "6_corner_slack.rpt"), (report, logs, "6_report.json"),
                                 (drc, reports, "5_route_drc.rpt"), (route_log, logs, "5_2_route.log"),
                                 (route_metrics, logs, "5_2_route.json")):
        if name is not None:
            shutil.copy(CASES / name, folder / target)
    return root


def test_known_answer(tmp_path):
    print("measuring a work folder of known slack, violations and size")
    figures = flow.measure(work_tree(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0421, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.0127, abs=1e-6)
    assert figures["drc_violations"] == 2
    assert figures["antenna_nets"] == 1
    assert figures["route_violations"] == 3
    assert figures["cell_count"] == 3389
    assert figures["core_area_um2"] == pytest.approx(720.267)


def test_worst_slack_in_both_orders():
    print("taking the worst slack over the corners, slow worse and then fast worse")
    known = flow.read_corner_slack(CASES / "corner_slack_known.rpt")
    swapped = flow.read_corner_slack(CASES / "corner_slack_swapped.rpt")
    assert flow.worst_slack(known, "setup") == pytest.approx(-0.0421)
    assert flow.worst_slack(known, "hold") == pytest.approx(0.0127)
    assert flow.worst_slack(swapped, "setup") == pytest.approx(-0.0630)
    assert flow.worst_slack(swapped, "hold") == pytest.approx(0.0094)


def test_metrics_that_disagree_raise(tmp_path):
    print("refusing corner slacks that disagree with the final metrics")
    with pytest.raises(flow.FlowError, match="final metrics"):
        flow.measure(work_tree(tmp_path, corner_slack="corner_slack_swapped.rpt"))


def test_missing_corner_raises():
    print("refusing a corner report without the fast corner's hold slack")
    slacks = flow.read_corner_slack(CASES / "corner_slack_missing.rpt")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(slacks, "hold")


@pytest.mark.parametrize("missing", ["corner_slack", "report", "drc", "route_log", "route_metrics"])
def test_missing_report_raises(tmp_path, missing):
    print(f"refusing a work folder without its {missing} file")
    with pytest.raises(flow.FlowError):
        flow.measure(work_tree(tmp_path, **{missing: None}))


def test_missing_metric_raises(tmp_path):
    print("refusing final metrics without the hold slack")
    with pytest.raises(flow.FlowError, match="finish__timing__hold__ws"):
        flow.measure(work_tree(tmp_path, report="report_no_hold.json"))


def test_missing_antenna_check_raises(tmp_path):
    print("refusing a detailed-route log without an antenna check")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.measure(work_tree(tmp_path, route_log="route_no_antenna.log"))


def test_garbled_number_raises():
    print("refusing a corner report with a garbled slack")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_corner_slack(CASES / "corner_slack_garbled.rpt")


def test_cut_drc_report_raises():
    print("refusing a DRC report whose last violation has no box")
    with pytest.raises(flow.FlowError, match="boxes"):
        flow.count_drc((CASES / "route_drc_cut.rpt").read_text(), "route_drc_cut.rpt")


def test_empty_drc_report_counts_zero():
    print("counting an empty DRC report as clean")
    assert flow.count_drc("", "empty report") == 0


def fake_flow(monkeypatch, folder, body):
    """Put a stand-in flow script in the place of the real one."""
    script = folder / "run_flow.sh"
    script.write_text("#!/usr/bin/env bash\n" + body + "\n")
    monkeypatch.setattr(flow, "ROOT", folder)
    monkeypatch.setattr(flow, "FLOW_SCRIPT", script)


def test_flow_runs_on_four_threads(tmp_path, monkeypatch):
    print("running a stand-in flow script and reading the thread count it was given")
    fake_flow(monkeypatch, tmp_path, 'echo "$NUM_CORES" > "$1/threads"')
    work = tmp_path / "work"
    work.mkdir()
    seconds, cpu = flow.run_flow(work)
    assert (work / "threads").read_text().split() == ["4"]
    assert seconds > 0
    assert cpu >= 0


def test_failed_flow_raises(tmp_path, monkeypatch):
    print("refusing a flow script that exits with an error")
    fake_flow(monkeypatch, tmp_path, "exit 3")
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run_flow(tmp_path)


def test_record_from_log(tmp_path):
    print("writing the record from a bench log")
    output = tmp_path / "flow.csv"
    flow.record(CASES / "command_known.log", output)
    lines = output.read_text().splitlines()
    assert lines[0] == flow.RECORD_TITLE
    assert lines[1].startswith("# run: ")
    assert lines[2] == "bench,corner,figure,value,source"
    assert "flow,tt,route_violations,3,layout" in lines
    assert "flow,tt,setup_slack_ns,-0.0421,layout" in lines
    assert len(lines) == 3 + len(flow.FIGURES)


def test_record_without_figures_raises(tmp_path):
    print("refusing to record a log without figures")
    log = tmp_path / "command.log"
    log.write_text("flow: the flow exited with 2\n")
    with pytest.raises(flow.FlowError, match="prints no"):
        flow.record(log, tmp_path / "flow.csv")
