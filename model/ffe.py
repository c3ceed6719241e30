"""FFE by superposition of slices"""

from dataclasses import dataclass

import numpy as np

from bench import slice_map
from model import eye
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


def nyquist_gain_db(pulse, pre=0, post=0, ui=UI):
    """Nyquist-over-DC gain of a setting's response, built from the FFE-off pulse.

    The setting's pulse is sampled one UI apart through the peak of the FFE-off pulse. The alternating
    sum of those samples is the level of a 1010 pattern at that instant, and their plain sum the level
    of a long run, so for a pulse without ISI the gain is that of the taps, 30 over 30 less twice the
    pre and post slices (13.98 dB at pre 4 and post 8).
    """
    shaped = ffe_pulse(pulse, pre, post, ui)
    count = oversampling(pulse.step, ui)
    peak = pulse.start + pulse.step * int(np.argmax(np.abs(pulse.values)))
    cursor = int(round((peak - shaped.start) / shaped.step))
    first = cursor % count
    samples = shaped.values[first::count]
    signs = (-1.0) ** (np.arange(samples.size) - (cursor - first) // count)
    direct, alternating = abs(float(np.sum(samples))), abs(float(np.sum(signs * samples)))
    if not direct > 1e-6 * float(np.max(np.abs(samples))):
        raise ModelError(f"the pulse at pre {pre} post {post} has no DC level to take a gain against")
    if alternating == 0:
        raise ModelError(f"the pulse at pre {pre} post {post} has no level at Nyquist")
    return 20 * np.log10(alternating / direct)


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
