"""Channel fit tests"""

import numpy as np
import pytest
from scipy import signal, special

from bench import channel_check
from model import channel
from model.channel import ChannelError, ChannelFit
from model.response import UI, Pulse

# Known channel: 0.8 through a 15 GHz resonance (damping 0.5) and a 6 GHz real pole, 400 ps later
GAIN = 0.8
RESONANCE = 2 * np.pi * 15e9
DAMPING = 0.5
REAL_POLE = 2 * np.pi * 6e9
DELAY = 400e-12
FREQUENCY = 10e6 * np.arange(1, 2501)


def known_transfer(frequency, delay=DELAY):
    s = 2j * np.pi * frequency
    resonance = RESONANCE ** 2 / (s ** 2 + 2 * DAMPING * RESONANCE * s + RESONANCE ** 2)
    return GAIN * resonance * REAL_POLE / (s + REAL_POLE) * np.exp(-s * delay)


@pytest.fixture(scope="module")
def known_fit():
    return channel.fit(FREQUENCY, known_transfer(FREQUENCY))


def test_fit_of_a_known_rational_function(known_fit):
    deviation = channel.check_deviation(known_fit, FREQUENCY, known_transfer(FREQUENCY))
    pulse = channel.check_pulse(known_fit, FREQUENCY, known_transfer(FREQUENCY))
    print(f"fit of the known channel: {deviation:.4f} dB, pulse {pulse['peak_error_pct']:.4f} % at the peak "
          f"and {pulse['rms_error_pct']:.4f} % rms, bulk delay {known_fit.delay * 1e12:.1f} ps")
    assert deviation < 0.02
    assert abs(pulse["peak_error_pct"]) < 0.1 and pulse["rms_error_pct"] < 0.05
    assert known_fit.dc_gain() == pytest.approx(GAIN, rel=1e-3)
    assert DELAY - 40e-12 < known_fit.delay < DELAY
    assert np.max(np.abs(known_fit.transfer(FREQUENCY) - known_transfer(FREQUENCY))) < 2e-3


def test_poor_fit_fails_the_limit():
    print("one real pole can't follow the resonance, so the 0.5 dB check must fail")
    poor = channel.fit(FREQUENCY, known_transfer(FREQUENCY), real_poles=1, complex_poles=0)
    with pytest.raises(ChannelError):
        channel.check_deviation(poor, FREQUENCY, known_transfer(FREQUENCY))


@pytest.mark.parametrize("scale, passes", [(1.05, True), (1.1, False), (1 / 1.05, True), (1 / 1.1, False)])
def test_limit_on_both_sides(known_fit, scale, passes):
    scaled = ChannelFit(known_fit.poles, known_fit.residues * scale, known_fit.delay)
    print(f"residues scaled by {scale:.3f}, {20 * np.log10(scale):+.2f} dB")
    if passes:
        assert channel.check_deviation(scaled, FREQUENCY, known_transfer(FREQUENCY)) < 0.5
    else:
        with pytest.raises(ChannelError):
            channel.check_deviation(scaled, FREQUENCY, known_transfer(FREQUENCY))


def test_shifted_pulse_fails(known_fit):
    print("a fit 5 ps late passes in magnitude and must fail the pulse check")
    late = ChannelFit(known_fit.poles, known_fit.residues, known_fit.delay + 5e-12)
    assert channel.check_deviation(late, FREQUENCY, known_transfer(FREQUENCY)) < 0.02
    with pytest.raises(ChannelError):
        channel.check_pulse(late, FREQUENCY, known_transfer(FREQUENCY))


def test_reference_pulse_of_a_pure_delay():
    print("the IFFT pulse of a flat 0.5 transfer with a 1 ns delay is a 0.5 V rectangle one UI long")
    times, values = channel.reference_pulse(FREQUENCY, 0.5 * np.exp(-2j * np.pi * FREQUENCY * 1e-9))

    # Cut at its first spectral null, the rectangle's center rises to 2 Si(pi) / pi of its height
    center = np.argmin(np.abs(times - (1e-9 + UI / 2)))
    assert values[center] == pytest.approx(0.5 * 2 * special.sici(np.pi)[0] / np.pi, rel=1e-3)
    assert np.sum(values) * (times[1] - times[0]) == pytest.approx(0.5 * UI, rel=1e-3)


