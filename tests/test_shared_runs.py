"""The step that the blocks and lane benches share runs once for one key, and again for another"""

import threading

import pytest

from bench import shared_runs


def test_second_ask_takes_the_first_outcome(tmp_path):
    calls, lines = [], []

    def compute():
        calls.append(1)
        return {"codes": (52, 49)}

    first = shared_runs.once("step", ("tt", "header", "cells"), tmp_path / "a", compute, lines.append, tmp_path)
    second = shared_runs.once("step", ("tt", "header", "cells"), tmp_path / "b", compute, lines.append, tmp_path)
    assert first == second == {"codes": (52, 49)}
    assert len(calls) == 1
    assert str(tmp_path / "a") in lines[0]


def test_a_changed_text_runs_again(tmp_path):
    calls = []
    for cells in ("cells", "cells with a fault"):
        shared_runs.once("step", ("tt", "header", cells), tmp_path, lambda: calls.append(cells), print, tmp_path)
    assert calls == ["cells", "cells with a fault"]


def test_a_failed_step_leaves_nothing(tmp_path):
    def fails():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared_runs.once("step", ("tt",), tmp_path, fails, print, tmp_path)
    assert shared_runs.once("step", ("tt",), tmp_path, lambda: 7, print, tmp_path) == 7


def test_a_bench_waits_for_the_one_that_runs(tmp_path):
    started, release, calls = threading.Event(), threading.Event(), []

    def slow():
        started.set()
        release.wait(10)
        calls.append(1)
        return "outcome"

    results = []
    first = threading.Thread(target=lambda: results.append(
        shared_runs.once("step", ("tt",), tmp_path, slow, print, tmp_path)))
    first.start()
    started.wait(10)
    second = threading.Thread(target=lambda: results.append(
        shared_runs.once("step", ("tt",), tmp_path, slow, print, tmp_path)))
    second.start()
    release.set()
    first.join(10)
    second.join(10)
    assert results == ["outcome", "outcome"] and len(calls) == 1


def test_the_key_reads_every_source_file(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench").mkdir()
    part = tmp_path / "spice" / "ffe_mux.sp"
    part.write_text("xmux_post post_lane3 post_mux\n")
    (tmp_path / "spice" / "calibration.sp").write_text("xreplica_b pd_code pulldown\n")
    every = ("bench", "spice")
    search = ("bench", "spice/calibration.sp")
    before = [shared_runs.key(("tt",), tmp_path, sources) for sources in (every, search)]
    part.write_text("xmux_post post_lane3 post_b_mux\n")
    assert [shared_runs.key(("tt",), tmp_path, sources) for sources in (every, search)] == before, \
        "a process keeps the sources it started from"
    shared_runs.SNAPSHOTS.clear()
    after = [shared_runs.key(("tt",), tmp_path, sources) for sources in (every, search)]
    assert after[0] != before[0], "a change to a part that the step reads gives a new key"
    assert after[1] == before[1], "a change to a part that the step does not read keeps the key"


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        shared_runs.key(("tt",), tmp_path, ("spice/calibration.sp",))


def test_the_benches_netlist_titles_keep_the_key():
    blocks = "* The cells of bench blocks\n* calibration_select\n.subckt calibration_select a b\n.ends\n"
    lane = "* The cells of bench lane\n* calibration_select\n.subckt calibration_select a b\n.ends\n"
    faulted = "* The cells of bench lane\n.subckt calibration_select a c\n.ends\n"
    assert shared_runs.key((blocks,)) == shared_runs.key((lane,))
    assert shared_runs.key((faulted,)) != shared_runs.key((lane,))


def test_the_signoff_and_the_project_forms_of_one_netlist_share_a_key():
    signoff = "* The cells of bench blocks\n.subckt leg a b\nR1 a b 1k\n.ends leg\n"
    project = "** sch_path: xschem/leg.sch\n.subckt leg\n+ a b\nR1  a b   1k\n.ends\n"
    other = "** sch_path: xschem/leg.sch\n.subckt leg\n+ a b\nR1  a b   2k\n.ends\n"
    assert shared_runs.key((signoff,)) == shared_runs.key((project,))
    assert shared_runs.key((other,)) != shared_runs.key((project,))
