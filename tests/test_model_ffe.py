"""FFE superposition tests"""

import numpy as np
import pytest

from bench import prbs
from model import eye, ffe, response, slice_map
from model.response import UI, Pulse

STEP = UI / 16


def one_ui(start=10 * UI):
    """Flat pulse of 1 V over one UI."""
    return Pulse(start, STEP, np.ones(16))


@pytest.mark.parametrize("pre, post", [(2, 8), (4, 0), (0, 4), (0, 0)])
def test_cursors_by_hand(pre, post):
    print(f"pre {pre} post {post}: -pre/30 one UI early, (30 - pre - post)/30, -post/30 one UI late")
    pulse = ffe.ffe_pulse(one_ui(), pre, post)
    middle = 10 * UI + UI / 2
    assert pulse.start == pytest.approx(9 * UI)
    assert pulse.at(middle - UI) == pytest.approx(-pre / 30)
    assert pulse.at(middle) == pytest.approx((30 - pre - post) / 30)
    assert pulse.at(middle + UI) == pytest.approx(-post / 30)


def test_superposition_matches_the_slices():
    print("the FFE pulse equals the slices' sum: main sends s_n, pre -s_(n+1), post -s_(n-1) in UI n")
    bits = prbs.prbs7(64)
    values = 2.0 * bits - 1
    pre, post = 3, 5
    taps = slice_map.slice_taps(pre, post)
    times, waveform = response.reconvolve(ffe.ffe_pulse(one_ui(0.0), pre, post), bits)

    # Each slice drives a level of 1/30 V for the bit of its tap
    for n in range(1, 63):
        sent = {"main": values[n], "pre": -values[n + 1], "post": -values[n - 1]}
        expected = sum(sent[tap] for tap in taps) / 30
        sample = np.argmin(np.abs(times - (n * UI + UI / 2)))
        assert waveform[sample] == pytest.approx(expected)


def test_out_of_range_setting_raises():
    with pytest.raises(ValueError):
        ffe.ffe_pulse(one_ui(), 5, 0)
    with pytest.raises(ValueError):
        ffe.ffe_pulse(one_ui(), 0, 9)


def test_single_cursor_keeps_ffe_off():
    print("with no ISI every FFE slice only costs swing, so pre 0 post 0 wins")
    choice = ffe.choose(Pulse(-UI / 2, UI / 160, np.full(160, 0.1)))
    assert (choice.pre, choice.post) == (0, 0)
    assert len(choice.table) == 45
    settings = {(pre, post) for pre in range(5) for post in range(9)}
    assert {(row["pre"], row["post"]) for row in choice.table} == settings


@pytest.mark.parametrize("order", [1, -1])
def test_ties_go_to_width_then_the_smaller_setting(monkeypatch, order):
    print("heights tied at pre 1 post 2 and pre 2 post 1, then widths tied as well")
    best = {(1, 2), (2, 1), (0, 5)}

    def statistical_eye(pulse, ber, noise, jitter):
        key = (round(-pulse.at(-UI) * 30), round(-pulse.at(UI) * 30))
        height = 0.05 if key in best else 0.04 + 0.001 * order * key[0]
        width = 0.5 if key != (0, 5) else 0.4
        return eye.StatisticalEye(height, width, 0.0, np.zeros(1), np.zeros(1), {}, ber, noise, jitter)

    monkeypatch.setattr(eye, "statistical_eye", statistical_eye)
    choice = ffe.choose(Pulse(-UI / 2, STEP, np.ones(16)))
    assert (choice.pre, choice.post) == (1, 2)


@pytest.mark.parametrize("pre, post, expected", [(0, 0, 0.0), (4, 8, 20 * np.log10(5)), (2, 8, 20 * np.log10(3)),
                                                 (4, 0, 20 * np.log10(30 / 22))])
def test_nyquist_gain_of_a_pulse_without_isi(pre, post, expected):
    print(f"pre {pre} post {post}: the taps alone, {expected:.3f} dB")
    assert ffe.nyquist_gain_db(one_ui(), pre, post) == pytest.approx(expected, abs=1e-9)


def test_nyquist_gain_counts_the_pad_response():
    print("a post-cursor of 0.2 gives 0.8 over 1.2 with FFE off, and the taps add their 13.98 dB")
    values = np.concatenate((np.zeros(8), np.ones(16), np.full(16, 0.2)))
    pulse = Pulse(0.0, STEP, values)
    assert ffe.nyquist_gain_db(pulse) == pytest.approx(20 * np.log10(0.8 / 1.2), abs=1e-9)
    assert ffe.nyquist_gain_db(pulse, 4, 8) == pytest.approx(20 * np.log10(0.8 / 1.2) + 20 * np.log10(5), abs=1e-9)


def test_nyquist_gain_of_an_inverted_pulse_is_the_same():
    print("a pulse of the other sign gives the same gain")
    assert ffe.nyquist_gain_db(Pulse(0.0, STEP, -np.ones(16)), 4, 8) == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_nyquist_gain_of_a_two_ui_pulse_is_a_notch():
    print("a flat two-UI pulse has no level at Nyquist and must fail, and one of 1.5 UI loses 6.5 dB")
    with pytest.raises(response.ModelError):
        ffe.nyquist_gain_db(Pulse(0.0, STEP, np.ones(32)))
    expected = 20 * np.log10(abs(np.sin(np.pi * 24 / 32) / np.sin(np.pi / 32)) / 24
                             / (abs(np.sin(np.pi / 2) / np.sin(np.pi / 32)) / 16))
    assert ffe.nyquist_gain_db(Pulse(0.0, STEP, np.ones(24))) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-6.53, abs=0.01)


def test_nyquist_gain_without_a_dc_level_fails():
    print("a doublet has no DC level to take the gain against")
    with pytest.raises(response.ModelError):
        ffe.nyquist_gain_db(Pulse(0.0, STEP, np.concatenate((np.ones(16), -np.ones(16)))))
    with pytest.raises(response.ModelError):
        ffe.nyquist_gain_db(Pulse(0.0, UI / 7.5, np.ones(8)))
