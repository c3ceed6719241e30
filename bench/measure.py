"""Lane waveform measurements"""

import math
from pathlib import Path

import numpy as np

from model import sampling

UI = 40e-12
ALIGN_BITS = 127

# Delay search of the alignment: the receiver samples bit 0 at most 67.2 UI after the launch at the latest
# corner (latency 37.5 UI, a UI to the bit's sample, 28.7 UI of channel flight), so 80 UI covers it with
# 12.8 UI to spare and lets the lane stop 1.6 ns sooner than a 120 UI search would.
MAX_DELAY_UI = 80


class MeasureError(RuntimeError):
    pass


def finite_number(text, where, error=MeasureError):
    """text as a finite float, or error naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text} is not a finite number")
    return value


def read_wrdata(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds {max(len(lines) - 1, 0)} rows")

    # Check the header
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise MeasureError(f"waveform file {path} does not start with a time column: {lines[0][:80]}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"waveform file {path} lacks {', '.join(missing)}")

    # Parse the rows
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"waveform file {path} is garbled: {error}") from None
    if data.shape[1] != len(header):
        raise MeasureError(f"waveform file {path} has {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform file {path} has time running backwards")

    # Drop repeated time points, keeping the later row
    keep = np.append(np.diff(time) > 0, True)
    columns = {"time": time[keep]}
    for name in names:
        columns[name] = data[keep, header.index(name.lower())]
    return columns


def crossings(time, values, level, direction=0):
    """Interpolated times at which values cross level: direction +1 rising, -1 falling, 0 both."""
    above = np.asarray(values) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    before = values[index] - level
    after = values[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def grid_phase(times, ui=UI):
    """Phase in [0, ui) of the grid phase + k ui that the crossing times lie on, and the largest offset
    of a crossing from that grid.

    The grid is placed on the crossings within a quarter UI of the circular mean, so that a few
    crossings of a distorted pulse far off the grid don't pull it. It can't be placed when half the
    crossings lie more than an eighth of a UI off it.
    """
    times = np.asarray(times)
    if times.size < 8:
        raise MeasureError(f"only {times.size} crossings to place the UI grid")

    def place(subset):
        angle = np.angle(np.mean(np.exp(2j * np.pi * subset / ui)))
        return (angle / (2 * np.pi) * ui) % ui

    def offsets(phase):
        return (times - phase + ui / 2) % ui - ui / 2

    phase = place(times)
    near = np.abs(offsets(phase)) <= ui / 4
    if np.count_nonzero(near) >= times.size / 2:
        phase = place(times[near])
    residue = np.abs(offsets(phase))
    if np.median(residue) > ui / 8:
        raise MeasureError(f"the crossings lie on no UI grid: half of them are {np.median(residue) * 1e12:.1f} ps "
                           "or more off the best one")
    return phase, float(residue.max())


def eye_height(samples, bits):
    """Lowest sample of a 1 less the highest sample of a 0."""
    samples = np.asarray(samples)
    bits = np.asarray(bits)
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("the eye needs both ones and zeros")
    return samples[bits == 1].min() - samples[bits == 0].max()


def integrate(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                  [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(span_time) * (span_values[1:] + span_values[:-1]) / 2))


def launch_edges(time, clock, threshold, estimates, tolerance):
    """Rising clock edges matched one to one with their estimated times, up to the end of the run."""
    edges = crossings(time, clock, threshold, +1)

    # Edges well before the first estimate are left out: the data already holds word 0 there.
    edges = edges[edges > estimates[0] - tolerance]
    if edges.size == 0:
        raise MeasureError("no launch clock edge after the first estimate")
    expected = estimates[estimates < time[-1] - tolerance]
    nearest = np.argmin(np.abs(edges[:, None] - estimates[None, :]), axis=1)
    error = edges - estimates[nearest]
    if np.max(np.abs(error)) > tolerance:
        worst = np.argmax(np.abs(error))
        raise MeasureError(f"launch edge at {edges[worst] * 1e9:.4f} ns is {error[worst] * 1e12:.0f} ps "
                           f"from its estimate, beyond the {tolerance * 1e12:.0f} ps margin")
    if np.any(np.diff(nearest) != 1) or nearest[0] != 0:
        raise MeasureError("launch edges are missing or doubled against the estimates")
    if nearest.size < expected.size:
        raise MeasureError(f"{expected.size - nearest.size} launch edges missing before the end of the run")
    return edges


def arrival(time, signal, sent, origin, first_bit, threshold=0.0):
    """Delay from the launch grid to the sample that best matches the sent bits, then opens the eye most."""
    bits = np.arange(first_bit, first_bit + ALIGN_BITS)
    if bits[-1] >= sent.size:
        raise MeasureError(f"{sent.size} bits sent, too few to align {ALIGN_BITS} bits from bit {first_bit}")
    delays = np.arange(0, MAX_DELAY_UI * UI, sampling.PHASE_STEP)
    samples = sampling.bit_samples(time, signal, origin, bits, delays)
    errors = np.count_nonzero((samples > threshold) != (sent[bits] == 1)[None, :], axis=1)
    return delays[sampling.choose(errors, sampling.eyes(samples, sent[bits]))]


def measure_lane(time, pad, receiver, clock, power, clock_threshold, estimates, tolerance, sent_words,
                 threshold=0.0):
    """Every lane figure from its waveforms, the estimated launch edges and the words they launch."""
    time = np.asarray(time)

    # Match the launch edges
    edges = launch_edges(time, clock, clock_threshold, estimates, tolerance)
    launched = edges.size
    if sent_words.shape[0] < launched:
        raise MeasureError(f"{launched} launch edges for {sent_words.shape[0]} words")
    sent = np.asarray(sent_words[:launched]).ravel()
    origin = edges[0]

    # Align both ends and choose the compared bits, which must fit in the run at the later end
    first_bit = sampling.WORD_BITS
    receiver_center = arrival(time, receiver, sent, origin, first_bit, threshold)
    pad_center = arrival(time, pad, sent, origin, first_bit, threshold)
    latest = max(receiver_center, pad_center)
    last_time = time[-1] - UI / 2 - sampling.END_MARGIN_UI * UI - latest - origin
    last_bit = min(int(np.floor(last_time / UI)), sent.size - 2)
    bits = np.arange(first_bit, last_bit + 1)
    if bits.size < 2:
        raise MeasureError("no bits left to compare after start-up, latency and flight")

    # Receiver eye and errors
    receiver_delay, lane_eye = sampling.best_phase(time, receiver, sent, origin, bits, receiver_center, threshold)
    decided = sampling.bit_samples(time, receiver, origin, bits, [receiver_delay])[0] > threshold
    bit_errors = int(np.count_nonzero(decided != (sent[bits] == 1)))

    # Pad eye
    pad_delay, pad_eye = sampling.best_phase(time, pad, sent, origin, bits, pad_center, threshold)

    # Pad UI grid and bit starts
    span_start = origin + bits[0] * UI + pad_delay - UI
    span_stop = origin + bits[-1] * UI + pad_delay + UI
    pad_crossings = crossings(time, pad, threshold)
    phase, pad_offset = grid_phase(pad_crossings[(pad_crossings > span_start) & (pad_crossings < span_stop)])

    def bit_start(bit):
        sample = origin + bit * UI + pad_delay
        return phase + np.round((sample - UI / 2 - phase) / UI) * UI

    # Latency of every word compared whole
    words = [word for word in range(launched) if word * sampling.WORD_BITS >= bits[0]
             and (word + 1) * sampling.WORD_BITS - 1 <= bits[-1]]
    if not words:
        raise MeasureError("no whole word among the compared bits")
    latency = max((bit_start(word * sampling.WORD_BITS) - edges[word]) / UI for word in words)
    latency_last = max((bit_start((word + 1) * sampling.WORD_BITS - 1) - edges[word]) / UI for word in words)

    # Energy over the compared bits at the pad
    energy = integrate(time, power, bit_start(bits[0]), bit_start(bits[-1]) + UI)

    return {
        "bit_errors": bit_errors,
        "bits_compared": int(bits.size),
        "first_bit": int(bits[0]),
        "last_bit": int(bits[-1]),
        "latency_ui": float(latency),
        "latency_last_ui": float(latency_last),
        "energy_pj_per_bit": energy / bits.size * 1e12,
        "lane_eye_height_mv": float(lane_eye) * 1e3,
        "pad_eye_height_mv": float(pad_eye) * 1e3,
        "pad_crossing_offset_ps": pad_offset * 1e12,
        "simulated_ui": float(time[-1] / UI),
        "launch_edges": launched,
        "first_launch_ns": float(origin * 1e9),
        "receiver_delay_ui": float(receiver_delay / UI),
        "pad_delay_ui": float(pad_delay / UI),
    }
