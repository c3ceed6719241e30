"""Far-end eye tests"""

import numpy as np
import pytest
from scipy import special

from bench import prbs
from model import eye, sampling
from model.response import UI, ModelError, Pulse

STEP = UI / 160
MAIN = 0.1
NOISE = 1e-3


def rectangles(levels, step=STEP):
    """Pulse holding levels[n] over the UI centered on n UI, n from 0."""
    times = -UI / 2 + step * np.arange(int(round(len(levels) * UI / step)))
    values = np.asarray(levels, dtype=float)[np.clip(np.floor((times + UI / 2) / UI).astype(int), 0, len(levels) - 1)]
    return Pulse(times[0], step, values)


def quantile(ber):
    return -special.ndtri(ber)


@pytest.mark.parametrize("ber", [1e-12, 1e-6])
def test_single_cursor_against_closed_form(ber):
    statistical = eye.statistical_eye(rectangles([MAIN]), ber=ber, noise=NOISE, jitter=0.0)
    expected = 2 * (MAIN - quantile(ber) * NOISE)
    print(f"BER {ber:g}: height {statistical.height * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert statistical.height == pytest.approx(expected, abs=0.05e-3)


@pytest.mark.parametrize("levels", [[0.0, MAIN, 0.02], [0.02, MAIN, 0.0], [0.0, MAIN, -0.02], [-0.02, MAIN, 0.0]])
def test_one_isi_cursor_against_closed_form(levels):
    print(f"cursors {levels}: the inner level of a 1 is a - |b| less Q^-1(2 BER) sigma")
    main = rectangles(levels)
    shifted = Pulse(main.start - UI, main.step, main.values)
    statistical = eye.statistical_eye(shifted, ber=1e-12, noise=NOISE, jitter=0.0)
    expected = 2 * (MAIN - 0.02 - quantile(2e-12) * NOISE)
    print(f"height {statistical.height * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert statistical.height == pytest.approx(expected, abs=0.05e-3)
    assert abs(statistical.phase) < UI / 2


@pytest.mark.parametrize("jitter", [1e-12, 2e-12])
def test_jitter_narrows_the_width(jitter):
    print(f"{jitter * 1e12:g} ps jitter on a one-UI rectangle: width = UI - 2 sigma Q^-1(2 BER)")
    statistical = eye.statistical_eye(rectangles([MAIN]), ber=1e-3, noise=NOISE, jitter=jitter)
    expected = 1 - 2 * jitter * quantile(2e-3) / UI
    print(f"width {statistical.width:.4f} UI against {expected:.4f} UI")
    assert statistical.width == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("halves", [(0.08, 0.1), (0.1, 0.08)])
def test_best_phase_takes_the_taller_half(halves):
    print(f"pulse halves {halves}: the eye is taken in the taller half")
    step = UI / 160
    values = np.repeat(halves, 80)
    statistical = eye.statistical_eye(Pulse(-UI / 2, step, values), noise=NOISE, jitter=0.0)
    assert statistical.height == pytest.approx(2 * (max(halves) - quantile(1e-12) * NOISE), abs=0.05e-3)
    assert (statistical.phase > 0) == (halves[1] > halves[0])


def test_bathtub_and_contours():
    statistical = eye.statistical_eye(rectangles([0.0, MAIN, 0.02]), noise=NOISE)
    best = np.argmin(np.abs(statistical.phases - statistical.phase))
    assert statistical.bathtub[best] <= statistical.ber
    assert np.max(statistical.bathtub) == pytest.approx(0.5, abs=0.01)
    assert sorted(statistical.inner) == sorted(eye.CONTOURS)
    assert statistical.inner[1e-3][best] > statistical.inner[1e-12][best]


def test_plot_is_written(tmp_path):
    from bench import plot_eye

    statistical = eye.statistical_eye(rectangles([0.0, MAIN, 0.02]), noise=NOISE)
    path = tmp_path / "statistical_eye.png"
    plot_eye.plot_statistical_eye(statistical, path, "two cursors")
    assert path.stat().st_size > 1000


def test_closed_eye_has_no_width():
    statistical = eye.statistical_eye(rectangles([0.0, MAIN, -0.12]), noise=NOISE, jitter=0.0)
    assert statistical.height < 0
    assert statistical.width == 0.0


def test_noiseless_eye_of_two_cursors():
    print("noiseless eye of a main and a post cursor over PRBS7: 2 (a - |b|)")
    bits = prbs.prbs7(200)
    pulse = rectangles([0.0, MAIN, 0.03, 0.0], UI / 16)
    pulse = Pulse(pulse.start + 20 * UI, pulse.step, pulse.values)
    height, delay = eye.noiseless_eye(pulse, bits, 16, 180)
    print(f"height {height * 1e3:.3f} mV at {delay / UI:.2f} UI")
    assert height == pytest.approx(2 * (MAIN - 0.03), abs=1e-9)
    assert abs(delay - (20 * UI + UI)) <= UI / 2


def test_noiseless_eye_agrees_with_the_lane_measurement():
    print("the same waveform measured by the lane's own best_phase")
    bits = prbs.prbs7(200)
    pulse = Pulse(10 * UI, UI / 16, np.exp(-np.arange(160) / 12.0) * np.sin(np.arange(160) / 10.0))
    height, delay = eye.noiseless_eye(pulse, bits, 16, 180)
    times = pulse.start + pulse.step * np.arange(200 * 16 + 160)
    waveform = sum((2.0 * bit - 1) * pulse.at(times - k * UI) for k, bit in enumerate(bits))
    expected_delay, expected = sampling.best_phase(times, waveform, bits, 0.0, np.arange(16, 181), pulse.peak_time)
    assert height == pytest.approx(expected, abs=1e-6)
    assert delay == pytest.approx(expected_delay)


@pytest.mark.parametrize("ber, noise, jitter", [(0.6, NOISE, 0.0), (1e-20, NOISE, 0.0), (1e-12, 0.0, 0.0),
                                                (1e-12, NOISE, -1e-12)])
def test_bad_settings_raise(ber, noise, jitter):
    with pytest.raises(ModelError):
        eye.statistical_eye(rectangles([MAIN]), ber=ber, noise=noise, jitter=jitter)


def test_negative_pulse_raises():
    with pytest.raises(ModelError):
        eye.statistical_eye(rectangles([-MAIN]))


@pytest.mark.parametrize("bits, first, last", [([], 0, None), ([0, 1, 2, 1], 0, None), ([0, 1] * 20, 16, 40),
                                               ([0, 1] * 20, 30, 20)])
def test_bad_bits_raise(bits, first, last):
    with pytest.raises(ModelError):
        eye.noiseless_eye(rectangles([MAIN], UI / 16), np.array(bits), first, last)
