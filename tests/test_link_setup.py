"""Shared link step tests"""

from types import SimpleNamespace

import pytest

from bench import calibration, link_setup
from bench.logic import calibrate as logic_calibration


@pytest.fixture
def decks(monkeypatch):
    """Every transistor run of the shared steps, stood in for and listed by the folder it would use."""
    ran = []

    def record(name, value):
        def run(folder, *arguments, **keywords):
            ran.append(f"{name} {folder.name}")
            return value
        return run

    sweep = {"pu_balance_code": 52, "pd_balance_code": 49, "pu_conductance": [1e-3] * 128,
             "pd_conductance": [1e-3] * 128}
    level = {"comparisons": [], "node_error_mv": {"pull_up": 0.1, "pull_down": 0.1}, "disabled_current_a": 0.0}
    monkeypatch.setattr(calibration, "replica_sweep", record("sweep", sweep))
    monkeypatch.setattr(calibration, "comparator_check", record("comparator", {"differ": 0}))
    monkeypatch.setattr(calibration, "calibration_at", record("level", level))
    monkeypatch.setattr(calibration, "planted_check", record("planted", {}))
    monkeypatch.setattr(calibration, "planted_figures", lambda run: {"planted_pairs_not_cancelled": 0})
    monkeypatch.setattr(calibration, "sweep_figures", lambda sweep: {})
    monkeypatch.setattr(calibration, "comparator_figures", lambda check: {})
    monkeypatch.setattr(calibration, "replica_chords", lambda *arguments: {
        "replica_a_pull_up": (1500.0, 0.17), "replica_b_pull_down": (1500.0, 0.17)})
    monkeypatch.setattr(link_setup, "replicas_from", lambda *arguments: "replicas")
    monkeypatch.setattr(link_setup, "vote_check", lambda run, replicas: (4, 0, 0))
    monkeypatch.setattr(logic_calibration, "run", record("search", {
        "pu_code": 52, "pd_code": 50, "failure_code": 0, "comparisons": 1984, "pu_balance": 52, "pd_balance": 49}))
    monkeypatch.setattr(link_setup, "channel_fit", record("channel", ("channel", {})))
    monkeypatch.setattr(link_setup, "word_to_pad", record("word_to_pad", ("waves", "edges", "words")))
    report = SimpleNamespace(choice=SimpleNamespace(pre=1, post=8, height=0.12), far_end_rms=0.004,
                             response=SimpleNamespace(error_pct=1.0, truncation_loss_pct=2.5, pulse="pulse"))
    monkeypatch.setattr(link_setup, "model_run", lambda *arguments, **keywords: report)
    monkeypatch.setattr(link_setup, "corner_parameter", lambda corner, name: 1.0)
    monkeypatch.setattr(link_setup.shared_runs, "sources_digest", lambda *arguments: "sources")
    return ran


def test_lane_runs_the_calibration_and_the_ffe_off_run_alone(tmp_path, decks):
    print("the lane's link: the search, the channel fit and the FFE-off run, and no check of blocks' own")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    link = link_setup.prepare_link(tmp_path, "tt", tmp_path / "header.spice", tmp_path / "cells.spice", {},
                                   hold_to_model=False)
    assert sorted(decks) == ["channel channel", "comparator comparator", "level level_balance", "search logic",
                             "sweep replica_sweep", "word_to_pad word_to_pad_ffe_off"]
    assert (link.codes, link.setting) == ((52, 50), (1, 8))
    assert "cal_votes_judged" not in link.figures and "planted_pairs_not_cancelled" not in link.figures


def test_blocks_adds_the_planted_offset_and_the_level_checks(tmp_path, decks):
    print("the blocks bench's link: the lane's runs, then the planted offset and four level checks")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    link = link_setup.prepare_link(tmp_path, "tt", tmp_path / "header.spice", tmp_path / "cells.spice", {})
    assert sorted(decks) == ["channel channel", "comparator comparator", "level level_balance", "level level_below",
                             "level level_found", "level level_strong_up", "level level_weak_up", "planted planted",
                             "search logic", "sweep replica_sweep", "word_to_pad word_to_pad_ffe_off"]
    assert link.figures["cal_votes_judged"] == 16
    assert link.figures["planted_pairs_not_cancelled"] == 0
