"""Noiseless eye height and width"""

import numpy as np

from model import sampling
from model.response import UI
PHASES_PER_UI = 320
SPAN_UI = 1.5


class EyeError(ValueError):
    pass


def opening(time, signal, bits, origin, compared, delays):
    """Eye opening at each delay: the lowest sample of a 1 less the highest sample of a 0 over the
    compared bits, each bit sampled at origin + k UI + delay."""
    bits = np.asarray(bits)
    first, last = compared
    if not 0 <= first < last < bits.size:
        raise EyeError(f"bits {first} to {last} don't fit in {bits.size} sent bits")
    chosen = np.arange(first, last + 1)
    samples = sampling.bit_samples(np.asarray(time, dtype=float), np.asarray(signal, dtype=float), origin,
                                   chosen, delays)
    return sampling.eyes(samples, bits[chosen])


def crossing(delays, values, index, direction):
    """Delay where values fall through zero going from index in direction, interpolated."""
    while 0 <= index + direction < delays.size and values[index + direction] > 0:
        index += direction
    outside = index + direction
    if not 0 <= outside < delays.size:
        raise EyeError("the eye stays open to the end of the delay span")
    fraction = values[index] / (values[index] - values[outside])
    return delays[index] + fraction * (delays[outside] - delays[index])


def eye_opening(time, signal, bits, origin, compared, center, phases_per_ui=PHASES_PER_UI, span_ui=SPAN_UI):
    """Height, width and delay of the noiseless eye over the compared bits, searched over span_ui UI
    around center, with the opening at every delay. The height is taken at the delay that opens the
    eye most, and the width is the span around it over which the eye stays open."""
    delays = center + UI * np.arange(-span_ui / 2, span_ui / 2, 1 / phases_per_ui)
    values = opening(time, signal, bits, origin, compared, delays)
    best = int(np.argmax(values))
    if values[best] <= 0:
        return {"height": float(values[best]), "width": 0.0, "delay": float(delays[best]),
                "phases": delays - delays[best], "opening": values}
    left, right = crossing(delays, values, best, -1), crossing(delays, values, best, 1)
    return {"height": float(values[best]), "width": float(right - left), "delay": float(delays[best]),
            "phases": delays - delays[best], "opening": values}
