"""Far-end eyes"""

from dataclasses import dataclass

import numpy as np
from scipy import special

from model import sampling
from model.response import UI, ModelError, reconvolve, symbols

BER = 1e-12
NOISE = 1e-3
JITTER = 0.5e-12
CONTOURS = (1e-3, 1e-6, 1e-9, 1e-12)
PHASES_PER_UI = 128
FIRST_BIT = sampling.WORD_BITS

# The characteristic function is kept while the noise factor exp(-(sigma w)^2 / 2) is above
# exp(-40), and the voltage grid resolves the noise with 16 points a sigma.
NOISE_CUTOFF = np.sqrt(80.0)
POINTS_PER_SIGMA = 16
SPAN_SIGMAS = 12

# Rounding in the inverse FFT leaves about 1e-16 in every bin
LOWEST_BER = 1e-15


@dataclass
class StatisticalEye:
    """Eye of one pulse at a BER, with its bathtub and contours.

    phases are sampling times after the launch of the decided bit. inner holds, for each contour
    BER, the lowest level of a 1 at that BER at each phase. A 0 is its mirror, so the eye at a
    phase is twice the inner level.
    """
    height: float
    width: float
    phase: float
    phases: np.ndarray
    bathtub: np.ndarray
    inner: dict
    ber: float
    noise: float
    jitter: float


def cursor_matrix(pulse, phases, ui=UI):
    """g(phase + n UI) for every phase and every n that reaches the pulse, and the column of n = 0."""
    lowest = int(np.floor((pulse.start - phases.max()) / ui)) - 1
    highest = int(np.ceil((pulse.stop - phases.min()) / ui)) + 1
    offsets = np.arange(lowest, highest + 1)
    return pulse.at(phases[:, None] + ui * offsets[None, :]), int(np.nonzero(offsets == 0)[0][0])


