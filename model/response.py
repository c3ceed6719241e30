"""Word-to-pad symbol response"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize

UI = 40e-12
SAMPLES_PER_UI = 16
STEP = UI / SAMPLES_PER_UI
WINDOW_BEFORE_UI = 4
WINDOW_AFTER_UI = 24
MAX_LATENCY_UI = 120
ENERGY_FRACTION = 0.999

# Reconvolution limit of the untruncated window, in percent of the mean absolute pad voltage. The blocks
# bench's word-to-pad runs read 0.97 to 2.52 % at tt, ss_hot and ss_cold, the most at ss_hot with FFE off,
# where a slow tail runs past the window. With the post tap's polarity fault planted, the run at the chosen
# setting reads 3.12 % at ss_hot, and it must still reach its eye figure to fail that row. A 5 % echo 30 to
# 60 UI after the pulse, outside the window, reads 4.4 to 5 % over 254 bits.
RECONVOLUTION_LIMIT_PCT = 4.0

# Search range of lambda, relative to the largest eigenvalue of X^T X
LAMBDA_RANGE = (1e-12, 1e2)
LAMBDA_POINTS = 241


class ModelError(ValueError):
    pass


@dataclass
class Pulse:
    """Response h(t) to one symbol s = +1, sampled at t = start + i step after the symbol's launch.

    A waveform built from symbols s_k launched at t_k = origin + k UI is c + sum_k s_k h(t - t_k),
    with s_k = 2 b_k - 1 for bit b_k and c the DC term.
    """
    start: float
    step: float
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        if self.values.ndim != 1 or self.values.size == 0:
            raise ModelError("a pulse needs a non-empty row of samples")
        if not np.all(np.isfinite(self.values)):
            raise ModelError("a pulse holds a value that is not finite")
        if not self.step > 0:
            raise ModelError(f"pulse step {self.step!r} must be positive")

    @property
    def times(self):
        return self.start + self.step * np.arange(self.values.size)

    @property
    def stop(self):
        return self.start + self.step * (self.values.size - 1)

    @property
    def peak_time(self):
        return float(self.times[np.argmax(self.values)])

    def at(self, times):
        """h at any times, linear between samples and zero outside the span."""
        return np.interp(times, self.times, self.values, left=0.0, right=0.0)


@dataclass
class Response:
    """Symbol response at the pad from one run.

    pulse is the truncated h and full the deconvolved window, offset is c. error_pct is the
    reconvolution error of the full window over the compared span, from its first to its last
    sample time, which holds rows samples. truncation_loss_pct is how far the truncated pulse's
    reconvolution moves from the full window's over the same span.
    """
    pulse: Pulse
    full: Pulse
    offset: float
    lam: float
    latency: float
    error_pct: float
    truncation_loss_pct: float
    compared: tuple
    rows: int


def symbols(bits):
    """s_k = 2 b_k - 1 of a row of 0 and 1 bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ModelError(f"expected a non-empty row of bits, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be 0 or 1")
    return 2.0 * bits - 1.0


def oversampling(step, ui=UI):
    """Samples a UI, which must be a whole number."""
    ratio = ui / step
    count = int(round(ratio))
    if count < 1 or abs(ratio - count) > 1e-6:
        raise ModelError(f"the step {step * 1e12:g} ps does not divide the {ui * 1e12:g} ps UI")
    return count


