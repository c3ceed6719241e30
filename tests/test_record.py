"""Sign-off run record and calibration trace"""

import json
import shutil
from pathlib import Path

import pytest

from bench import record
from bench.logic import trace
from doc.generate import datasheet

CORNERS = ("tt", "ss_hot")
REPORT = Path(__file__).resolve().parent / "cases" / "record" / "report.json"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, rref_scale = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105
params = {res_scale = 1.2, cap_scale = 1.2, rref_scale = 1.01}

[[spec]]
name = "zout"
figure = "blocks.zout_ohm"
min = 45
max = 55
unit = "Ohm"
about = "Output impedance (transistors)"

[[spec]]
name = "eye_width"
figure = "blocks.eye_width_ui"
min = 0.45
unit = "UI"
stretch = true
about = "Eye width (model)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Failed checks (RTL)"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
about = "Routing violations (layout)"
"""

BLOCKS_LOG = """blocks {corner}: working in /run/spec/blocks/{corner}
driver {corner}: impedance done in 15.4 CPU s; worst leg padn_pull_down
zout_ohm = {zout}
pu_code = 49
eye_width_ui = 0.62
ffe_pre = 2
"""


def make_run(tmp_path, zout=(49.76, 50.87), values_zout=None):
    """A small sign-off run folder: blocks at two corners, logic at tt, its values and report."""
    run = tmp_path / "run"
    for corner, value in zip(CORNERS, zout):
        folder = run / "spec" / "blocks" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(BLOCKS_LOG.format(corner=corner, zout=value))
    logic = run / "spec" / "logic" / "tt"
    logic.mkdir(parents=True)
    (logic / "command.log").write_text("logic: running 24 cases\nchecks = 177\nfailures = 0\n")

    values_zout = values_zout or zout
    lines = ["row,where,value,unit,netlist"]
    lines += [f"zout,{corner},{value},Ohm,schematic" for corner, value in zip(CORNERS, values_zout)]
    lines += [f"eye_width,{corner},0.62,UI,schematic" for corner in CORNERS]
    lines += ["logic_bench,tt,0.0,,configured"]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    shutil.copy(REPORT, run / "report.json")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return run, limits


# Source table
@pytest.mark.parametrize("bench, figure, source", [
    ("blocks", "zout_ohm", "transistors"),
    ("blocks", "pu_code", "transistors"),
    ("lane", "latency_ui", "transistors"),
    ("lane", "lane_eye_height_mv", "transistors"),
    ("blocks", "eye_height_mv", "model"),
    ("lane", "eye_height_error_pct", "model"),
    ("lane", "blocks_ffe_predicted_eye_height_mv", "model"),
    ("lane", "blocks_pu_weak_margin_pct", "transistors"),
    ("logic", "failures", "RTL"),
    ("flow", "setup_slack_ns", "layout"),
])
def test_source_of_a_figure(bench, figure, source):
    assert record.figure_source(bench, figure) == source


def test_figure_without_a_source_raises():
    with pytest.raises(record.RecordError, match="widget_count"):
        record.figure_source("mismatch", "widget_count")


# Bench logs
def test_figures_of_a_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(BLOCKS_LOG.format(corner="tt", zout=49.76))
    assert record.read_figures(path) == {"zout_ohm": "49.76", "pu_code": "49", "eye_width_ui": "0.62",
                                         "ffe_pre": "2"}


@pytest.mark.parametrize("text", ["zout_ohm = fifty\n", "zout_ohm = nan\n", "zout_ohm = 1\nzout_ohm = 2\n",
                                  "blocks tt: progress only\n"])
def test_garbled_log_raises(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.read_figures(path)


def test_missing_log_raises(tmp_path):
    with pytest.raises(record.RecordError, match="not found"):
        record.read_figures(tmp_path / "command.log")


# Whole run
def test_rows_of_a_run(tmp_path):
    run, limits = make_run(tmp_path)
    rows = record.collect(run, limits)
    assert ("blocks", "ss_hot", "zout_ohm", "50.87", "transistors") in rows
    assert ("blocks", "tt", "eye_width_ui", "0.62", "model") in rows
    assert ("logic", "tt", "failures", "0", "RTL") in rows
    assert ("spec", "ss_hot", "zout", "50.87", "transistors") in rows
    assert ("limit", "", "zout.max", "55", "transistors") in rows
    assert ("limit", "", "eye_width.kind", "stretch", "model") in rows
    assert ("status", "", "flow_violations", "open", "layout") in rows
    assert ("pending", "", "flow_violations", "the flow is not built yet", "layout") in rows
    assert ("corner", "ss_hot", "vdd", "0.665", "transistors") in rows
    assert ("signoff", "", "verdict", "FAIL", "signoff") in rows


def test_written_record_reads_back(tmp_path):
    run, limits = make_run(tmp_path)
    rows = record.collect(run, limits)
    path = tmp_path / "signoff.csv"
    record.write_record(rows, "signoff run, commit 0000000", path)
    lines = path.read_text().splitlines()
    assert lines[0] == record.GENERATOR
    assert lines[1] == "# run: signoff run, commit 0000000"
    back = datasheet.read_record(path)
    assert back.label == "signoff run, commit 0000000"
    assert len(back.rows) == len(rows)

    # The datasheet reads every fault back
    faults = datasheet.fault_entries(back)
    assert list(faults) == ["replica_b_pulldown_code", "swap_vote_not_inverted", "calibration_code_check",
                            "short_detailed_route", "post_tap_polarity", "unlabelled_patch"]
    assert datasheet.fault_figure(faults["replica_b_pulldown_code"]) == (
        "83.02 Ohm at ss_hot (at least 45, at most 55), 2 values from 83.02 to 101.9, 2 outside")


def test_value_that_its_bench_did_not_print_raises(tmp_path):
    run, limits = make_run(tmp_path, values_zout=(49.76, 51.5))
    with pytest.raises(record.RecordError, match="zout at ss_hot"):
        record.collect(run, limits)


def test_missing_corner_raises(tmp_path):
    run, limits = make_run(tmp_path)
    (run / "spec" / "blocks" / "ss_hot" / "command.log").rename(run / "spec" / "blocks" / "ss_hot" / "other.log")
    with pytest.raises(record.RecordError, match="command.log not found"):
        record.collect(run, limits)


@pytest.mark.parametrize("name", ["report.json", "spec/values.csv"])
def test_missing_run_file_raises(tmp_path, name):
    run, limits = make_run(tmp_path)
    (run / name).unlink()
    with pytest.raises(record.RecordError, match="not found"):
        record.collect(run, limits)


def test_report_without_spec_items_raises(tmp_path):
    run, limits = make_run(tmp_path)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(record.RecordError, match="spec check"):
        record.collect(run, limits)


# Planted faults
def fault_rows(rows, name):
    return {figure.removeprefix(f"{name}."): (corner, value, source)
            for bench, corner, figure, value, source in rows if bench == "fault" and figure.startswith(f"{name}.")}


def test_caught_faults_give_their_item_and_figure(tmp_path):
    print("a caught fault records the item it failed and the figure that item read")
    run, limits = make_run(tmp_path)
    rows = record.collect(run, limits)
    found = fault_rows(rows, "replica_b_pulldown_code")
    assert found["result"] == ("", "caught", "signoff")
    assert found["item"] == ("", "spec:zout", "signoff")
    assert found["value"] == ("ss_hot", "83.02", "transistors")
    assert found["unit"] == ("", "Ohm", "transistors")
    assert found["limit"] == ("", "at least 45, at most 55", "transistors")
    assert (found["values"][1], found["low"][1], found["high"][1], found["outside"][1]) == ("2", "83.02", "101.9", "2")

    print("a row with no unit and one value, read by the RTL")
    found = fault_rows(rows, "swap_vote_not_inverted")
    assert found["value"] == ("tt", "37", "RTL")
    assert found["item"][1] == "spec:logic_bench"
    assert "unit" not in found and "values" not in found


def test_faults_that_read_no_figure_keep_what_signoff_said(tmp_path):
    run, limits = make_run(tmp_path)
    rows = record.collect(run, limits)
    print("a fault caught by its own command")
    found = fault_rows(rows, "calibration_code_check")
    assert found["result"][1] == "caught" and found["item"][1] == "command" and "value" not in found
    print("a fault whose row is open, one that was not caught and one that could not run")
    found = fault_rows(rows, "short_detailed_route")
    assert (found["result"][1], found["item"][1], found["pending"][1]) == ("open", "flow_violations",
                                                                           "the flow is not built yet")
    found = fault_rows(rows, "post_tap_polarity")
    assert (found["result"][1], found["item"][1]) == ("missed", "spec:zout")
    assert found["text"][1].startswith("no item of spec:zout went from pass to fail")
    found = fault_rows(rows, "unlabelled_patch")
    assert found["result"][1] == "error" and "item" not in found and "deliberate" in found["text"][1]


def rewrite_faults(run, change):
    report = json.loads((run / "report.json").read_text())
    change(report["checks"]["faults"])
    (run / "report.json").write_text(json.dumps(report))


@pytest.mark.parametrize("item, match", [
    ({"name": "odd", "status": "pass", "text": "caught somehow"}, "names no item"),
    ({"name": "odd", "status": "pass", "text": "caught by spec:zout: many Ohm (at most 55) at tt"}, "not a number"),
    ({"name": "odd", "status": "pass", "text": "caught by spec:zout: the bench stopped"}, "no figure"),
    ({"name": "odd", "status": "pass", "text": "caught by spec:widget: 3 (at most 1) at tt"}, "widget"),
    ({"name": "odd", "status": "pass", "text": "caught by timing:setup: -3 ps (at least 0) at tt"}, "figure source"),
    ({"name": "odd", "status": "unknown", "text": "?"}, "status"),
    ({"name": "odd", "status": "pass"}, "text"),
])
def test_garbled_fault_raises(tmp_path, item, match):
    print(f"{item} must fail")
    run, limits = make_run(tmp_path)
    rewrite_faults(run, lambda check: check["items"].append(item))
    with pytest.raises(record.RecordError, match=match):
        record.collect(run, limits)


def test_report_without_faults_raises(tmp_path):
    print("a report without the faults check, or one that failed with no fault, must fail")
    run, limits = make_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    del report["checks"]["faults"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(record.RecordError, match="faults check"):
        record.collect(run, limits)
    run, limits = make_run(tmp_path / "again")
    rewrite_faults(run, lambda check: check["items"].clear())
    with pytest.raises(record.RecordError, match="lists no fault"):
        record.collect(run, limits)


def test_run_without_faults_records_none(tmp_path):
    print("a run that planted no fault writes no fault rows")
    run, limits = make_run(tmp_path)

    def not_applicable(check):
        check["items"].clear()
        check["status"] = "n/a"
    rewrite_faults(run, not_applicable)
    assert not [row for row in record.collect(run, limits) if row[0] == "fault"]


# Calibration trace
def test_votes_of_each_pair():
    comparisons = [
        (0, 0, 0, 0, 0), (0, 0, 1, 0, 1),        # pull-up weakest: node below 3/4 VDD both ways
        (127, 0, 0, 0, 1), (127, 0, 1, 0, 0),    # pull-up strongest
        (47, 60, 0, 1, 1), (47, 60, 1, 1, 1),    # pull-down within the offset
    ]
    assert trace.search_steps(comparisons, repeats=1) == [("pull_up", 1, 0, 0), ("pull_up", 2, 127, 2),
                                                          ("pull_down", 1, 60, 1)]


def test_votes_take_the_majority_of_each_swap_state():
    print("checking that three comparisons in each swap state give one vote by majority")
    up = [(40, 0, 0, 0, 1), (40, 0, 0, 0, 0), (40, 0, 0, 0, 1),    # unswapped: too strong twice
          (40, 0, 1, 0, 1), (40, 0, 1, 0, 0), (40, 0, 1, 0, 1)]    # swapped: inverted, too strong once
    down = [(40, 52, 0, 1, 0), (40, 52, 0, 1, 0), (40, 52, 0, 1, 1),
            (40, 52, 1, 1, 1), (40, 52, 1, 1, 1), (40, 52, 1, 1, 0)]
    assert trace.search_steps(up + down, repeats=3) == [("pull_up", 1, 40, 1), ("pull_down", 1, 52, 2)]
    with pytest.raises(ValueError):
        trace.search_steps(up[3:] + up[:3], repeats=3)
    with pytest.raises(ValueError):
        trace.search_steps(up[:2] + up[3:4] + up[2:3] + up[4:], repeats=3)
    with pytest.raises(ValueError):
        trace.search_steps(up + down[:5], repeats=3)


@pytest.mark.parametrize("comparisons", [
    [],
    [(0, 0, 0, 0, 0)],
    [(0, 0, 1, 0, 0), (0, 0, 0, 0, 0)],
    [(0, 0, 0, 0, 0), (1, 0, 1, 0, 0)],
])
def test_trace_out_of_order_raises(comparisons):
    with pytest.raises(ValueError):
        trace.search_steps(comparisons, repeats=1)


def test_trace_reads_back(tmp_path):
    path = tmp_path / trace.FILE
    steps = trace.write(path, "cal_nominal", [(0, 0, 0, 0, 0), (0, 0, 1, 0, 1), (47, 60, 0, 1, 0), (47, 60, 1, 1, 1)],
                        repeats=1)
    assert steps == 2
    assert record.read_trace(path) == {"pull_up": [(1, 0, 0)], "pull_down": [(1, 60, 2)]}


@pytest.mark.parametrize("text", [
    "case,leg,step,code\ncal_nominal,pull_up,1,0\n",
    "case,leg,step,code,votes\ncal_nominal,pull_up,1,0,3\ncal_nominal,pull_down,1,0,0\n",
    "case,leg,step,code,votes\ncal_nominal,sideways,1,0,0\n",
    "case,leg,step,code,votes\ncal_nominal,pull_up,one,0,0\ncal_nominal,pull_down,1,0,0\n",
    "case,leg,step,code,votes\ncal_nominal,pull_up,1,0,0\n",
    "case,leg,step,code,votes\ncal_weak_spread,pull_up,1,0,0\ncal_weak_spread,pull_down,1,0,0\n",
])
def test_garbled_trace_raises(tmp_path, text):
    path = tmp_path / trace.FILE
    path.write_text(text)
    with pytest.raises(record.RecordError):
        record.read_trace(path)


def test_missing_trace_raises(tmp_path):
    with pytest.raises(record.RecordError, match="calibration trace"):
        record.read_trace(tmp_path / trace.FILE)


def test_the_configuration_adds_its_own_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "ffe_choice"\nfigure = "blocks.ffe_choice_differs"\nmax = 0\n')
    print("a row of the configuration is read beside the locked rows")
    _, rows = record.read_limits(limits, config)
    assert rows["ffe_choice"]["figure"] == "blocks.ffe_choice_differs"
    assert "eye_width" in rows

    print("a row in both files is refused")
    config.write_text('[[spec]]\nname = "eye_width"\nfigure = "blocks.eye_width_ui"\nmin = 0.45\n')
    with pytest.raises(record.RecordError, match="also in"):
        record.read_limits(limits, config)
