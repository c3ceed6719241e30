"""Symbol response tests"""

import numpy as np
import pytest

from bench import prbs
from model import response
from model.response import UI, ModelError, Pulse

# Two-pole pulse: 0.3 V for one UI through poles at 8 and 30 GHz, 30 UI and 7 ps after launch
AMPLITUDE = 0.3
POLES = (2 * np.pi * 8e9, 2 * np.pi * 30e9)
DELAY = 30 * UI + 7e-12
OFFSET = 4e-3
ORIGIN = 0.4e-9
BITS = prbs.prbs7(254)


def two_pole_step(time):
    a, b = POLES
    time = np.clip(time, 0.0, None)
    return np.where(time > 0, 1 - (b * np.exp(-a * time) - a * np.exp(-b * time)) / (b - a), 0.0)


def true_pulse(time):
    return AMPLITUDE * (two_pole_step(time - DELAY) - two_pole_step(time - DELAY - UI))


def synthetic_pad(bits=BITS, scale=1.0, shift_ui=0, step=0.7e-12, echo=0.0, echo_ui=40):
    """c + sum_k s_k h(t - t_k) on a grid that is not aligned to the UI, h with an echo of the given
    size echo_ui UI after the pulse."""
    time = np.arange(0.0, ORIGIN + (bits.size + 40) * UI, step)
    values = 2.0 * bits - 1
    pad = np.full(time.size, OFFSET)
    for k, value in enumerate(values):
        since = time - ORIGIN - (k + shift_ui) * UI
        pad += value * (true_pulse(since) + echo * true_pulse(since - echo_ui * UI))
    return time, scale * pad


@pytest.fixture(scope="module")
def clean():
    return synthetic_pad()


def recovery_error(found):
    """Largest difference from the true pulse over the window, in percent of its peak."""
    return 100 * np.max(np.abs(found.values - true_pulse(found.times))) / AMPLITUDE


def test_known_response_is_recovered(clean):
    print("deconvolving a two-pole pulse from 254 PRBS7 bits")
    time, pad = clean
    full, offset, lam, latency, rows, observed = response.deconvolve(time, pad, BITS, ORIGIN)
    error = recovery_error(full)
    print(f"latency {latency / UI:.2f} UI, lambda {lam:.3g}, offset {offset * 1e3:.3f} mV, error {error:.3f} %")
    assert error < 1.0
    assert offset == pytest.approx(OFFSET, abs=0.2e-3)
    assert full.peak_time == pytest.approx(DELAY + UI, abs=UI / 2)


def test_scaled_data_is_caught(clean):
    print("doubling the pad voltage must double the response")
    time, pad = clean
    full = response.deconvolve(time, 2 * pad, BITS, ORIGIN)[0]
    error = recovery_error(full)
    print(f"error against the true pulse {error:.1f} %")
    assert error > 50
    assert full.values.max() == pytest.approx(2 * true_pulse(full.times).max(), rel=0.02)


def test_shifted_data_is_caught():
    print("data one UI late must move the response one UI")
    time, pad = synthetic_pad(shift_ui=1)
    full = response.deconvolve(time, pad, BITS, ORIGIN)[0]
    error = recovery_error(full)
    print(f"error against the true pulse {error:.1f} %, peak at {full.peak_time / UI:.2f} UI")
    assert error > 50
    assert full.peak_time == pytest.approx(DELAY + 2 * UI, abs=UI / 2)


