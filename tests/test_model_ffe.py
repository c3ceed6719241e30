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


def smooth_pulse(start=10 * UI, quiet_ui=10):
    """A pulse of about 2.5 UI with a slow tail, unequal on every sample, with quiet_ui of zeros on each
    side as a deconvolved window has."""
    times = np.arange(48) * STEP
    values = 0.02 * np.sin(np.pi * np.clip(times / (2.5 * UI), 0, 1)) + 1e-3 * np.exp(-times / UI)
    quiet = np.zeros(16 * quiet_ui)
    return Pulse(start, STEP, np.concatenate((quiet, values, quiet)))


@pytest.mark.parametrize("pre, post", [(1, 8), (2, 8), (4, 8), (0, 3)])
def test_off_pulse_gives_the_ffe_off_pulse_back(pre, post):
    print(f"the FFE-off pulse taken out of pre {pre} post {post} must be the one the setting was built from")
    off = smooth_pulse()
    found, residual = ffe.off_pulse(ffe.ffe_pulse(off, pre, post), pre, post)
    assert found.start == pytest.approx(off.start)
    assert found.values == pytest.approx(off.values, abs=1e-12)
    assert residual < 1e-9


@pytest.mark.parametrize("pre, post, flipped, ratio", [(2, 8, "post", 26 / 10), (1, 8, "post", 28 / 12),
                                                        (4, 8, "pre", 14 / 6), (2, 8, "pre", 14 / 10)])
def test_a_flipped_tap_moves_the_level(pre, post, flipped, ratio):
    print(f"pre {pre} post {post} with the {flipped} tap flipped: the pulse taken out with the right taps must "
          f"read {ratio:.2f} times the FFE-off level")
    off = smooth_pulse()
    silent = np.zeros(16)
    early = np.concatenate((off.values, silent, silent))
    unshifted = np.concatenate((silent, off.values, silent))
    late = np.concatenate((silent, silent, off.values))
    sign_pre, sign_post = (1, -1) if flipped == "pre" else (-1, 1)
    main = 30 - pre - post
    shaped = Pulse(off.start - UI, STEP, (main * unshifted + sign_pre * pre * early + sign_post * post * late) / 30)
    found, _ = ffe.off_pulse(shaped, pre, post)
    assert ffe.level_vppd(found) / ffe.level_vppd(off) == pytest.approx(ratio, rel=1e-3)


def test_level_of_a_flat_pulse():
    print("a flat 1 V pulse of one UI is a 2 Vppd level; two UI of it, 4 Vppd")
    assert ffe.level_vppd(one_ui()) == pytest.approx(2.0)
    assert ffe.level_vppd(Pulse(0.0, STEP, np.ones(32))) == pytest.approx(4.0)
    assert ffe.level_vppd(Pulse(0.0, STEP, -np.ones(16))) == pytest.approx(-2.0)


def test_off_pulse_of_a_short_pulse_fails():
    with pytest.raises(ffe.ModelError, match="too short"):
        ffe.off_pulse(Pulse(0.0, STEP, np.ones(40)), 2, 8)
    with pytest.raises(ffe.ModelError, match="no energy"):
        ffe.off_pulse(Pulse(0.0, STEP, np.zeros(80)), 2, 8)
    with pytest.raises(ValueError, match="out of range"):
        ffe.off_pulse(smooth_pulse(), 5, 8)
