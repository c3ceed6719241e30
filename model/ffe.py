"""FFE by superposition of slices"""

from dataclasses import dataclass

import numpy as np

from model import eye, slice_map
from model.response import UI, ModelError, Pulse, oversampling

# Heights within this of the tallest count as a tie, about the statistical eye's voltage resolution
HEIGHT_TIE = 0.05e-3
WIDTH_TIE = 1e-3


@dataclass
class Choice:
    """Chosen pre and post slice counts, with the statistical eye of every setting tried."""
    pre: int
    post: int
    height: float
    width: float
    table: list


def ffe_pulse(pulse, pre, post, ui=UI):
    """((30 - pre - post) h(t) - pre h(t + UI) - post h(t - UI)) / 30 of the FFE-off pulse h.

    A pre slice drives the complement of the next bit and a post slice the complement of the
    previous one, so each moves h one UI earlier or later with its sign flipped. The result starts
    one UI earlier and ends one UI later than h.
    """
    slice_map.check_setting(pre, post)
    silent = np.zeros(oversampling(pulse.step, ui))
    unshifted = np.concatenate((silent, pulse.values, silent))
    early = np.concatenate((pulse.values, silent, silent))
    late = np.concatenate((silent, silent, pulse.values))
    main = slice_map.SLICES - pre - post
    values = (main * unshifted - pre * early - post * late) / slice_map.SLICES
    return Pulse(pulse.start - ui, pulse.step, values)


def off_pulse(pulse, pre, post, ui=UI):
    """The FFE-off pulse h whose ffe_pulse at pre and post is the given pulse, by least squares.

    The setting's taps are a filter main - pre z - post / z at UI spacing. Its zeros lie off the unit
    circle whenever main exceeds pre + post, which every setting does, so the inverse is well posed.
    Returns h, which starts one UI later and ends one UI earlier than the given pulse, and the
    residual of its refit in percent of the given pulse's energy.
    """
    slice_map.check_setting(pre, post)
    ratio = oversampling(pulse.step, ui)
    length = pulse.values.size - 2 * ratio
    if length < ratio:
        raise ModelError(f"a pulse of {pulse.values.size} samples is too short to take the taps out of")

    # Build the taps' matrix column by column, one sample of h each
    main = slice_map.SLICES - pre - post
    matrix = np.zeros((pulse.values.size, length))
    columns = np.arange(length)
    matrix[columns + ratio, columns] = main / slice_map.SLICES
    matrix[columns, columns] -= pre / slice_map.SLICES
    matrix[columns + 2 * ratio, columns] -= post / slice_map.SLICES
    values, *_ = np.linalg.lstsq(matrix, pulse.values, rcond=None)
    residual = pulse.values - matrix @ values
    energy = float(np.sum(pulse.values ** 2))
    if not energy > 0:
        raise ModelError("the pulse has no energy to take the taps out of")
    return Pulse(pulse.start + ui, pulse.step, values), float(100 * np.sqrt(np.sum(residual ** 2) / energy))


def level_vppd(pulse, ui=UI):
    """Peak-to-peak differential level of a long run of equal bits, from the pulse's sum over one UI
    per sample phase, averaged over the phases."""
    return float(2 * np.sum(pulse.values) / oversampling(pulse.step, ui))


def nyquist_gain_db(pulse, pre=0, post=0, ui=UI):
    """Nyquist-over-DC gain of a setting's response, built from the FFE-off pulse.

    The gain is the magnitude of the setting's pulse spectrum at half the symbol rate over its DC
    value, less the same ratio of a flat one-UI pulse on the same grid, so that an ideal driver reads
    0 dB with FFE off and the taps' 30 over 30 less twice the pre and post slices with FFE (13.98 dB
    at pre 4 and post 8). What remains below that is the pad response's own loss at Nyquist.
    """
    shaped = ffe_pulse(pulse, pre, post, ui)
    count = oversampling(pulse.step, ui)
    nyquist = 1 / (2 * ui)

    def magnitude(values, frequency):
        phases = np.exp(-2j * np.pi * frequency * pulse.step * np.arange(values.size))
        return abs(complex(np.sum(values * phases)))

    flat = np.ones(count)
    direct = magnitude(shaped.values, 0.0)
    if not direct > 1e-6 * float(np.sum(np.abs(shaped.values))):
        raise ModelError(f"the pulse at pre {pre} post {post} has no DC level to take a gain against")
    alternating = magnitude(shaped.values, nyquist)
    if not alternating > 1e-9 * float(np.sum(np.abs(shaped.values))):
        raise ModelError(f"the pulse at pre {pre} post {post} has no level at Nyquist")
    ideal = magnitude(flat, nyquist) / magnitude(flat, 0.0)
    return float(20 * np.log10(alternating / direct / ideal))


def setting_size(row):
    """FFE slices in use, then pre slices, for ordering settings from the smallest."""
    return row["pre"] + row["post"], row["pre"]


def choose(pulse, ber=eye.BER, noise=eye.NOISE, jitter=eye.JITTER, label="ffe"):
    """FFE setting over pre 0 to 4 and post 0 to 8 that opens the statistical eye of the far-end
    pulse most. Ties in height go to the wider eye, then to fewer FFE slices, then to fewer pre
    slices."""
    table = []
    for pre in range(slice_map.PRE_MAX + 1):
        for post in range(slice_map.POST_MAX + 1):
            statistical = eye.statistical_eye(ffe_pulse(pulse, pre, post), ber, noise, jitter)
            table.append({"pre": pre, "post": post, "height": statistical.height, "width": statistical.width})
        best = max(row["height"] for row in table if row["pre"] == pre)
        print(f"{label}: pre {pre}, tallest eye {best * 1e3:.1f} mV over post 0 to {slice_map.POST_MAX}", flush=True)

    # Take the tallest, then the widest, then the smallest setting
    tallest = max(row["height"] for row in table)
    candidates = [row for row in table if row["height"] >= tallest - HEIGHT_TIE]
    widest = max(row["width"] for row in candidates)
    candidates = [row for row in candidates if row["width"] >= widest - WIDTH_TIE]
    chosen = min(candidates, key=setting_size)
    print(f"{label}: chose pre {chosen['pre']} post {chosen['post']}, {chosen['height'] * 1e3:.1f} mV and "
          f"{chosen['width']:.3f} UI at BER {ber:g}", flush=True)
    return Choice(chosen["pre"], chosen["post"], chosen["height"], chosen["width"], table)