def level_distribution(cursors, main, noise):
    """Probability of each voltage bin for s_0 = +1, S = g_0 + sum_(n != 0) s_n g_n + noise, at
    each phase, from the characteristic function

        E exp(j w S) = exp(j w g_0) prod_(n != 0) cos(w g_n) exp(-(noise w)^2 / 2)

    on the periodic span [-L/2, L/2). Return the bin centers and the probabilities.
    """
    reach = np.abs(cursors).sum(axis=1).max()
    span = 2 * (reach + SPAN_SIGMAS * noise)
    points = int(2 ** np.ceil(np.log2(POINTS_PER_SIGMA * span / noise)))
    count = int(np.ceil(NOISE_CUTOFF * span / (2 * np.pi * noise))) + 1
    if count >= points // 2:
        raise ModelError("the voltage grid is too coarse for the noise")
    omega = 2 * np.pi * np.arange(count) / span

    # Build the characteristic function one cursor at a time, the real product of cosines first
    others = np.delete(cursors, main, axis=1)
    product = np.ones((cursors.shape[0], count))
    factor = np.empty_like(product)
    for column in others.T:
        np.multiply(column[:, None], omega[None, :], out=factor)
        np.cos(factor, out=factor)
        product *= factor
    function = (np.exp(1j * omega[None, :] * cursors[:, main, None]) * np.exp(-(noise * omega) ** 2 / 2)[None, :]
                * product)

    # Invert on the grid v_m = -L/2 + m L / M, so the bin mass is irfft of conj(E) (-1)^k
    alternating = np.where(np.arange(count) % 2, -1.0, 1.0)
    spectrum = np.zeros((cursors.shape[0], points // 2 + 1), dtype=complex)
    spectrum[:, :count] = np.conj(function) * alternating
    mass = np.fft.irfft(spectrum, points, axis=1)
    centers = -span / 2 + span / points * np.arange(points)
    return centers, np.clip(mass, 0.0, None)


def jitter_weights(step, jitter):
    """Gaussian jitter as weights on the phase grid, each the probability of its bin."""
    if jitter == 0:
        return np.ones(1)
    reach = int(np.ceil(NOISE_CUTOFF * jitter / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step / jitter
    weights = np.diff(special.ndtr(edges))
    return weights / weights.sum()


def log_fraction(before, after, target):
    """Where target lies between two probabilities, 0 at before and 1 at after, on a log scale."""
    low, high = np.log10(np.maximum(before, 1e-300)), np.log10(np.maximum(after, 1e-300))
    return (np.log10(target) - low) / (high - low)


def crossing_level(levels, cumulative, target):
    """Lowest level at which the cumulative probability reaches target."""
    index = int(np.argmax(cumulative >= target))
    if cumulative[index] < target:
        raise ModelError("the level distribution never reaches the target probability")
    if index == 0:
        raise ModelError("the voltage span is too short for the target probability")
    fraction = log_fraction(cumulative[index - 1], cumulative[index], target)
    return levels[index - 1] + fraction * (levels[index] - levels[index - 1])


def statistical_eye(pulse, ber=BER, noise=NOISE, jitter=JITTER, contours=CONTOURS, ui=UI,
                    phases_per_ui=PHASES_PER_UI):
    """Statistical eye of a far-end pulse with Gaussian noise and Gaussian sampling jitter.

    Symbols are independent and equally likely +1 and -1, and the receiver is AC coupled, so the
    levels of 1s and 0s are mirrors about the 0 V threshold. The jitter moves the sampling instant of
    the whole waveform, so the level distribution at a phase is the jitter-weighted mixture of the
    distributions at its neighbours. The inner level of the 1s at a BER is where their cumulative
    probability reaches it, and the eye height is twice that, taken at the best phase within half a
    UI of the pulse peak. The width is the span around that phase over which the probability of a
    wrong decision at the 0 V threshold stays at or below the BER.
    """
    if not LOWEST_BER <= ber < 0.5:
        raise ModelError(f"BER {ber} must lie in [{LOWEST_BER}, 0.5)")
    if not noise > 0 or not jitter >= 0:
        raise ModelError(f"noise {noise!r} must be positive and jitter {jitter!r} not negative")
    if pulse.values.max() <= 0:
        raise ModelError("the pulse never rises above zero")

    # Lay the phases over a UI each side of the peak, with room for the jitter weights
    step = ui / phases_per_ui
    weights = jitter_weights(step, jitter)
    margin = weights.size // 2
    center = pulse.peak_time
    index = np.arange(-phases_per_ui - margin, phases_per_ui + margin + 1)
    phases = center + step * index

    # Find the level distribution at every phase, then mix in the jitter
    cursors, main = cursor_matrix(pulse, phases, ui)
    centers, mass = level_distribution(cursors, main, noise)
    cumulative = np.cumsum(mass, axis=1)
    if margin:
        kept = phases.size - 2 * margin
        cumulative = sum(weight * cumulative[shift:shift + kept] for shift, weight in enumerate(weights))
        phases = phases[margin:margin + kept]
    levels = centers + (centers[1] - centers[0]) / 2

    # Read the inner levels and the bathtub at the 0 V threshold
    inner = {level: np.array([crossing_level(levels, row, level) for row in cumulative])
             for level in sorted(set(contours) | {ber})}
    zero = int(np.searchsorted(levels, 0.0))
    fraction = -levels[zero - 1] / (levels[zero] - levels[zero - 1])
    below, above = np.maximum(cumulative[:, zero - 1], 1e-300), np.maximum(cumulative[:, zero], 1e-300)
    bathtub = below ** (1 - fraction) * above ** fraction

    # Pick the best phase within half a UI of the peak, in the middle of a flat top
    near = np.nonzero(np.abs(phases - center) <= ui / 2 + step / 2)[0]
    heights = 2 * inner[ber]
    tallest = near[heights[near] >= heights[near].max() - sampling.FLAT_TOP]
    best = int(tallest[tallest.size // 2])
    width = eye_width(phases, bathtub, best, ber) / ui
    return StatisticalEye(float(heights[best]), width, float(phases[best]), phases, bathtub, inner, ber,
                          noise, jitter)


def eye_width(phases, bathtub, best, ber):
    """Span around the best phase over which the bathtub stays at or below ber, edges interpolated."""
    if bathtub[best] > ber:
        return 0.0
    edges = []
    for direction in (-1, 1):
        index = best
        while 0 <= index + direction < phases.size and bathtub[index + direction] <= ber:
            index += direction
        outside = index + direction
        if not 0 <= outside < phases.size:
            raise ModelError("the eye stays open to the end of the phase span")
        fraction = log_fraction(bathtub[index], bathtub[outside], ber)
        edges.append(phases[index] + fraction * (phases[outside] - phases[index]))
    return float(edges[1] - edges[0])


def compared_bits(count, first_bit=FIRST_BIT, last_bit=None):
    last_bit = count - 1 if last_bit is None else last_bit
    if not 0 <= first_bit < last_bit < count:
        raise ModelError(f"bits {first_bit} to {last_bit} don't fit in {count} sent bits")
    return np.arange(first_bit, last_bit + 1)


def noiseless_eye(pulse, bits, first_bit=FIRST_BIT, last_bit=None, offset=0.0):
    """Height and sampling delay of the eye of c + sum_k s_k g(t - t_k) over the compared bits.

    As in the lane measurement, the height at a delay is the lowest sample of a 1 less the highest
    sample of a 0, and the delay is the one within half a UI of the pulse peak that opens it most.
    """
    sent = np.asarray(bits)
    symbols(sent)
    times, waveform = reconvolve(pulse, sent, offset)
    compared = compared_bits(sent.size, first_bit, last_bit)
    delay, height = sampling.best_phase(times, waveform, sent, 0.0, compared, pulse.peak_time)
    return float(height), float(delay)