def test_known_response_passes_the_check(clean):
    print("extracting, checking and truncating the clean pulse")
    time, pad = clean
    found = response.extract(time, pad, BITS, ORIGIN)
    full, offset, _, _, rows, observed = response.deconvolve(time, pad, BITS, ORIGIN)
    print(f"reconvolution error {found.error_pct:.4f} %, truncation loss {found.truncation_loss_pct:.2f} %")

    # The check reads the whole window, and the truncation's loss stands apart
    assert found.error_pct == pytest.approx(response.reconvolution_error(full, BITS, offset, rows, observed))
    assert found.error_pct < 0.05
    truncated = response.reconvolution_error(found.pulse, BITS, offset, rows, observed)
    assert found.truncation_loss_pct == pytest.approx(truncated, rel=0.05)
    assert 2 < found.truncation_loss_pct < 4
    assert found.pulse.values.size < found.full.values.size
    kept = np.sum(found.pulse.values ** 2) / np.sum(found.full.values ** 2)
    assert 0.999 <= kept < 0.9995


@pytest.mark.parametrize("echo, echo_ui", [(0.05, 30), (0.05, 40), (-0.05, 40), (0.05, 60), (0.08, 100)])
def test_echo_outside_the_window_fails_the_check(echo, echo_ui):
    print(f"a {100 * echo:+g} % echo {echo_ui} UI after the pulse, outside the window, must fail")
    time, pad = synthetic_pad(echo=echo, echo_ui=echo_ui)
    full, offset, _, latency, rows, observed = response.deconvolve(time, pad, BITS, ORIGIN)
    error = response.reconvolution_error(full, BITS, offset, rows, observed)
    print(f"window ends {(full.stop - latency) / UI:.1f} UI after the latency, reconvolution error {error:.2f} %")
    assert full.stop < DELAY + echo_ui * UI
    with pytest.raises(ModelError, match="limit"):
        response.extract(time, pad, BITS, ORIGIN)


def test_echo_inside_the_window_passes_the_check():
    print("the same 5 % echo 10 UI after the pulse lies inside the window and is part of the response")
    time, pad = synthetic_pad(echo=0.05, echo_ui=10)
    found = response.extract(time, pad, BITS, ORIGIN)
    assert found.error_pct < 0.05
    assert found.full.at(DELAY + 10.5 * UI) == pytest.approx(0.05 * true_pulse(DELAY + 0.5 * UI), rel=0.05)


@pytest.mark.parametrize("error", [response.RECONVOLUTION_LIMIT_PCT * 1.01, np.nan, np.inf])
def test_check_refuses_an_error_above_the_limit_or_not_finite(error):
    print(f"a reconvolution error of {error} % must fail")
    with pytest.raises(ModelError):
        response.check_reconvolution(error)
    response.check_reconvolution(response.RECONVOLUTION_LIMIT_PCT * 0.99)


@pytest.mark.parametrize("tail, expected", [(0.02, 100 * 0.02 / 0.98), (-0.02, 100 * 0.02 / 1.02)])
def test_truncation_loss_known_answer(tail, expected):
    print(f"a one-sample pulse with a {tail:+g} tail one UI later, which the truncation drops")
    step = UI / 16
    full = Pulse(0.0, step, np.concatenate(([1.0], np.zeros(15), [tail])))
    pulse = response.truncate(full)
    assert pulse.values.size == 1

    # Alternating bits, compared at each symbol's own sample, see 1 - tail there
    bits = np.arange(40) % 2
    rows = 16 * np.arange(1, 40)
    observed = response.reconvolved_rows(full, bits, 0.0, rows)
    assert np.allclose(np.abs(observed), 1 - tail)
    loss = response.truncation_loss(full, pulse, bits, 0.0, rows, observed)
    print(f"loss {loss:.4f} % against {expected:.4f} %")
    assert loss == pytest.approx(expected, rel=1e-9)
    assert response.reconvolution_error(full, bits, 0.0, rows, observed) == 0.0


