"""Lane deck tests"""

import math

import numpy as np
import pytest

from bench import lane_deck, measure, prbs
from model import sampling

UI = measure.UI
REQUIRED_BITS = 127
BIT_MARGIN = 8

# Latest corner's latency to the pad (ff_cold, CI run on a15955c, transistors), the pad's sample
# within a UI of the bit start, and the channel's flight from pad to receiver sample (transistor lane
# at tt, 11.6 ns). The channel does not scale with the corner.
WORST_LATENCY_UI = 37.51
SAMPLE_UI = 1.0
FLIGHT_UI = 28.725


def compared_bits(stop, origin, latest):
    """Bits that measure_lane compares in a run to stop whose first launch is at origin and whose
    later end samples bit 0 latest after it."""
    last_time = stop - UI / 2 - sampling.END_MARGIN_UI * UI - latest - origin
    return math.floor(last_time / UI) - sampling.WORD_BITS + 1


def latest_origin():
    """The latest first launch that launch_edges accepts."""
    return lane_deck.launch_estimates()[0] + lane_deck.LAUNCH_MARGIN


def test_compared_bits_of_the_ci_lane():
    print("counting the compared bits of the 12.9 ns lane at tt in the CI run on 266411b")
    assert compared_bits(12.9e-9, 0.870e-9, 65.8 * UI) == 218
    assert compared_bits(12.9e-9, 0.870e-9, 66.8 * UI) == 217
    assert compared_bits(6.25e-9, 0.870e-9, 65.8 * UI) < REQUIRED_BITS


def test_stop_leaves_the_compared_bits_at_the_latest_corner():
    origin = latest_origin()
    latest = (WORST_LATENCY_UI + SAMPLE_UI + FLIGHT_UI) * UI
    count = compared_bits(lane_deck.STOP_TIME, origin, latest)
    print(f"{count} bits compared at a {lane_deck.STOP_TIME * 1e9:g} ns stop, first launch at "
          f"{origin * 1e9:.3f} ns, receiver sample {latest / UI:.2f} UI after it")
    assert count >= REQUIRED_BITS + BIT_MARGIN


def test_stop_covers_the_alignment_search():
    print("checking that the stop covers measure_lane's delay search over the aligned bits")
    last_aligned = sampling.WORD_BITS + measure.ALIGN_BITS - 1
    reach = latest_origin() + (last_aligned + measure.MAX_DELAY_UI) * UI
    assert reach <= lane_deck.STOP_TIME
    assert lane_deck.launch_estimates()[-1] > lane_deck.STOP_TIME


def ramps(time, starts, levels, before, edge):
    """Levels that change at each start with a linear edge centred on it."""
    previous = np.concatenate(([before], levels[:-1]))
    knots = np.column_stack((starts - edge / 2, starts + edge / 2)).ravel()
    return np.interp(time, knots, np.column_stack((previous, levels)).ravel())


def test_measure_lane_at_the_stop():
    print("measuring a synthetic lane at the latest corner's launch, latency and flight, cut at the stop")
    step = lane_deck.MAX_STEP
    time = np.arange(0, lane_deck.STOP_TIME + step / 2, step)
    estimates = lane_deck.launch_estimates()
    words = prbs.words(estimates.size)

    # Launch clock 1 ps inside the margin, word clock high for half its period
    edges = estimates + lane_deck.LAUNCH_MARGIN - 1e-12
    starts = np.column_stack((edges, edges + 8 * UI)).ravel()
    clock = ramps(time, starts, np.tile([0.7, 0.0], edges.size), 0.0, 10e-12)

    # Pad from the first launch on, receiver after the flight at half the swing
    bits = words.ravel()
    bit_starts = edges[0] + WORST_LATENCY_UI * UI + UI * np.arange(bits.size)
    pad = ramps(time, bit_starts, 0.2 * (2 * bits - 1.0), -0.2, 10e-12)
    receiver = 0.5 * np.interp(time - FLIGHT_UI * UI, time, pad, left=-0.2)
    power = np.full(time.size, 5e-3)

    figures = measure.measure_lane(time, pad, receiver, clock, power, 0.35, estimates, lane_deck.LAUNCH_MARGIN,
                                   words)
    latest = (WORST_LATENCY_UI + SAMPLE_UI + FLIGHT_UI) * UI
    assert figures["bit_errors"] == 0
    assert figures["latency_ui"] == pytest.approx(WORST_LATENCY_UI, abs=0.01)
    assert figures["bits_compared"] >= compared_bits(lane_deck.STOP_TIME, edges[0], latest)
    assert figures["bits_compared"] >= REQUIRED_BITS + BIT_MARGIN
    print(f"{figures['bits_compared']} bits compared, bits {figures['first_bit']} to {figures['last_bit']}")


def test_launch_cells_fit_their_instances(tmp_path):
    print("writing a lane deck and checking each launch cell's ports against its instance lines")
    deck, _, _ = lane_deck.write_deck(tmp_path, "tt", tmp_path / "h.spice", tmp_path / "n.spice", pre=1, post=8,
                                      codes=(52, 50))
    cells = (tmp_path / "kit_cells.spice").read_text()
    assert f".include {tmp_path / 'kit_cells.spice'}" in deck.read_text()
    assert "parasitic networks reduced" in cells.splitlines()[0]
    assert "PM_" not in cells and "\nx" not in cells.lower()

    # Ports of each cell against the nets that the first flip-flop and the first buffer join
    ports = {line.split()[1]: line.split()[2:] for line in cells.splitlines() if line.startswith(".subckt")}
    lines = deck.read_text().splitlines()
    flop = next(line for line in lines if line.startswith("Xflop0 ")).split()
    buffer = next(line for line in lines if line.startswith("Xtree0 ")).split()
    assert dict(zip(ports[lane_deck.KIT_FLOP], flop[1:-1])) == \
        {"VSS": "vss", "VDD": "vdd_logic", "CLK": "ffclk", "D": "d0", "QN": "word0"}
    assert dict(zip(ports[lane_deck.KIT_BUFFER], buffer[1:-1])) == \
        {"VSS": "vss", "VDD": "vdd_logic", "A": "ck1g5625", "Y": "tree1"}
