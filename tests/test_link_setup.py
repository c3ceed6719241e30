"""Training run and bench step tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from bench import blocks, lane, link_setup, measure
from model import slice_map


def report(choice=(1, 8), level=0.62):
    return SimpleNamespace(choice=SimpleNamespace(pre=choice[0], post=choice[1], height=0.12), far_end_rms=0.004,
                           eye_error_pct=1.5, off_level_vppd=level,
                           statistical=SimpleNamespace(height=0.105, width=0.61),
                           truncated_statistical=SimpleNamespace(height=0.109, width=0.62),
                           response=SimpleNamespace(error_pct=1.0, truncation_loss_pct=2.5))


@pytest.mark.parametrize("choice, differs", [((1, 8), 0), ((2, 8), 1), ((1, 7), 1)])
def test_choice_is_held_to_the_trained_setting(choice, differs):
    print(f"trained at pre 1 post 8, the model chooses {choice}: the figure must read {differs}")
    figures = link_setup.training_figures(report(choice), (1, 8), 0.70)
    assert figures["ffe_choice_differs"] == differs
    assert (figures["ffe_pre"], figures["ffe_post"]) == (1, 8)
    assert (figures["ffe_choice_pre"], figures["ffe_choice_post"]) == choice
    assert figures["eye_height_mv"] == pytest.approx(105.0)
    assert figures["truncated_eye_height_mv"] == pytest.approx(109.0)


@pytest.mark.parametrize("level, static, ratio", [(0.62, 0.70, 0.62 / 0.70), (0.70, 0.62, 0.70 / 0.62),
                                                  (1.82, 0.70, 2.6)])
def test_pulse_level_against_the_static_swing(level, static, ratio):
    print(f"pulse level {level} Vppd over a static swing of {static} Vppd")
    assert link_setup.training_figures(report(level=level), (1, 8), static)["pulse_level_ratio"] == \
        pytest.approx(ratio)


@pytest.mark.parametrize("static", [0.0, -0.7, float("nan")])
def test_pulse_level_needs_a_static_swing(static):
    with pytest.raises(measure.MeasureError, match="no level"):
        link_setup.training_figures(report(), (1, 8), static)


def test_pulse_level_needs_a_finite_pulse():
    with pytest.raises(measure.MeasureError, match="not finite"):
        link_setup.pulse_level_ratio(float("nan"), 0.7)


def test_without_the_driver_no_ratio_is_printed():
    assert "pulse_level_ratio" not in link_setup.training_figures(report(), (1, 8))


def test_every_corner_holds_a_lane_setting():
    for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"):
        slice_map.check_setting(*lane.SETTINGS[corner])
        assert blocks.held_setting(corner) == lane.SETTINGS[corner]
    with pytest.raises(KeyError, match="nokit_tt"):
        blocks.held_setting("nokit_tt")


@pytest.fixture
def steps(monkeypatch):
    """Every transistor step of the blocks bench, stood in for and listed in the order called."""
    ran = []
    found = {"codes": (52, 50)}
    calibration = {"pu_code": 52, "pd_code": 50, "replica_a_pu_ohm": 50.0, "replica_b_pd_ohm": 50.0}

    def search(folder, corner, header, netlist, env):
        ran.append(("search", folder.name))
        return found

    def calibrate(folder, corner, header, netlist, env, hold_to_model=True, given=None):
        assert given is found
        ran.append(("calibrate", hold_to_model))
        return (52, 50), "replicas", dict(calibration)

    def training(folder, corner, header, netlist, env, codes, setting, channel):
        ran.append(("training", folder.name, codes, setting))
        pulse = SimpleNamespace()
        return SimpleNamespace(**vars(report(setting, 0.66)), off_pulse=pulse)

    def driver(folder, corner, header, netlist, env, codes, setting, figures):
        ran.append(("driver", codes, setting))
        return {"swing_vppd": 0.70}

    monkeypatch.setattr(link_setup, "search", search)
    monkeypatch.setattr(link_setup, "calibrate", calibrate)
    monkeypatch.setattr(link_setup, "channel_fit", lambda folder: ("channel", {"channel_fit_error_db": 0.2}))
    monkeypatch.setattr(link_setup, "training", training)
    monkeypatch.setattr(blocks, "driver_figures", driver)
    monkeypatch.setattr(blocks.ffe, "nyquist_gain_db", lambda pulse, pre=0, post=0: 13.0 if pre else 0.5)
    return ran


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_blocks_trains_once_at_the_lanes_setting(tmp_path, steps, corner):
    print(f"blocks at {corner}: one search, the held calibration, one training run at the lane's setting and "
          "the driver at the found codes")
    figures = blocks.run_corner(tmp_path, corner, "header", "cells", {})
    setting = lane.SETTINGS[corner]
    assert sorted(steps, key=str) == sorted([("search", "calibration"), ("calibrate", True),
                                             ("training", "word_to_pad", (52, 50), setting),
                                             ("driver", (52, 50), setting)], key=str)
    assert steps[0] == ("search", "calibration")
    assert figures["ffe_choice_differs"] == 0
    assert figures["pulse_level_ratio"] == pytest.approx(0.66 / 0.70)
    assert figures["model_boost_nyquist_db"] == 13.0


def test_blocks_calibration_only_makes_no_training_run(tmp_path, steps):
    figures = blocks.run_corner(tmp_path, "tt", "header", "cells", {}, calibration_only=True)
    assert steps == [("search", "calibration"), ("calibrate", True)]
    assert figures["pu_code"] == 52


def test_blocks_model_only_skips_the_level_checks_and_the_driver(tmp_path, steps):
    figures = blocks.run_corner(tmp_path, "tt", "header", "cells", {}, model_only=True)
    assert ("calibrate", False) in steps and not any(step[0] == "driver" for step in steps)
    assert "pulse_level_ratio" not in figures and np.isfinite(figures["eye_height_mv"])
