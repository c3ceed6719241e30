"""Tap-path measurement tests"""

import numpy as np
import pytest

from bench import measure, prbs, spice_env, tap_path

UI = tap_path.UI
STEP = 0.25e-12
EDGE = 8e-12
VDD = 0.7
LEVEL = VDD / 2
PS = 1e-12


def nrz(bits, starts, end, edge=EDGE):
    """Time and waveform that takes bits[k] from starts[k], with linear edges centred on the starts."""
    time = np.arange(0, end, STEP)
    levels = VDD * np.asarray(bits, dtype=float)
    knots = np.column_stack((np.asarray(starts) - edge / 2, np.asarray(starts) + edge / 2)).ravel()
    values = np.column_stack((np.concatenate(([levels[0]], levels[:-1])), levels)).ravel()
    return time, np.interp(time, knots, values)


def bit_starts(count, shifts=(0, 0, 0, 0), first=100e-12):
    """Start of each UI, the start of UI k moved by shifts[k % 4]."""
    index = np.arange(count)
    return first + index * UI + np.asarray(shifts)[index % 4]


# narrowest one-UI pulse

def test_narrowest_pulse_known_answer():
    print("one-UI pulses of 37 and 39 ps among longer runs")
    starts = np.array([100, 180, 217, 300, 339, 420]) * PS
    time, wave = nrz([1, 0, 1, 0, 1, 0], starts, 600 * PS)
    width = tap_path.narrowest_pulse(time, wave, LEVEL, 0, 600 * PS, least=2)
    assert width == pytest.approx(37 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("first, second", [(36, 38), (38, 36)])
def test_narrowest_pulse_takes_the_smaller_in_either_order(first, second):
    print(f"pulses of {first} and {second} ps")
    starts = np.array([100, 180, 180 + first, 300, 300 + second, 420]) * PS
    time, wave = nrz([1, 0, 1, 0, 1, 0], starts, 600 * PS)
    assert tap_path.narrowest_pulse(time, wave, LEVEL, 0, 600 * PS, least=2) == pytest.approx(36 * PS, abs=0.05 * PS)


def test_narrow_glitch_counts_as_a_pulse():
    print("a 12 ps glitch is the narrowest pulse")
    starts = np.array([100, 180, 192, 300, 340, 420]) * PS
    time, wave = nrz([1, 0, 1, 0, 1, 0], starts, 600 * PS, edge=4e-12)
    assert tap_path.narrowest_pulse(time, wave, LEVEL, 0, 600 * PS, least=2) == pytest.approx(12 * PS, abs=0.05 * PS)


def test_narrowest_pulse_needs_pulses():
    print("a waveform with no one-UI pulse must fail")
    time, wave = nrz([1, 0, 1], np.array([100, 300, 500]) * PS, 700 * PS)
    with pytest.raises(measure.MeasureError):
        tap_path.narrowest_pulse(time, wave, LEVEL, 0, 700 * PS)


# drive skew

def complementary(skew_rise, skew_fall, count=64):
    """drive_p on PRBS7 and drive_n its complement, crossing skew_rise after drive_p's rises and
    skew_fall after its falls."""
    bits = prbs.prbs7(count)
    starts = bit_starts(count)
    time, true = nrz(bits, starts, starts[-1] + 2 * UI)
    rising = np.concatenate(([False], np.diff(bits) > 0))
    moved = starts + np.where(rising, skew_rise, skew_fall)
    _, complement = nrz(1 - bits, moved, starts[-1] + 2 * UI)
    return time, true, complement


def test_skew_known_answer_and_sign():
    print("drive_n 1.5 ps late on every crossing gives -1.5 ps")
    time, true, complement = complementary(1.5 * PS, 1.5 * PS)
    skew = tap_path.drive_skew(time, true, complement, LEVEL, 200 * PS, time[-1] - UI)
    assert skew == pytest.approx(-1.5 * PS, abs=0.02 * PS)


@pytest.mark.parametrize("rise, fall", [(1.0, -2.5), (-2.5, 1.0)])
def test_skew_takes_the_larger_in_either_order(rise, fall):
    print(f"skews of {rise} and {fall} ps on the two edges")
    time, true, complement = complementary(rise * PS, fall * PS)
    skew = tap_path.drive_skew(time, true, complement, LEVEL, 200 * PS, time[-1] - UI)
    assert skew == pytest.approx(2.5 * PS, abs=0.02 * PS)


def test_skew_refuses_a_complement_of_the_same_sign():
    print("drive_n that follows drive_p instead of its complement must fail")
    time, true, _ = complementary(0, 0)
    with pytest.raises(measure.MeasureError):
        tap_path.drive_skew(time, true, true.copy(), LEVEL, 200 * PS, time[-1] - UI)


def test_skew_refuses_a_still_complement():
    print("drive_n that never moves must fail")
    time, true, _ = complementary(0, 0)
    with pytest.raises(measure.MeasureError):
        tap_path.drive_skew(time, true, np.zeros_like(true), LEVEL, 200 * PS, time[-1] - UI)


# window spread

def windowed(shifts, count=200):
    bits = prbs.prbs7(count)
    starts = bit_starts(count, np.asarray(shifts) * PS)
    return nrz(bits, starts, starts[-1] + 2 * UI)


def test_window_spread_known_answer():
    print("UI 2 starts 3 ps late: windows of 40, 43, 37 and 40 ps")
    time, wave = windowed([0, 0, 3, 0])
    spread = tap_path.window_spread(time, wave, LEVEL, 100 * PS, 200 * PS, time[-1] - UI)
    assert spread == pytest.approx(6 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("shifts", [[0, 1, 0, 0], [0, 0, 0, 1]])
def test_window_spread_in_either_window(shifts):
    print(f"one window boundary 1 ps late: {shifts}")
    time, wave = windowed(shifts)
    spread = tap_path.window_spread(time, wave, LEVEL, 100 * PS, 200 * PS, time[-1] - UI)
    assert spread == pytest.approx(2 * PS, abs=0.05 * PS)


def test_window_spread_zero_on_an_even_grid():
    print("an even grid has no spread")
    time, wave = windowed([0, 0, 0, 0])
    assert tap_path.window_spread(time, wave, LEVEL, 100 * PS, 200 * PS, time[-1] - UI) == pytest.approx(0, abs=0.05 * PS)


def test_window_spread_needs_every_window():
    print("a pattern with no one-UI pulse in some window must fail")
    bits = np.tile([1, 1, 0, 1], 40)
    starts = bit_starts(bits.size)
    time, wave = nrz(bits, starts, starts[-1] + 2 * UI)
    with pytest.raises(measure.MeasureError):
        tap_path.window_spread(time, wave, LEVEL, 100 * PS, 200 * PS, time[-1] - UI)


# retiming slack

def test_stable_slack_known_answer():
    print("changes 40 ps before the open and 30 ps after the close")
    changes = np.array([60, 170, 220, 330]) * PS
    opens, closes = np.array([100, 260]) * PS, np.array([140, 300]) * PS
    setups, holds = tap_path.stable_slack(changes, opens, closes)
    assert min(setups) == pytest.approx(40 * PS)
    assert min(holds) == pytest.approx(30 * PS)


@pytest.mark.parametrize("early, late", [(10, 25), (25, 10)])
def test_stable_slack_takes_the_worst_in_either_order(early, late):
    print(f"setups of {early} and {late} ps")
    opens, closes = np.array([100, 260]) * PS, np.array([140, 300]) * PS
    changes = np.array([100 - early, 260 - late]) * PS
    setups, _ = tap_path.stable_slack(changes, opens, closes)
    assert min(setups) == pytest.approx(10 * PS)


def test_change_inside_the_window_is_negative():
    print("a change 5 ps after the open is a setup slack of -5 ps, 5 ps before the close a hold of -5 ps")
    opens, closes = np.array([100, 260]) * PS, np.array([140, 300]) * PS
    setups, holds = tap_path.stable_slack(np.array([105, 295]) * PS, opens, closes)
    assert min(setups) == pytest.approx(-5 * PS)
    assert min(holds) == pytest.approx(-5 * PS)


def test_latch_slack_against_the_closing_edge():
    print("latch closing every 160 ps: data 15 ps after one close and 10 ps before the next")
    starts = np.array([0, 80, 160, 240, 320, 400, 480, 560, 640, 720]) * PS
    time, clock_wave = nrz([1, 0, 1, 0, 1, 0, 1, 0, 1, 0], starts, 800 * PS, edge=4e-12)
    _, data = nrz([0, 1, 0], np.array([0, 255, 390]) * PS, 800 * PS, edge=4e-12)
    setups, holds = tap_path.latch_slack(time, data, clock_wave, LEVEL, 50 * PS, 790 * PS)
    assert min(holds) == pytest.approx(15 * PS, abs=0.05 * PS)
    assert min(setups) == pytest.approx(10 * PS, abs=0.05 * PS)


def test_window_that_never_closes_fails():
    print("an opening phase with no closing fall must fail")
    starts = np.array([0, 100, 260, 420]) * PS
    time, opening = nrz([0, 1, 0, 1], starts, 600 * PS)
    closing = np.full_like(opening, VDD)
    with pytest.raises(measure.MeasureError):
        tap_path.window_slack(time, opening, opening, closing, LEVEL, 50 * PS, 590 * PS)


# bits

def test_align_finds_inverted_bits_and_one_error():
    print("complement line with one flipped bit")
    bits = prbs.prbs7(160)
    bit_times = 100 * PS + np.arange(bits.size) * UI
    latency = 7 * UI + 13 * PS
    received = 1 - bits
    received[50] ^= 1
    time, wave = nrz(received, bit_times + latency, bit_times[-1] + latency + 2 * UI)
    decisions, centers = tap_path.decide(time, wave, LEVEL, bit_times[20] + latency, bit_times[140] + latency)
    errors, delay = tap_path.align(decisions, centers, bits, bit_times, invert=True)
    assert errors == 1
    assert delay == pytest.approx(latency + UI / 2, abs=1 * PS)
    errors, _ = tap_path.align(decisions, centers, bits, bit_times, invert=False)
    assert errors > 40


# structure and deck

def test_ffe_structure_of_the_block():
    print("reading the latches and mux4s of spice/ffe_mux.sp")
    latches, muxes = tap_path.ffe_structure(tap_path.FFE_MUX.read_text())
    assert len(latches) == 26 and len(muxes) == 6
    names = {name: (inputs, y) for name, inputs, y in muxes}
    assert names["xmux_pre_b"][0] == ["pre_lane1_b", "pre_lane2_b", "pre_lane3_b", "pre_lane0_b"]
    assert names["xmux_post"][0] == ["post_lane3", "post_lane0", "post_lane1", "post_lane2"]


def test_ffe_structure_refuses_a_miswired_mux():
    print("a mux4 with its phases out of order must fail")
    text = "xmux_main a b c d cb90 cb0 cb180 cb270 y vdd vss mux4\nxl d ck q qb vdd vss retime_latch\n"
    with pytest.raises(ValueError):
        tap_path.ffe_structure(text)


def test_dummy_latches_are_left_out():
    print("a latch with its input on a rail is a clock load, not a retiming latch")
    text = ("xdummy vss cb90 dq dqb vdd vss retime_latch\nxl lane0 cb0 q qb vdd vss retime_latch\n"
            "xmux_main a b c d cb0 cb90 cb180 cb270 y vdd vss mux4\n")
    latches, _ = tap_path.ffe_structure(text)
    assert [latch[0] for latch in latches] == ["xl"]


def test_lane_arrival_moves_the_lanes(tmp_path):
    print("a later lane arrival moves every lane change by the same time")
    early = tap_path.lane_change_time("tt", 100e-12)
    late = tap_path.lane_change_time("tt", 130e-12)
    assert late - early == pytest.approx(30e-12)
    assert tap_path.lane_change_time("ss_hot") - tap_path.lane_change_time("tt") == pytest.approx(27e-12)
    text = tap_path.deck_text("tt", tmp_path / "h", tmp_path / "n", tmp_path / "d", [], 130e-12)
    assert "changing 130 ps after the cb0 rise" in text


def test_lane_pwl_changes_a_cycle_apart():
    print("lane PWL: changes at the first change plus whole cycles, with the given edge")
    text = tap_path.lane_pwl([0, 1, 1, 0], 500e-12)
    assert text == "0 0 655.0p 0 665.0p {vdd} 975.0p {vdd} 985.0p 0"


def test_deck_ties_selects_and_codes(tmp_path):
    print("tap-path deck at ss_hot")
    latches, muxes = tap_path.ffe_structure(tap_path.FFE_MUX.read_text())
    text = tap_path.deck_text("ss_hot", tmp_path / "h", tmp_path / "n", tmp_path / "d",
                              tap_path.probes(latches, muxes))
    driver_line = next(line for line in text.splitlines() if line.startswith("Xdrv "))
    nodes = driver_line.split()
    selects = nodes[13:73]
    assert selects[:8] == ["vss", "vdd"] * 4 and selects[8:24] == ["vdd", "vss"] * 8
    assert set(selects[24:]) == {"vss"}
    # ss_hot codes 79 (1001111) and 74 (1001010), MSB first
    assert tap_path.CODES["ss_hot"] == (79, 74)
    assert nodes[73:87] == ["vdd", "vss", "vss", "vdd", "vdd", "vdd", "vdd",
                            "vdd", "vss", "vss", "vdd", "vss", "vdd", "vss"]
    assert nodes[-1] == "driver_grouped"
    assert "v(xdrv.xs0_pre.drive_n)" in text and "v(xffe.main_lane2_b)" in text


def test_unknown_corner_has_no_deck(tmp_path):
    print("a corner without slice codes must fail")
    with pytest.raises(ValueError):
        tap_path.deck_text("nokit", tmp_path / "h", tmp_path / "n", tmp_path / "d", [])


def test_missing_netlist_folder_fails(tmp_path):
    print("an empty netlist folder must fail")
    with pytest.raises(FileNotFoundError):
        tap_path.leaf_netlist(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    print("a garbled waveform file must fail")
    path = tmp_path / "tap_path.dat"
    path.write_text("time v(cb0)\n0 0.1\n1e-12 zz\n2e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        tap_path.read_waves(path, ["v(cb0)"])


def test_short_run_fails(tmp_path):
    print("a run that stopped early must fail")
    path = tmp_path / "tap_path.dat"
    path.write_text("time v(cb0)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        tap_path.read_waves(path, ["v(cb0)"])


def test_budgets_are_judged():
    print("a figure over its budget is a miss")
    figures = {"pulse_min_ps": 35.0, "drive_skew_ps": 2.4, "window_spread_ps": 1.0,
               "retime_setup_slack_ps": 10.0, "retime_hold_slack_ps": -1.0}
    found = tap_path.misses(figures)
    assert len(found) == 2 and "skew" in found[0] and "hold" in found[1]
    assert spice_env.corners()["ss_hot"]["vdd"] == pytest.approx(0.665)