def check_waveform(time, signal, name="waveform"):
    """Time and signal as float arrays; raise if they are short, garbled or out of order."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ModelError(f"{name} has {signal.shape} samples for {time.shape} time points")
    if time.size < 3:
        raise ModelError(f"{name} holds {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ModelError(f"{name} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError(f"{name} has time that does not rise")
    return time, signal


def on_grid(time, signal, origin, step):
    """Signal at origin + i step for every i >= 0 that lies inside the waveform."""
    count = int(np.floor((time[-1] - origin) / step + 1e-9)) + 1
    if origin < time[0] or count < 2:
        raise ModelError(f"the grid from {origin * 1e9:.4f} ns lies outside the waveform")
    return np.interp(origin + step * np.arange(count), time, signal)


def upsampled(values, ratio):
    """Symbols at every ratio-th sample, zero between."""
    train = np.zeros((values.size - 1) * ratio + 1)
    train[::ratio] = values
    return train


def estimate_latency(time, signal, bits, origin, step=STEP, max_latency=MAX_LATENCY_UI * UI):
    """Delay from the launch grid to the peak of the response, from the cross-correlation of the
    signal with the symbols. With a nearly white PRBS the correlation follows h itself."""
    time, signal = check_waveform(time, signal)
    values = symbols(bits)
    ratio = oversampling(step)
    grid = on_grid(time, signal, origin, step)
    grid = grid - grid.mean()

    # Correlate at every lag over the symbols whose sample lies inside the run
    lags = np.arange(int(round(max_latency / step)))
    index = ratio * np.arange(values.size)[:, None] + lags[None, :]
    inside = index < grid.size
    if np.any(inside.sum(axis=0) < 8):
        raise ModelError(f"the run is too short to look {max_latency / UI:g} UI past its last symbol")
    products = np.where(inside, values[:, None] * grid[np.minimum(index, grid.size - 1)], 0.0)
    correlation = products.sum(axis=0) / inside.sum(axis=0)
    return float(lags[np.argmax(correlation)] * step)


def phase_systems(values, grid, first, taps, ratio):
    """Rows and Toeplitz matrices of each sampling phase j of h.

    Symbols sit at every ratio-th sample, so the sample first + j + ratio q holds
    c + sum_l h_j[l] s_(q - l) with h_j[l] = h(first + j + ratio l) and nothing from the other phases.
    Rows are kept while s_(q - taps + 1) to s_q are all sent symbols and the sample lies in the run.
    """
    systems = []
    for phase in range(ratio):
        newest = np.arange(taps - 1, values.size)
        rows = first + phase + ratio * newest
        inside = rows < grid.size
        matrix = values[newest[inside, None] - np.arange(taps)[None, :]]
        systems.append((rows[inside], matrix))
    return systems


class Tikhonov:
    """min sum_j |y_j - c - S_j h_j|^2 + lambda sum_j |h_j|^2 over the phases j, c left free.

    S^T S is block diagonal with one block for each phase, so every block is diagonalised once,
    S_j^T S_j = Q_j diag(mu_j) Q_j^T, and each lambda costs only vector sums. c is eliminated
    exactly: with A = S^T S + lambda I and u = S^T 1, c (n - u^T A^-1 u) = sum y - u^T A^-1 S^T y.
    """

    def __init__(self, systems, grid):
        self.blocks = []
        observed = []
        for rows, matrix in systems:
            samples = grid[rows]
            mu, basis = np.linalg.eigh(matrix.T @ matrix)
            self.blocks.append((mu, basis, basis.T @ (matrix.T @ samples), basis.T @ matrix.sum(axis=0)))
            observed.append(samples)
        observed = np.concatenate(observed)
        self.count = observed.size
        self.total = observed.sum()
        self.power = observed @ observed
        self.mu = np.concatenate([block[0] for block in self.blocks])
        self.projected = np.concatenate([block[2] for block in self.blocks])
        self.ones = np.concatenate([block[3] for block in self.blocks])

    def offset(self, lam):
        denominator = self.mu + lam
        return ((self.total - np.sum(self.ones * self.projected / denominator))
                / (self.count - np.sum(self.ones ** 2 / denominator)))

    def solution(self, lam):
        """h of every phase, in the phases' own order, and c."""
        offset = self.offset(lam)
        phases = []
        for mu, basis, projected, ones in self.blocks:
            phases.append(basis @ ((projected - offset * ones) / (mu + lam)))
        return phases, offset

    def gcv(self, lam):
        """GCV(lambda) = n |y - S h - c|^2 / (n - trace H)^2, H the influence matrix of [S 1]."""
        denominator = self.mu + lam
        offset = self.offset(lam)
        weights = self.projected - offset * self.ones
        power_about_offset = self.power - 2 * offset * self.total + self.count * offset ** 2
        residual = power_about_offset - np.sum(weights ** 2 * (2 / denominator - self.mu / denominator ** 2))

        # trace H = p + 1 - lambda trace of the h block of ([S 1]^T [S 1] + diag(lambda, 0))^-1
        spread = self.ones / denominator
        schur = self.count - np.sum(self.ones * spread)
        trace = self.mu.size + 1 - lam * (np.sum(1 / denominator) + spread @ spread / schur)
        return self.count * max(residual, 0.0) / (self.count - trace) ** 2

    def choose(self):
        """lambda that minimises GCV, from a log scan relative to the largest mu, then refined."""
        scale = self.mu.max()
        low, high = np.log10(LAMBDA_RANGE)
        grid = np.linspace(low, high, LAMBDA_POINTS)
        scores = np.array([self.gcv(scale * 10.0 ** value) for value in grid])
        best = int(np.argmin(scores))
        bounds = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
        found = optimize.minimize_scalar(lambda value: self.gcv(scale * 10.0 ** value), bounds=bounds,
                                         method="bounded", options={"xatol": 1e-4})
        return float(scale * 10.0 ** (found.x if found.fun <= scores[best] else grid[best]))


