"""Bit sampling and phase choice"""

import numpy as np

from model.response import UI, ModelError

WORD_BITS = 16
PHASE_STEP = UI / 80
END_MARGIN_UI = 1
FLAT_TOP = 1e-6


def bit_samples(time, signal, origin, bits, delays):
    """Samples of signal at origin + j UI + delay, a row for each delay and a column for each bit j."""
    times = origin + np.asarray(bits)[None, :] * UI + np.asarray(delays)[:, None]
    if times.min() < time[0] or times.max() > time[-1]:
        raise ModelError("a bit sample falls outside the waveform")
    return np.interp(times, time, signal)


def eyes(samples, bits):
    """Eye height of each row of samples against the bits."""
    ones = bits == 1
    if not np.any(ones) or np.all(ones):
        raise ModelError("the eye needs both ones and zeros")
    return samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)


def choose(errors, heights):
    """Index with the fewest errors and then the tallest eye, in the middle of a flat top so that an
    ideal eye is sampled at its centre."""
    fewest = errors == errors.min()
    tallest = np.nonzero(fewest & (heights >= heights[fewest].max() - FLAT_TOP))[0]
    return tallest[tallest.size // 2]


def best_phase(time, signal, sent, origin, bits, center, threshold=0.0):
    """Delay within half a UI of center that opens the eye over bits most, and that eye.

    Phases with the fewest decision errors are taken first. This is the same choice whenever the eye
    is open, and it keeps a closed eye from being sampled on an edge, where its height is least negative.
    """
    delays = center + np.arange(-UI / 2, UI / 2, PHASE_STEP)
    samples = bit_samples(time, signal, origin, bits, delays)
    errors = np.count_nonzero((samples > threshold) != (sent[bits] == 1)[None, :], axis=1)
    heights = eyes(samples, sent[bits])
    best = choose(errors, heights)
    return delays[best], heights[best]