def test_filter_against_direct_convolution():
    print("stepping a real pole and a complex pair exactly against a fine convolution")
    fit = ChannelFit([-2e10, -1e10 + 5e10j, -1e10 - 5e10j], [1e10, 3e9 - 1e9j, 3e9 + 1e9j], 0.0)
    step = 2.5e-12
    samples = np.concatenate((np.linspace(0, 1, 9), np.ones(20), np.linspace(1, -0.5, 30), np.zeros(200)))
    exact = fit.filter(samples, step)

    # Fine grid: input linear between samples, ramped from zero one step before the first
    fine = step / 50
    times = np.arange(-step, step * samples.size, fine)
    inputs = np.interp(times, step * np.arange(-1, samples.size), np.concatenate(([0.0], samples)))
    elapsed = times - times[0]
    impulse = np.real(np.sum(fit.residues[:, None] * np.exp(fit.poles[:, None] * elapsed[None, :]), axis=0))
    direct = signal.fftconvolve(inputs, impulse)[:times.size] * fine
    reference = np.interp(step * np.arange(samples.size), times, direct)
    difference = np.max(np.abs(exact - reference))
    print(f"largest difference {difference:.2e} against a peak of {np.max(np.abs(reference)):.3f}")
    assert difference < 0.003 * np.max(np.abs(reference))


def test_closed_form_pulse_matches_the_filter(known_fit):
    print("the closed-form UI pulse and the stepped rectangle agree")
    step = UI / 40

    # Samples of 1 over 40 steps are a rectangle from half a step before the first, one UI long
    stepped = known_fit.filter(np.concatenate((np.ones(40), np.zeros(600))), step)
    closed = known_fit.pulse_response(known_fit.delay + step * np.arange(640) + step / 2)
    assert np.max(np.abs(stepped - closed)) < 0.02 * closed.max()


def test_cascade_adds_the_delay(known_fit):
    step = UI / 16
    pulse = Pulse(30 * UI, step, np.ones(16))
    after = known_fit.cascade(pulse, tail=8 * UI)
    assert after.start == pytest.approx(30 * UI + known_fit.delay)
    assert after.values.size == 16 + 8 * 16
    closed = known_fit.pulse_response(after.times - 30 * UI + step / 2)
    assert np.max(np.abs(after.values - closed)) < 0.02 * closed.max()


@pytest.mark.parametrize("case", ["nan", "short", "falling", "mismatch"])
def test_garbled_data_raises(case):
    frequency, transfer = FREQUENCY.copy(), known_transfer(FREQUENCY)
    if case == "nan":
        transfer[10] = np.nan
    elif case == "short":
        frequency, transfer = frequency[:5], transfer[:5]
    elif case == "falling":
        frequency = frequency[::-1]
    else:
        transfer = transfer[:-1]
    with pytest.raises(ChannelError):
        channel.fit(frequency, transfer)


def test_grid_from_high_frequency_raises():
    print("a grid that starts at 1 GHz in 0.5 GHz steps has no FFT grid for the delay")
    frequency = 1e9 + 0.5e9 * np.arange(50)
    with pytest.raises(ChannelError):
        channel.bulk_delay(frequency, known_transfer(frequency))


def test_unequal_grid_can_not_be_transformed():
    frequency = np.geomspace(10e6, 25e9, 500)
    with pytest.raises(ChannelError):
        channel.reference_pulse(frequency, known_transfer(frequency))


def test_unstable_pole_raises():
    with pytest.raises(ChannelError):
        ChannelFit([1e9], [1e9], 0.0)


def test_bench_channel_fit(tmp_path):
    print(f"\nrunning the channel transfer bench in {tmp_path}")
    frequency, transfer = channel_check.run_transfer(tmp_path)
    fit, deviation, pulse = channel.fit_and_check(frequency, transfer)
    assert deviation < 0.5
    assert 1.0e-9 < fit.delay < 1.2e-9
