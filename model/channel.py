"""Pad-to-receiver channel fit"""

import warnings
from dataclasses import dataclass

import numpy as np
import skrf
from scipy import signal as filters
from skrf.vectorFitting import VectorFitting

from model.response import UI, ModelError, Pulse

BAND = 25e9
LIMIT_DB = 0.5
DECIMATION = 5

# One real pole and three pairs follow the transfer within 0.3 dB and converge. More poles only
# chase the ripple of the 1 % echo between the far-end pads and the ideal source, as lightly
# damped pairs, and the relocation stops at its iteration limit.
REAL_POLES = 1
COMPLEX_POLES = 3

# The bulk delay is set a little ahead of the pulse's arrival, because a stable rational fit can
# follow the small delay that remains but never an advance.
ARRIVAL_FRACTION = 0.05
DELAY_MARGIN = 20e-12

# Pulse check: 1 ps grid, compared from 0.25 ns before the bulk delay to 3.75 ns after it, which
# holds the main pulse and the echo 2.3 ns after it
PULSE_STEP = 1e-12
PULSE_WINDOW = (-0.25e-9, 3.75e-9)
PULSE_PEAK_LIMIT_PCT = 1.0
PULSE_RMS_LIMIT_PCT = 0.5

# The receiver pulse is computed over ten time constants of the slowest pole and cut where its tail
# stays below 1e-4 of its peak. The skin effect's settling below 100 MHz holds a sixth of the DC
# gain, so the cut falls about 400 UI after the peak.
SETTLING_TIME_CONSTANTS = 10
TAIL_FRACTION = 1e-4


class ChannelError(ModelError):
    pass