def deconvolve(time, signal, bits, origin, latency=None, step=STEP, before_ui=WINDOW_BEFORE_UI,
               after_ui=WINDOW_AFTER_UI, lam=None):
    """h and c of signal(t) = c + sum_k s_k h(t - t_k) by Tikhonov-regularised least squares.

    The signal is sampled at origin + i step. h is solved at start + m step, over a window from
    before_ui UI ahead of the latency to after_ui UI after it, where the latency comes from
    estimate_latency unless it is given. Only samples whose whole window falls on sent symbols
    are used, so the bits before the stream and after the run play no part. The solution is
    h = (X^T X + lambda I)^-1 X^T (y - c), c unpenalised. lambda is chosen by generalised
    cross-validation: the lambda that minimises GCV(lambda) = n |(I - H) y|^2 / trace(I - H)^2,
    H the influence matrix, unless it is given. The method follows section II of "IBIS-AMI Modeling
    of Re-driver Circuits via Deconvolution-based Impulse Response Extraction" (Least-squares
    Deconvolution), and its section III checks a response by reconvolution, as extract does.

    Returns the pulse, c, lambda, the latency, the compared rows and their samples.
    """
    time, signal = check_waveform(time, signal)
    values = symbols(bits)
    ratio = oversampling(step)
    if latency is None:
        latency = estimate_latency(time, signal, bits, origin, step)

    # Place the window on the grid
    first = int(round(latency / step)) - before_ui * ratio
    taps = before_ui + after_ui
    if first < 0:
        raise ModelError(f"the window starts {-first * step * 1e12:.1f} ps before the launch")

    # Split the rows by sampling phase
    grid = on_grid(time, signal, origin, step)
    systems = phase_systems(values, grid, first, taps, ratio)
    rows = np.sort(np.concatenate([rows for rows, _ in systems]))
    if min(rows.size for rows, _ in systems) < 2 * taps:
        raise ModelError(f"too few usable samples for a {taps} UI window; the run is too short")

    # Choose lambda and solve
    solver = Tikhonov(systems, grid)
    if lam is None:
        lam = solver.choose()
    if not lam >= 0 or (lam == 0 and solver.mu.min() <= 0):
        raise ModelError(f"lambda {lam!r} must be positive")
    phases, offset = solver.solution(lam)
    pulse = Pulse(first * step, step, np.column_stack(phases).ravel())
    return pulse, float(offset), float(lam), float(latency), rows, grid[rows]


def energy_span(values, fraction=ENERGY_FRACTION):
    """First and last index of the shortest run of samples that holds fraction of the energy."""
    values = np.asarray(values, dtype=float)
    if not 0 < fraction <= 1:
        raise ModelError(f"energy fraction {fraction} must lie in (0, 1]")
    energy = np.concatenate(([0.0], np.cumsum(values ** 2)))
    if energy[-1] <= 0:
        raise ModelError("a response with no energy can't be truncated")

    # For each start, the first end that reaches the fraction
    needed = energy[:-1] + fraction * energy[-1] * (1 - 1e-12)
    ends = np.searchsorted(energy, needed, side="left")
    starts = np.nonzero(ends <= values.size)[0]
    lengths = ends[starts] - starts
    best = starts[np.argmin(lengths)]
    return int(best), int(ends[best] - 1)


