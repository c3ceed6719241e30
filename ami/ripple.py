"""Ripple and gain of the exported filter"""

import numpy as np

from model.response import UI, oversampling

# The step's ripple at the UI is read from 2 UI after the step first reaches 99 % of its final value
RIPPLE_LIMIT = 0.005
SETTLED_FRACTION = 0.99
RIPPLE_DELAY_UI = 2

# The gain just below the bit rate is the lowest in the band from 0.9 of the bit rate up to it. Every
# gain is read on a 25 MHz grid, finer than any table's own resolution.
BIT_RATE = 1 / UI
BELOW_BAND = 0.9
GAIN_STEP = BIT_RATE / 1000


class FilterError(ValueError):
    pass


def checked(impulse, sample):
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size == 0:
        raise FilterError("the impulse response must be a non-empty row of samples")
    if not np.all(np.isfinite(impulse)):
        raise FilterError("the impulse response holds a value that is not finite")
    if not (isinstance(sample, float) and sample > 0):
        raise FilterError(f"sample interval {sample!r} must be a positive time in seconds")
    return impulse


def step(impulse, sample):
    """Step response of the impulse, integrated sample by sample as the model does."""
    return np.cumsum(checked(impulse, sample)) * sample


def ui_ripple(impulse, sample):
    """Largest half peak-to-peak of the step response within one UI, over its final value, in whole
    UIs from RIPPLE_DELAY_UI after it first reaches SETTLED_FRACTION of that value. Returns the ripple
    and the start of its UI in seconds."""
    response = step(impulse, sample)
    count = oversampling(sample)
    if response.size < count:
        raise FilterError("the impulse response is shorter than one UI")
    final = float(np.mean(response[-count:]))
    if not final > 0:
        raise FilterError(f"the step response settles at {final:g}, not above 0")
    reached = np.nonzero(response >= SETTLED_FRACTION * final)[0]
    start = int(reached[0]) + RIPPLE_DELAY_UI * count
    whole = (response.size - start) // count
    if whole < 1:
        raise FilterError(f"the step response holds no whole UI {RIPPLE_DELAY_UI} UI after it reaches "
                          f"{SETTLED_FRACTION * 100:g} %")
    blocks = response[start:start + whole * count].reshape(whole, count)
    ripple = (blocks.max(axis=1) - blocks.min(axis=1)) / 2 / final
    worst = int(np.argmax(ripple))
    return float(ripple[worst]), (start + worst * count) * sample


def gain(impulse, sample, frequency):
    """|sum of g[n] T exp(-j 2 pi f n T)| of the impulse g at each frequency f."""
    impulse = checked(impulse, sample)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    times = sample * np.arange(impulse.size)
    result = np.empty(frequency.size)
    for start in range(0, frequency.size, 1000):
        part = frequency[start:start + 1000]
        result[start:start + 1000] = np.abs(np.exp(-2j * np.pi * part[:, None] * times[None, :]) @ impulse) * sample
    return result


def gain_rise(impulse, sample):
    """Highest gain from the bit rate to the table's Nyquist frequency over the lowest gain just below
    the bit rate, with the frequencies of both."""
    nyquist = 0.5 / sample
    if nyquist < BIT_RATE:
        raise FilterError(f"a {sample * 1e12:g} ps table holds nothing above the bit rate")
    below = np.arange(BELOW_BAND * BIT_RATE, BIT_RATE - GAIN_STEP / 2, GAIN_STEP)
    above = np.arange(BIT_RATE, nyquist + GAIN_STEP / 2, GAIN_STEP)
    low, high = gain(impulse, sample, below), gain(impulse, sample, above)
    if not low.min() > 0:
        raise FilterError("the filter's gain just below the bit rate reaches 0")
    return float(high.max() / low.min()), float(above[np.argmax(high)]), float(below[np.argmin(low)])


def figures(impulse, sample):
    ripple, at = ui_ripple(impulse, sample)
    rise, high, low = gain_rise(impulse, sample)
    return {"ripple": ripple, "ripple_at_s": at, "gain_rise": rise, "highest_hz": high, "lowest_below_hz": low}


def check(name, impulse, sample):
    """Figures of the filter; raise if it ripples at the UI or gains above the bit rate."""
    found = figures(impulse, sample)
    if found["ripple"] >= RIPPLE_LIMIT:
        raise FilterError(f"the {name} step response ripples by {found['ripple'] * 100:.2f} % within the UI at "
                          f"{found['ripple_at_s'] * 1e12:.1f} ps, at or above {RIPPLE_LIMIT * 100:g} %")
    if found["gain_rise"] > 1:
        raise FilterError(f"the {name} filter's gain at {found['highest_hz'] / 1e9:.2f} GHz is "
                          f"{found['gain_rise']:.3f} times its gain at {found['lowest_below_hz'] / 1e9:.2f} GHz, "
                          "just below the bit rate")
    return found