@dataclass
class ChannelFit:
    """T(s) = exp(-s delay) sum_i r_i / (s - p_i), with complex poles and residues in conjugate pairs."""
    poles: np.ndarray
    residues: np.ndarray
    delay: float

    def __post_init__(self):
        self.poles = np.asarray(self.poles, dtype=complex)
        self.residues = np.asarray(self.residues, dtype=complex)
        if self.poles.shape != self.residues.shape or self.poles.ndim != 1 or self.poles.size == 0:
            raise ChannelError("a channel fit needs one residue for each pole")
        if np.any(self.poles.real >= 0):
            raise ChannelError("a channel fit has an unstable pole")

    def rational(self, frequency):
        """The fit without its delay."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return np.sum(self.residues[None, :] / (s[:, None] - self.poles[None, :]), axis=1)

    def transfer(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.rational(frequency) * np.exp(-2j * np.pi * frequency * self.delay)

    def dc_gain(self):
        return float(np.real(np.sum(-self.residues / self.poles)))

    def pulse_response(self, times, width=UI):
        """Response at times to a rectangular 1 V pulse from 0 to width, in closed form.

        The step response of r / (s - p) is (r / p)(exp(p t) - 1) for t > 0.
        """
        times = np.asarray(times, dtype=float) - self.delay
        total = np.zeros(times.shape, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            for start, sign in ((0.0, 1.0), (width, -1.0)):
                elapsed = np.clip(times - start, 0.0, None)
                total += sign * np.where(times > start, residue / pole * np.expm1(pole * elapsed), 0.0)
        return total.real

    def filter(self, samples, step):
        """Output of the rational part at the input's own sample times, for an input that is linear
        between its samples and starts from zero one step before the first.

        Each pole is one first-order section x' = p x + r u, stepped exactly:
        x[n+1] = a x[n] + r (I0 - I1 / step) u[n] + r (I1 / step) u[n+1], with a = exp(p step),
        I0 = (a - 1) / p and I1 = (a - 1) / p^2 - step / p.
        """
        samples = np.asarray(samples, dtype=float)
        total = np.zeros(samples.size, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            decay = np.exp(pole * step)
            whole = (decay - 1) / pole
            ramp = (decay - 1) / pole ** 2 - step / pole
            newer = residue * ramp / step
            older = residue * (whole - ramp / step)
            total += filters.lfilter([newer, older], [1.0, -decay], samples.astype(complex))
        return total.real

    def settling_time(self):
        return SETTLING_TIME_CONSTANTS / float(np.min(-self.poles.real))

    def cascade(self, pulse, tail=None):
        """The pulse after the channel, on the same step, with the delay added.

        Without a tail it runs for the settling time after the pulse ends and is then cut where
        it stays below TAIL_FRACTION of its peak. A given tail is kept whole.
        """
        length = self.settling_time() if tail is None else tail
        padded = np.concatenate((pulse.values, np.zeros(int(np.ceil(length / pulse.step)))))
        values = self.filter(padded, pulse.step)
        if tail is None:
            last = np.nonzero(np.abs(values) >= TAIL_FRACTION * np.abs(values).max())[0][-1]
            values = values[:last + 1]
        return Pulse(pulse.start + self.delay, pulse.step, values)


def check_data(frequency, transfer):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 16:
        raise ChannelError(f"expected matching rows of at least 16 points, got {frequency.shape} and "
                           f"{transfer.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise ChannelError("the transfer holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ChannelError("frequencies must be positive and rising")
    return frequency, transfer


def bulk_delay(frequency, transfer, margin=DELAY_MARGIN):
    """Time at which the IFFT pulse of the data first reaches a twentieth of its peak, less the margin."""
    times, values = reference_pulse(frequency, transfer)
    if not values.max() > 0:
        raise ChannelError("the transfer passes no positive pulse")
    return float(times[np.argmax(values >= ARRIVAL_FRACTION * values.max())] - margin)


def fit(frequency, transfer, real_poles=REAL_POLES, complex_poles=COMPLEX_POLES, decimation=DECIMATION):
    """Vector fit of the transfer with its bulk delay taken out, on every decimation-th point."""
    frequency, transfer = check_data(frequency, transfer)
    delay = bulk_delay(frequency, transfer)
    remainder = transfer * np.exp(2j * np.pi * frequency * delay)

    # Fit the remainder with no constant or proportional term, so the fit falls off above the band
    kept = slice(0, None, decimation)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency[kept], unit="hz"),
                           s=remainder[kept].reshape(-1, 1, 1))
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing="lin",
                          parameter_type="s", fit_constant=False, fit_proportional=False)

    # Add the conjugate of every complex pole
    poles, residues = fitter.poles, fitter.residues[0]
    pair = poles.imag != 0
    return ChannelFit(np.concatenate((poles, np.conj(poles[pair]))),
                      np.concatenate((residues, np.conj(residues[pair]))), delay)


def deviation_db(channel, frequency, transfer, band=BAND):
    """Largest magnitude deviation of the fit from the data up to band, in dB."""
    frequency, transfer = check_data(frequency, transfer)
    inside = frequency <= band * (1 + 1e-9)
    if frequency[inside][-1] < band * (1 - 1e-9):
        raise ChannelError(f"the data ends at {frequency[-1] / 1e9:g} GHz, short of {band / 1e9:g} GHz")
    ratio = np.abs(channel.transfer(frequency[inside])) / np.abs(transfer[inside])
    return float(np.max(np.abs(20 * np.log10(ratio))))


def check_deviation(channel, frequency, transfer, limit_db=LIMIT_DB, band=BAND):
    """The largest deviation up to band; raise if it exceeds limit_db."""
    deviation = deviation_db(channel, frequency, transfer, band)
    if not deviation <= limit_db:
        raise ChannelError(f"the fit deviates by {deviation:.3f} dB from the data below "
                           f"{band / 1e9:g} GHz, beyond {limit_db} dB")
    return deviation


def fft_grid(frequency):
    """Spacing of a grid f_k = (k + 1) df, or raise."""
    spacing = frequency[0]
    expected = spacing * np.arange(1, frequency.size + 1)
    if not np.allclose(frequency, expected, rtol=1e-6, atol=0):
        raise ChannelError("the data must lie on a grid f_k = (k + 1) df to be transformed")
    return spacing


def rectangle_spectrum(frequency, width):
    return width * np.sinc(frequency * width) * np.exp(-1j * np.pi * frequency * width)


def reference_pulse(frequency, transfer, width=UI, step=PULSE_STEP):
    """Response to a rectangular 1 V pulse from the IFFT of the sampled transfer, on a step grid over
    one period of the frequency grid. Nothing above the last point is kept, and the DC point is the
    magnitude at the first."""
    frequency, transfer = check_data(frequency, transfer)
    spacing = fft_grid(frequency)
    points = int(round(1 / (spacing * step)))
    bins = np.fft.rfftfreq(points, step)
    if bins.size <= frequency.size:
        raise ChannelError(f"a {step * 1e12:g} ps step can't hold the data's band")

    # Place the samples on the FFT bins
    spectrum = np.zeros(bins.size, dtype=complex)
    spectrum[1:frequency.size + 1] = transfer
    spectrum[0] = abs(transfer[0])
    values = np.fft.irfft(spectrum * rectangle_spectrum(bins, width), points) / step
    return step * np.arange(points), values


def band_limited(values, step, highest):
    """values with every component above highest removed."""
    spectrum = np.fft.rfft(values)
    spectrum[np.fft.rfftfreq(values.size, step) > highest * (1 + 1e-9)] = 0
    return np.fft.irfft(spectrum, values.size)


def check_pulse(channel, frequency, transfer, width=UI, peak_limit_pct=PULSE_PEAK_LIMIT_PCT,
                rms_limit_pct=PULSE_RMS_LIMIT_PCT):
    """Compare the fit's pulse with the IFFT of the data; raise if either error exceeds its limit.

    The fit's pulse is the closed-form response of its poles and residues. It is cut at the data's
    last frequency before the comparison, because the IFFT holds nothing above it. The 40 ps pulse
    has a spectral null at 25 GHz, so the cut removes little. Errors are in percent of the reference
    peak: the difference of the peaks, and the rms difference over the window around the bulk delay.
    """
    frequency, transfer = check_data(frequency, transfer)
    times, reference = reference_pulse(frequency, transfer, width)
    full = channel.pulse_response(times, width)
    limited = band_limited(full, times[1] - times[0], frequency[-1])

    # Compare peaks and the window around the delay
    window = (times >= channel.delay + PULSE_WINDOW[0]) & (times <= channel.delay + PULSE_WINDOW[1])
    peak = reference.max()
    figures = {
        "peak_error_pct": float(100 * (limited.max() / peak - 1)),
        "rms_error_pct": float(100 * np.sqrt(np.mean((limited - reference)[window] ** 2)) / peak),
        "full_band_peak_error_pct": float(100 * (full.max() / peak - 1)),
        "reference_peak": float(peak),
    }
    if abs(figures["peak_error_pct"]) > peak_limit_pct or figures["rms_error_pct"] > rms_limit_pct:
        raise ChannelError(f"the fit's pulse is off by {figures['peak_error_pct']:.2f} % at its peak and "
                           f"{figures['rms_error_pct']:.2f} % rms, beyond {peak_limit_pct} % and {rms_limit_pct} %")
    return figures


def fit_and_check(frequency, transfer):
    """Fit the channel and run both checks, printing each figure."""
    channel = fit(frequency, transfer)
    print(f"channel fit: {channel.poles.size} poles, bulk delay {channel.delay * 1e12:.1f} ps, "
          f"DC gain {channel.dc_gain():.4f}", flush=True)
    deviation = check_deviation(channel, frequency, transfer)
    print(f"channel fit: largest deviation {deviation:.3f} dB up to {BAND / 1e9:g} GHz", flush=True)
    pulse = check_pulse(channel, frequency, transfer)
    print(f"channel fit: UI pulse against the IFFT of the data, peak error {pulse['peak_error_pct']:.3f} %, "
          f"rms error {pulse['rms_error_pct']:.3f} % of the peak", flush=True)
    return channel, deviation, pulse