def truncate(pulse, fraction=ENERGY_FRACTION):
    """The pulse cut to its shortest span that holds fraction of its energy."""
    first, last = energy_span(pulse.values, fraction)
    return Pulse(pulse.start + first * pulse.step, pulse.step, pulse.values[first:last + 1].copy())


def reconvolve(pulse, bits, offset=0.0, ui=UI):
    """c + sum_k s_k h(t - t_k) at t = pulse.start + i step from the launch of bit 0, over the
    whole span that the bits reach. Return the times and the waveform."""
    values = symbols(bits)
    ratio = oversampling(pulse.step, ui)
    waveform = offset + np.convolve(upsampled(values, ratio), pulse.values)
    return pulse.start + pulse.step * np.arange(waveform.size), waveform


def reconvolved_rows(pulse, bits, offset, rows):
    """The reconvolved waveform at the compared rows, which count samples from the launch of bit 0."""
    _, model = reconvolve(pulse, bits, offset)
    index = np.asarray(rows) - int(round(pulse.start / pulse.step))
    if index.size == 0 or index.min() < 0 or index.max() >= model.size:
        raise ModelError("the compared rows fall outside the reconvolved span")
    return model[index]


def percent_of(difference, observed):
    """Mean absolute difference in percent of the mean absolute observed waveform."""
    scale = np.mean(np.abs(observed))
    if not scale > 0:
        raise ModelError("the observed waveform is flat zero")
    return float(100 * np.mean(np.abs(difference)) / scale)


def reconvolution_error(pulse, bits, offset, rows, observed):
    """Mean absolute error of the reconvolved waveform over the compared rows, in percent of the
    mean absolute value of the observed waveform there."""
    return percent_of(reconvolved_rows(pulse, bits, offset, rows) - observed, observed)


def truncation_loss(full, pulse, bits, offset, rows, observed):
    """Mean absolute change of the reconvolved waveform when the full window is cut to pulse, over
    the compared rows, in percent of the mean absolute value of the observed waveform there."""
    change = reconvolved_rows(pulse, bits, offset, rows) - reconvolved_rows(full, bits, offset, rows)
    return percent_of(change, observed)


def check_reconvolution(error, limit=RECONVOLUTION_LIMIT_PCT, label="response"):
    """Raise unless the untruncated window reconvolves within limit percent."""
    if not np.isfinite(error) or not error <= limit:
        raise ModelError(f"{label}: the untruncated window reconvolves the run with {error:.2f} % error, above "
                         f"the {limit:g} % limit, so the run holds what a {WINDOW_BEFORE_UI + WINDOW_AFTER_UI} UI "
                         "linear response can't explain")


def extract(time, signal, bits, origin, step=STEP, fraction=ENERGY_FRACTION, lam=None,
            limit=RECONVOLUTION_LIMIT_PCT, label="response"):
    """Deconvolve, check and truncate the symbol response of signal against the bits."""
    full, offset, lam, latency, rows, observed = deconvolve(time, signal, bits, origin, step=step, lam=lam)
    print(f"{label}: latency {latency / UI:.2f} UI, window {full.start / UI:.2f} to {full.stop / UI:.2f} UI, "
          f"{rows.size} samples, lambda {lam:.3g}", flush=True)

    # Reconvolve the whole window, then truncate
    error = reconvolution_error(full, bits, offset, rows, observed)
    pulse = truncate(full, fraction)
    loss = truncation_loss(full, pulse, bits, offset, rows, observed)
    compared = (origin + rows[0] * step, origin + rows[-1] * step)
    print(f"{label}: reconvolution error {error:.2f} % untruncated (limit {limit:g} %), "
          f"{100 * fraction:g} % of the energy in {pulse.start / UI:.2f} to {pulse.stop / UI:.2f} UI, "
          f"truncation loss {loss:.2f} %, offset {offset * 1e3:.2f} mV", flush=True)
    check_reconvolution(error, limit, label)
    return Response(pulse, full, offset, lam, latency, error, loss, compared, int(rows.size))
