"""Noisy calibration case of the logic bench"""

import json

import numpy as np
import pytest

from bench.logic import cases


def test_linear_leg_spans_the_margins():
    print("checking a trim with 50 % margins at both ends of a 1.5 kOhm leg, with and without spread")
    base, lsb = cases.linear_leg((50.0, 50.0), 1.0)
    assert base == pytest.approx(0.5 / 1500)
    assert base + 127 * lsb == pytest.approx(1.5 / 1500)
    spread_base, spread_lsb = cases.linear_leg((50.0, 50.0), 1.2)
    assert (spread_base, spread_lsb) == pytest.approx((1.2 * base, 1.2 * lsb))


def test_slow_hot_model_matches_its_sweep():
    print("checking the slow hot model: balance codes, step sizes and 0.52 mV a pull-down step")
    model = cases.SS_HOT
    assert model.balanced_pu_code() == pytest.approx(77.39, abs=0.01)
    assert model.balanced_pd_code(78) == pytest.approx(73.37, abs=0.01)
    assert model.pu_conductance(0) * 1500 == pytest.approx(1 - 0.516493)
    assert model.pd_conductance(127) * 1500 == pytest.approx(1 + 0.363535)
    assert cases.step_pct(model, 0) == pytest.approx((51.6493 + 31.4886) / 127)
    assert cases.step_pct(model, 1) == pytest.approx((51.1279 + 36.3535) / 127)
    node = [model.nodes(78, code, 1)[0] for code in (73, 74)]
    assert (node[0] - node[1]) * 1e3 == pytest.approx(0.52, abs=0.01)


def test_noise_figures_known_answer():
    print("checking rms, sigma and 3 sigma of distances +1 and -1 with 0.5 % steps")
    figures = cases.noise_figures([1.0, -1.0, 1.0, -1.0], 0.5)
    assert figures["rms_steps"] == pytest.approx(1.0)
    assert figures["sigma_steps"] == pytest.approx(np.sqrt(4 / 3))
    assert figures["three_sigma_pct"] == pytest.approx(3 * np.sqrt(4 / 3) * 0.5)


def test_noise_figures_of_a_constant_distance():
    print("checking that a distance that never moves has an rms but no spread")
    figures = cases.noise_figures([0.6, 0.6, 0.6], 0.7)
    assert figures["rms_steps"] == pytest.approx(0.6)
    assert figures["sigma_steps"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("distances", [[], [0.5], [0.5, float("nan")], [0.5, float("inf")]])
def test_noise_figures_refuse_too_few_or_garbled(distances):
    with pytest.raises(ValueError):
        cases.noise_figures(distances, 0.7)


def test_seeds_are_fixed_and_distinct():
    print("checking the 20 named seeds and the noise floor")
    assert len(set(cases.NOISE_SEEDS)) == len(cases.NOISE_SEEDS) == 20
    assert cases.NOISE_RMS >= 1e-3


def test_bench_prints_the_restarts(tmp_path, capsys):
    print("checking the printed restarts and a missing or garbled file")
    from bench.logic import __main__ as bench_main
    path = tmp_path / bench_main.NOISE_FILE
    figures = {"rms_steps": 0.6, "sigma_steps": 0.22, "three_sigma_pct": 0.44}
    path.write_text(json.dumps({
        "restarts": [{"seed": 1, "pu_code": 78, "pd_code": 73, "pu_steps": 0.61, "pd_steps": -0.37, "crossed": 1}],
        "summary": {"noise_mv": 1.0, "repeats": 31, "quiet_codes": [78, 74], "pull_up": figures,
                    "pull_down": figures}}))
    bench_main.print_noise(path, tmp_path)
    out = capsys.readouterr().out
    assert "seed  1: codes 78 73, pull-up +0.61 and pull-down -0.37 steps" in out and "crossed" in out
    assert "3 sigma 0.44 % of the leg" in out

    for text in (None, "{", '{"restarts": []}'):
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
        bench_main.print_noise(path, tmp_path)
        assert "no noise restarts to print" in capsys.readouterr().out
