"""Serializer waveform check"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 160e-12
WORD_PERIOD = 640e-12
RESET_DONE = 450e-12


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, volts, level, direction=0):
    """Times where volts crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = volts[index], volts[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def edge_time(time, volts, low, high, direction):
    """Mean 20-80 % transition time of every edge in one direction."""
    start = crossings(time, volts, low if direction > 0 else high, direction)
    stop = crossings(time, volts, high if direction > 0 else low, direction)
    widths = [stop[stop > t][0] - t for t in start if np.any(stop > t)]
    return float(np.mean(widths)) if widths else float("nan")


def window_margins(captures, changes):
    """Worst setup (last change before a capture) and hold (next change after it)."""
    setup, hold = [], []
    for capture in captures:
        before = changes[changes < capture]
        after = changes[changes > capture]
        if before.size and after.size:
            setup.append(capture - before[-1])
            hold.append(after[0] - capture)
    return min(setup), min(hold)


def sample(time, volts, at):
    return np.interp(at, time, volts)


def check(folder):
    path = folder / "serializer_tb.data"
    print(f"reading {path}", flush=True)
    wave = load(path)
    time = wave["time"]
    vdd = float(np.max(wave["v(ck0)"][time > 1e-9]))
    half = vdd / 2
    cross = lambda name, direction=0: crossings(time, wave[name], half, direction)
    results = {}

    # clock references
    ck0_rise = cross("v(ck0)", +1)
    word_clock = cross("v(ck1g5625)", +1)
    word_clock = word_clock[word_clock > RESET_DONE]
    print(f"vdd {vdd:.3f} V, {word_clock.size} rising ck1g5625 edges", flush=True)

    # buffered phase edges
    for phase in (0, 90, 180, 270):
        volts = wave[f"v(cb{phase})"][time > 1e-9]
        t = time[time > 1e-9]
        rise = edge_time(t, volts, 0.2 * vdd, 0.8 * vdd, +1)
        fall = edge_time(t, volts, 0.2 * vdd, 0.8 * vdd, -1)
        results[f"cb{phase}_edge_ps"] = max(rise, fall) * 1e12

    # rank 1 capture against the word launch
    word_names = [f"v(word{k})" for k in range(16)]
    word_changes = np.unique(np.round(np.concatenate([cross(n) for n in word_names]), 13))
    word_changes = word_changes[word_changes > RESET_DONE]
    setup, hold = window_margins(word_clock, word_changes)
    results["rank1_setup_ps"] = setup * 1e12
    results["rank1_hold_ps"] = hold * 1e12
    launch = [c - word_clock[word_clock < c][-1] for c in word_changes if np.any(word_clock < c)]
    results["launch_after_ck1g5625_ps"] = float(np.mean(launch)) * 1e12

    # rank 2 capture on the falling rank 2 clock against rank 1 lane changes
    rank2_capture = cross("v(x1.ck3g125r)", -1)
    rank2_capture = rank2_capture[rank2_capture > word_clock[0]]
    lane1_changes = np.sort(np.concatenate([cross(f"v(x1.r1lane{k})") for k in range(8)]))
    setup, hold = window_margins(rank2_capture, lane1_changes)
    results["rank2_setup_ps"] = setup * 1e12
    results["rank2_hold_ps"] = hold * 1e12

    # lane timing against ck0 at the serializer pin
    lane_changes = np.sort(np.concatenate([cross(f"v(lane{i})") for i in range(4)]))
    lane_changes = lane_changes[lane_changes > word_clock[0]]
    reference = ck0_rise[0]
    phase = np.mod(lane_changes - reference, PERIOD)
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase / PERIOD))) / (2 * np.pi) * PERIOD % PERIOD
    spread = np.mod(phase - centre + PERIOD / 2, PERIOD) - PERIOD / 2
    results["lane_change_R_ps"] = centre * 1e12
    results["lane_change_R_spread_ps"] = (spread.max() - spread.min()) * 1e12

    # decode the lanes slot by slot
    boundary0 = reference + centre
    slots = np.arange(np.ceil((word_clock[0] - boundary0) / PERIOD), np.floor((time[-1] - boundary0) / PERIOD) - 1)
    starts = boundary0 + slots * PERIOD
    lanes = np.array([sample(time, wave[f"v(lane{i})"], starts + PERIOD / 2) > half for i in range(4)]).T

    # words as captured by rank 1 on each rising ck1g5625 edge
    captured = [(edge, np.array([sample(time, wave[n], edge) > half for n in word_names])) for edge in word_clock]

    # try each slot offset after the launch edge and keep the one most words agree with
    def slots_of(bits):
        return np.array([[bits[i + 4 * m] for i in range(4)] for m in range(4)])

    def score(latency, report=False):
        checked, errors = 0, 0
        for edge, bits in captured:
            first = edge - WORD_PERIOD + latency
            k = int(np.argmin(np.abs(starts - first)))
            if abs(starts[k] - first) > 5e-12 or k + 4 > len(starts):
                continue
            wrong = int(np.sum(lanes[k:k + 4] != slots_of(bits)))
            if report:
                word = "".join(str(int(b)) for b in bits)
                print(f"word captured at {edge * 1e12:7.1f} ps, bits 0..15 {word}: {'ok' if not wrong else f'{wrong} wrong'}",
                      flush=True)
            checked += 1
            errors += wrong
        return checked, errors

    # Take the latency from the second word clock edge, because the first after reset can lie
    # 20 ps off the steady grid at the slow corners.
    if len(captured) < 2:
        raise ValueError("the run holds fewer than two word clock edges")
    launch_edge = captured[1][0] - WORD_PERIOD
    candidates = [start - launch_edge for start in starts if 0 < start - launch_edge < 4 * WORD_PERIOD]
    def badness(value):
        checked, errors = score(value)
        return (errors / (16 * checked) if checked else 1.0, -checked)

    latency = min(candidates, key=badness)
    checked, errors = score(latency, report=True)
    results["ck1g5625_to_lane_ps"] = latency * 1e12
    results["words_checked"] = checked
    results["bit_errors"] = errors
    return results, checked >= 4 and errors == 0


def main():
    parser = argparse.ArgumentParser(description="Check the serializer lanes and timing from a serializer_tb run.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", type=Path, default=None)
    args = parser.parse_args()
    folder = args.dir or ROOT / "build" / "runs" / f"serializer_tb_{args.corner}"
    results, passed = check(folder)
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