def test_gcv_against_dense_algebra():
    print("checking the blockwise Tikhonov solution and GCV against the dense formulas")
    generator = np.random.default_rng(3)
    values = response.symbols(generator.integers(0, 2, 60))
    grid = 0.02 + generator.normal(0, 0.1, 200)
    systems = response.phase_systems(values, grid, 3, 4, 2)
    solver = response.Tikhonov(systems, grid)
    lam = 0.7

    # Dense system on the same rows, columns ordered phase by phase
    rows = np.concatenate([rows for rows, _ in systems])
    blocks = [matrix for _, matrix in systems]
    dense = np.zeros((rows.size, sum(block.shape[1] for block in blocks)))
    top = left = 0
    for block in blocks:
        dense[top:top + block.shape[0], left:left + block.shape[1]] = block
        top, left = top + block.shape[0], left + block.shape[1]
    design = np.column_stack((dense, np.ones(rows.size)))
    penalty = np.diag([lam] * dense.shape[1] + [0.0])
    inverse = np.linalg.inv(design.T @ design + penalty)
    solution = inverse @ design.T @ grid[rows]
    influence = design @ inverse @ design.T
    residual = grid[rows] - influence @ grid[rows]
    gcv = rows.size * residual @ residual / (rows.size - np.trace(influence)) ** 2

    phases, offset = solver.solution(lam)
    assert offset == pytest.approx(solution[-1], rel=1e-9)
    assert np.allclose(np.concatenate(phases), solution[:-1], rtol=1e-9, atol=1e-12)
    assert solver.gcv(lam) == pytest.approx(gcv, rel=1e-9)


def test_truncation_of_an_exponential():
    print("truncating exp(-t / tau) against its closed form")
    count, ratio = 400, np.exp(-1 / 25)
    values = ratio ** np.arange(count)
    first, last = response.energy_span(values, 0.999)
    expected = int(np.ceil(np.log(1 - 0.999 * (1 - ratio ** (2 * count))) / (2 * np.log(ratio))))
    print(f"span of {last - first + 1} samples against {expected}")
    assert (first, last - first + 1) == (0, expected)

    # Rising the other way, the span must end at the last sample
    first, last = response.energy_span(values[::-1], 0.999)
    assert (first, last) == (count - expected, count - 1)


def test_truncated_pulse_keeps_its_times():
    pulse = Pulse(1e-9, UI / 16, np.concatenate((np.zeros(10), np.exp(-np.arange(200) / 10))))
    cut = response.truncate(pulse)
    assert cut.start == pytest.approx(1e-9 + 10 * UI / 16)
    assert cut.values[0] == pytest.approx(1.0)


def test_reconvolve_places_each_symbol():
    print("reconvolving two bits with a one-sample pulse")
    pulse = Pulse(2 * UI, UI / 16, [1.0])
    times, waveform = response.reconvolve(pulse, [1, 0], offset=0.1)
    assert times[0] == pytest.approx(2 * UI)
    assert waveform[0] == pytest.approx(1.1)
    assert waveform[16] == pytest.approx(-0.9)
    assert np.allclose(waveform[1:16], 0.1)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [[0, 1], [1, 0]]])
def test_bad_bits_raise(clean, bits):
    time, pad = clean
    with pytest.raises(ModelError):
        response.deconvolve(time, pad, np.array(bits), ORIGIN)


def test_garbled_waveforms_raise(clean):
    print("checking short, mismatched, non-finite and unordered waveforms")
    time, pad = clean
    broken = pad.copy()
    broken[500] = np.nan
    with pytest.raises(ModelError):
        response.deconvolve(time, broken, BITS, ORIGIN)
    with pytest.raises(ModelError):
        response.deconvolve(time, pad[:-1], BITS, ORIGIN)
    with pytest.raises(ModelError):
        response.deconvolve(time[::-1], pad, BITS, ORIGIN)
    with pytest.raises(ModelError):
        response.deconvolve(time[:2], pad[:2], BITS, ORIGIN)


def test_short_run_raises(clean):
    time, pad = clean
    short = time < ORIGIN + 50 * UI
    with pytest.raises(ModelError):
        response.deconvolve(time[short], pad[short], BITS, ORIGIN, latency=DELAY)


def test_step_must_divide_the_ui():
    with pytest.raises(ModelError):
        response.oversampling(3e-12)
