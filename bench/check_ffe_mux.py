"""Check mux outputs against the PRBS7 bit stream"""

import argparse
import sys

import numpy as np

UI = 40e-12


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def crossings(time, voltage, level):
    """Times where the waveform crosses level, and the sign of each crossing."""
    above = voltage > level
    index = np.where(above[1:] != above[:-1])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def edge_times(time, voltage, vdd):
    """20 to 80 % times of every full edge."""
    low, sign_low = crossings(time, voltage, 0.2 * vdd)
    high, _ = crossings(time, voltage, 0.8 * vdd)
    rise, fall = [], []
    for start, sign in zip(low, sign_low):
        if sign > 0:
            later = high[high > start]
            if len(later):
                rise.append(later[0] - start)
    for start, sign in zip(*crossings(time, voltage, 0.8 * vdd)):
        if sign < 0:
            later = low[low > start]
            if len(later):
                fall.append(later[0] - start)
    return np.array(rise), np.array(fall)


def check_output(name, time, voltage, bits, offset, vdd, first_ui, last_ui, shift=None):
    # find the delay from the window edge to the mid-swing crossing
    edges, _ = crossings(time, voltage, vdd / 2)
    edges = edges[(edges > first_ui * UI) & (edges < last_ui * UI)]
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / UI)))
    delay = (angle % (2 * np.pi)) / (2 * np.pi) * UI

    # take the gate delay to lie between half a UI and one and a half UI
    if delay < UI / 2:
        delay += UI

    # sample the middle of each UI and take the eye margin over its central half
    uis = np.arange(first_ui, last_ui)
    centre = uis * UI + delay + UI / 2
    sampled = (np.interp(centre, time, voltage) > vdd / 2).astype(int)
    margin = []
    for t in centre:
        window = (time > t - UI / 4) & (time < t + UI / 4)
        segment = np.concatenate([voltage[window], np.interp([t - UI / 4, t + UI / 4], time, voltage)])
        level = np.interp(t, time, voltage) > vdd / 2
        margin.append(np.min(segment - vdd / 2) if level else np.min(vdd / 2 - segment))

    # align the stream once on the first output, then hold every other output to it
    if shift is None:
        scores = [np.sum(sampled == bits[uis - s + offset]) if np.all(uis - s + offset >= 0) else -1
                  for s in range(0, first_ui + 1)]
        shift = int(np.argmax(scores))
    expected = bits[uis - shift + offset]
    errors = int(np.sum(sampled != expected))
    rise, fall = edge_times(time, voltage, vdd)
    print(f"{name}: {len(uis)} UI, {errors} errors, delay {delay * 1e12:.1f} ps after the window edge, "
          f"eye margin {min(margin) * 1e3:.0f} mV, edges {np.median(rise) * 1e12:.1f}/{np.median(fall) * 1e12:.1f} ps "
          f"rise/fall, latency {shift} UI", flush=True)
    return errors, shift, delay, min(margin)


def switched_capacitance(time, voltage, current, vdd, start):
    """Charge the source delivers on rising edges, per edge and per volt."""
    keep = time > start
    time, voltage, current = time[keep], voltage[keep], current[keep]
    _, sign = crossings(time, voltage, vdd / 2)
    delivered = np.clip(-current, 0, None)
    charge = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(time))
    return charge / max(np.sum(sign > 0), 1) / vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file, time and value column pairs")
    parser.add_argument("--columns", required=True, help="comma list naming the wrdata vectors in order")
    parser.add_argument("--outputs", required=True, help="name:offset list, offset +1 for bit n+1")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--first-ui", type=int, default=24)
    parser.add_argument("--last-ui", type=int, default=96)
    parser.add_argument("--loads", default="", help="node:current list for the switched capacitance of each source")
    parser.add_argument("--min-margin", type=float, default=0.1, help="least eye margin as a fraction of vdd")
    args = parser.parse_args()

    data = np.loadtxt(args.data)
    names = args.columns.split(",")
    time = data[:, 0]
    bits = prbs7(args.last_ui + 8)
    shift = None
    failed = False
    for item in args.outputs.split(","):
        name, offset = item.split(":")
        voltage = data[:, 2 * names.index(name) + 1]
        errors, shift, _, margin = check_output(name, time, voltage, bits, int(offset), args.vdd,
                                                args.first_ui, args.last_ui, shift)
        failed |= errors > 0 or margin < args.min_margin * args.vdd
    for item in filter(None, args.loads.split(",")):
        node, current = item.split(":")
        value = switched_capacitance(time, data[:, 2 * names.index(node) + 1], data[:, 2 * names.index(current) + 1],
                                     args.vdd, args.first_ui * UI)
        print(f"{node}: {value * 1e15:.2f} fF switched per rising edge", flush=True)
    print("FAIL" if failed else "PASS", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
