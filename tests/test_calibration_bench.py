"""Calibration testbench tests"""

import time
from pathlib import Path
from threading import Lock

import numpy as np
import pytest

from bench import calibration, link_setup, measure
from bench.logic import calibrate as logic_calibration
from deck_text import undriven
from model import calibration as model

TARGET = 1.0 / calibration.TARGET_OHM
VDD = 0.7
PS = 1e-12


def linear_leg(weak, strong):
    """A leg rising linearly from weak to strong times the target conductance."""
    return np.linspace(weak, strong, calibration.CODES) * TARGET


# range margins

def test_margins_known_answer():
    print("a leg from 0.6 to 1.7 times the target has 40 % and 70 % margins")
    weak, strong = calibration.range_margins(linear_leg(0.6, 1.7))
    assert weak == pytest.approx(40.0)
    assert strong == pytest.approx(70.0)


def test_margins_sign_outside_the_range():
    print("a leg that is too strong at its weakest code has a negative weak margin")
    weak, strong = calibration.range_margins(linear_leg(1.1, 2.2))
    assert weak == pytest.approx(-10.0)
    assert strong == pytest.approx(120.0)
    print("a leg that is too weak at its strongest code has a negative strong margin")
    weak, strong = calibration.range_margins(linear_leg(0.5, 0.95))
    assert weak == pytest.approx(50.0)
    assert strong == pytest.approx(-5.0)


@pytest.mark.parametrize("values", [np.ones(127) * TARGET, np.full(128, np.nan), -linear_leg(0.6, 1.7)])
def test_margins_refuse_a_garbled_leg(values):
    print("a short, unfinished or negative leg must fail")
    with pytest.raises(measure.MeasureError):
        calibration.range_margins(values)


# largest step

@pytest.mark.parametrize("where", [5, 120])
def test_largest_step_takes_the_larger_wherever_it_is(where):
    print(f"steps of 1 % with one of 1.4 % after code {where}")
    steps = np.full(calibration.CODES - 1, 0.01 * TARGET)
    steps[where] = 0.014 * TARGET
    leg = 0.6 * TARGET + np.concatenate(([0.0], np.cumsum(steps)))
    assert calibration.largest_step_pct(leg) == pytest.approx(1.4)
    assert calibration.monotonic(leg)


def test_a_falling_step_is_not_monotonic():
    print("a leg that falls once is not monotonic")
    leg = linear_leg(0.6, 1.7)
    leg[64] = leg[62]
    assert not calibration.monotonic(leg)


# nearest code

@pytest.mark.parametrize("target, code", [(1.0, 40), (0.995, 39), (1.004, 40), (0.6, 0), (5.0, 127)])
def test_nearest_code(target, code):
    print(f"target {target} on a leg that crosses 1.0 at code 40")
    leg = 1.0 + 0.01 * (np.arange(calibration.CODES) - 40)
    assert calibration.nearest_code(leg, target) == code


def test_balance_codes_follow_replica_a_and_the_pull_up():
    print("replica A balances where the pull-up leg is a third of Rref; the pull-down follows the pull-up")
    pu = linear_leg(0.6, 1.7)
    pd = linear_leg(0.5, 1.5)
    node_a = model.replica_a(pu, calibration.RREF_OHM, VDD)
    pu_code, pd_code = calibration.balance_codes(pu, pd, node_a, VDD)
    assert pu_code == int(np.argmin(np.abs(pu - TARGET)))
    assert pd_code == int(np.argmin(np.abs(pd - pu[pu_code])))
    assert pd_code > pu_code


# votes

def comparisons(decisions):
    return [{"pulldown": pulldown, "swap": swap, "decision": decision}
            for (pulldown, swap), decision in zip(calibration.SEQUENCE, decisions)]


def test_votes_invert_the_swapped_decision_back():
    print("a pull-up node above its reference: 1 unswapped, 0 swapped, two votes too strong")
    votes = calibration.leg_votes(comparisons([1, 0, 1, 0]))
    assert votes == {"pull_up": 2, "pull_down": 0}
    print("a pull-down node below its reference: 0 unswapped, 1 swapped, two votes too strong")
    votes = calibration.leg_votes(comparisons([0, 1, 0, 1]))
    assert votes == {"pull_up": 0, "pull_down": 2}


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0], [0, 0, 1, 1]])
def test_votes_of_a_decision_that_ignores_the_swap(decisions):
    print(f"decisions {decisions}: an offset larger than the input gives one vote each")
    assert calibration.leg_votes(comparisons(decisions)) == {"pull_up": 1, "pull_down": 1}


def test_votes_refuse_a_missing_or_garbled_comparison():
    print("a missing swap state, a repeated one or a decision of 2 must fail")
    with pytest.raises(measure.MeasureError):
        calibration.leg_votes(comparisons([1, 0, 1]))
    with pytest.raises(measure.MeasureError):
        calibration.leg_votes(comparisons([1, 0, 1, 0]) + comparisons([1]))
    with pytest.raises(measure.MeasureError):
        calibration.leg_votes(comparisons([1, 2, 1, 0]))


# offset from a ramp

@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_ramp_offset_known_answer_and_sign(offset):
    print(f"a comparator with {offset} mV of offset on a ramp of 0.1 mV steps")
    ramp = np.round(np.arange(-1.5, 1.5001, 0.1), 6)
    decisions = [model.comparator(x * 1e-3, 0.0, offset * 1e-3) for x in ramp]
    assert calibration.ramp_offset_mv(ramp, decisions) == pytest.approx(offset, abs=0.051)
    print("the same ramp run downward")
    assert calibration.ramp_offset_mv(ramp[::-1], decisions[::-1]) == pytest.approx(offset, abs=0.051)


def test_ramp_offset_of_a_centred_comparator_is_a_plain_zero():
    print("a comparator with no offset on the bench's own ramp gives 0, not -0 or -1e-16")
    ramp = np.array(calibration.ramp_points())
    offset = calibration.ramp_offset_mv(ramp, (ramp > 0).astype(int))
    assert offset == 0.0 and str(offset) == "0.0"


@pytest.mark.parametrize("offset, edge, width", [(0.03, -0.04, 0.04), (-0.03, 0.04, 0.04), (0.2, -0.22, 0.16),
                                                 (-1.2, 1.25, 0.5)])
def test_ramp_edge_and_its_resolution_on_the_bench_ramp(offset, edge, width):
    print(f"{offset} mV of offset: the edge lies at {edge} mV, between two points {width} mV apart")
    ramp = np.array(calibration.ramp_points())
    decisions = [model.comparator(x * 1e-3, 0.0, offset * 1e-3) for x in ramp]
    assert calibration.ramp_edge_mv(ramp, decisions) == pytest.approx((edge, width))
    assert calibration.ramp_edge_mv(ramp[::-1], decisions[::-1]) == pytest.approx((edge, width))


def test_ramp_resolution_of_mixed_decisions_is_their_band():
    print("decisions that change three times between -0.2 and 0.2 mV leave a 0.2 mV band")
    assert calibration.ramp_edge_mv([-0.4, -0.2, 0.0, 0.2, 0.4], [0, 1, 0, 1, 1]) == pytest.approx((-0.1, 0.2))


def test_bench_ramp_is_fine_near_zero_and_symmetric():
    print("the offset ramp rises, mirrors about zero, steps 0.04 mV near zero and reaches 1.5 mV")
    ramp = np.array(calibration.ramp_points())
    assert np.all(np.diff(ramp) > 0)
    assert ramp == pytest.approx(-ramp[::-1])
    assert np.min(np.diff(ramp)) == pytest.approx(0.04)
    assert ramp[-1] == pytest.approx(1.5) and 0.0 not in ramp


def test_ramp_offset_takes_the_middle_of_mixed_decisions():
    print("decisions that change three times between -0.2 and 0.2 mV give the middle of -0.2 and 0")
    ramp = np.array([-0.4, -0.2, 0.0, 0.2, 0.4])
    assert calibration.ramp_offset_mv(ramp, [0, 1, 0, 1, 1]) == pytest.approx(0.1)


def test_ramp_offset_refuses_a_ramp_that_misses_the_threshold():
    print("a ramp with one kind of decision, mixed decisions over 2 mV, or a short ramp must fail")
    ramp = np.arange(-1.0, 1.01, 0.5)
    with pytest.raises(measure.MeasureError):
        calibration.ramp_offset_mv(ramp, [1, 1, 1, 1, 1])
    with pytest.raises(measure.MeasureError):
        calibration.ramp_offset_mv(ramp, [1, 0, 1, 0, 0])
    with pytest.raises(measure.MeasureError):
        calibration.ramp_offset_mv(ramp, [0, 1, 1])
    with pytest.raises(measure.MeasureError):
        calibration.ramp_offset_mv(ramp, [0, 0, 2, 1, 1])
    with pytest.raises(measure.MeasureError):
        calibration.ramp_edge_mv([-1.0, np.nan, 0.0, 0.5, 1.0], [0, 0, 1, 1, 1])


# planted offset

@pytest.mark.parametrize("planted", [3.0, -3.0])
def test_planted_pair_that_cancels_has_no_fault(planted):
    print(f"{planted} mV planted: edges at {-planted} and {planted} mV balance at zero")
    assert calibration.planted_verdict(-planted + 0.05, planted + 0.05, 0.1, planted) == []


def test_planted_pair_without_the_swap_inverted_is_a_fault():
    print("both edges on the same side, as when the swapped decision is not inverted back")
    faults = calibration.planted_verdict(-3.0, -3.0, 0.1, 3.0)
    assert any("swapped edge" in fault for fault in faults)
    assert any("balances" in fault for fault in faults)


@pytest.mark.parametrize("unswapped, swapped", [(-2.75, 3.0), (-3.0, 2.75)])
def test_planted_pair_off_zero_by_more_than_the_resolution_is_a_fault(unswapped, swapped):
    print(f"edges {unswapped} and {swapped} mV balance 0.125 mV off zero, over a 0.1 mV resolution")
    faults = calibration.planted_verdict(unswapped, swapped, 0.1, 3.0)
    assert len(faults) == 1 and "balances" in faults[0]
    print("the same edges within a 0.15 mV resolution")
    assert calibration.planted_verdict(unswapped, swapped, 0.15, 3.0) == []


def test_planted_pair_whose_edges_moved_too_little_is_a_fault():
    print("edges that moved 1 mV for a 3 mV plant, as when the plant sits in front of the swap")
    faults = calibration.planted_verdict(-1.0, 1.0, 0.1, 3.0)
    assert len(faults) == 2


@pytest.mark.parametrize("values", [(np.nan, 3.0, 0.1, 3.0), (-3.0, 3.0, 0.0, 3.0), (-3.0, 3.0, 0.1, 0.0)])
def test_planted_verdict_refuses_a_garbled_case(values):
    print(f"a planted case of {values} must fail")
    with pytest.raises(measure.MeasureError):
        calibration.planted_verdict(*values)


def test_planted_ramps_straddle_both_edges_half_a_step_off():
    print("each swap state ramps 8 points about -3 and 8 about +3 mV, none on an edge")
    points = np.array(calibration.planted_points(3.0))
    assert np.all(np.diff(points) > 0) and points.size == 2 * calibration.PLANTED_POINTS
    for edge in (-3.0, 3.0):
        near = points[np.abs(points - edge) < 0.5]
        assert near.size == calibration.PLANTED_POINTS
        assert np.min(np.abs(near - edge)) == pytest.approx(calibration.PLANTED_STEP_MV / 2)
    schedule, ramps = calibration.planted_schedule(3.0)
    assert [schedule[index] for index in ramps[0]] == [(0, value) for value in points]
    assert [schedule[index] for index in ramps[1]] == [(1, value) for value in points]


def decide(difference_mv, swap, offset_mv):
    """The model's decision with the inputs a - b swapped or not."""
    return model.comparator(*model.input_swap(difference_mv * 1e-3, 0.0, swap), offset_mv * 1e-3)


def planted_level(fraction, schedule, ramps, decided):
    ramp = np.array([value for _, value in schedule])
    unswapped, first = calibration.ramp_edge_mv(ramp[ramps[0]], decided[ramps[0]])
    swapped, second = calibration.ramp_edge_mv(ramp[ramps[1]], 1 - decided[ramps[1]])
    return {"fraction": fraction, "unswapped_edge_mv": unswapped, "swapped_edge_mv": swapped,
            "balance_mv": (unswapped + swapped) / 2, "resolution_mv": max(first, second),
            "faults": calibration.planted_verdict(unswapped, swapped, max(first, second))}


def test_planted_figures_from_model_decisions():
    print("the model comparator with 3 mV at 3/4 VDD and 2.95 mV at VDD/2: both pairs cancel")
    schedule, ramps = calibration.planted_schedule(3.0)
    levels = []
    for fraction, offset in zip(calibration.INPUT_LEVELS, (3.0, 2.95)):
        decided = np.array([decide(value, swap, offset) for swap, value in schedule])
        levels.append(planted_level(fraction, schedule, ramps, decided))
    values = calibration.planted_figures({"planted_mv": 3.0, "levels": levels})
    assert values["planted_unswapped_edge_high_mv"] == pytest.approx(-3.0)
    assert values["planted_swapped_edge_high_mv"] == pytest.approx(3.0)
    assert values["planted_unswapped_edge_mid_mv"] == pytest.approx(-2.9)
    assert values["planted_swapped_edge_mid_mv"] == pytest.approx(2.9)
    assert values["planted_balance_mid_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["planted_resolution_mv"] == pytest.approx(0.1)
    assert values["planted_pairs_not_cancelled"] == 0


def test_planted_pair_that_ignores_the_swap_fails():
    print("a comparator whose decision ignores the swap state gives swapped votes that fall with a - b")
    schedule, ramps = calibration.planted_schedule(3.0)
    decided = np.array([decide(value, 0, 3.0) for _, value in schedule])
    with pytest.raises(measure.MeasureError):
        planted_level(calibration.FRACTION_HIGH, schedule, ramps, decided)


def test_planted_figures_count_each_level_that_does_not_cancel():
    print("one level whose swapped edge stays put is counted, in either order")
    levels = [{"fraction": calibration.FRACTION_HIGH, "unswapped_edge_mv": -3.0, "swapped_edge_mv": 3.0,
               "balance_mv": 0.0, "resolution_mv": 0.1, "faults": []},
              {"fraction": calibration.FRACTION_MID, "unswapped_edge_mv": -3.0, "swapped_edge_mv": -0.5,
               "balance_mv": -1.75, "resolution_mv": 0.3, "faults": ["the swapped edge"]}]
    for order in (levels, levels[::-1]):
        values = calibration.planted_figures({"planted_mv": 3.0, "levels": order})
        assert values["planted_pairs_not_cancelled"] == 1
        assert values["planted_resolution_mv"] == pytest.approx(0.3)
        assert values["planted_balance_mid_mv"] == pytest.approx(-1.75)


# waveform sampling

def test_staircase_samples_each_step():
    print("a staircase of four 1 ns steps is read at the end of each")
    time = np.arange(0, 4e-9 + 1e-12, 1e-12)
    values = np.floor(time / 1e-9) * 10.0
    assert calibration.staircase(time, values, count=4) == pytest.approx([0, 10, 20, 30])


def test_staircase_refuses_a_short_run():
    print("a run that stops before the last step must fail")
    time = np.arange(0, 3.5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        calibration.staircase(time, time, count=4)


def test_levels_read_logic_levels_and_refuse_a_middle_value():
    print("0.7 and 0 V read as 1 and 0; 0.35 V and a sample past the run must fail")
    time = np.array([0.0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 3e-9])
    wave = np.array([0.7, 0.7, 0.0, 0.0, 0.35, 0.35])
    assert calibration.logic_levels(time, wave, [0.5e-9, 1.5e-9], VDD).tolist() == [1, 0]
    with pytest.raises(measure.MeasureError):
        calibration.logic_levels(time, wave, [2.5e-9], VDD)
    with pytest.raises(measure.MeasureError):
        calibration.logic_levels(time, wave, [4e-9], VDD)


def latch_outputs(delays, period=1.28e-9, first=0.5e-9):
    """Latch outputs that part linearly over 20 ps, delays after each clock rise, and rejoin later."""
    time = np.arange(0, first + len(delays) * period + 1e-9, 0.5 * PS)
    out_p = np.full(time.size, VDD)
    out_n = np.full(time.size, VDD)
    rises = first + np.arange(len(delays)) * period
    for rise, delay in zip(rises, delays):
        if delay is None:
            continue
        window = (time >= rise) & (time < rise + 600 * PS)
        fall = np.clip((time[window] - (rise + delay - 10 * PS)) / (20 * PS), 0, 1)
        out_n[window] = VDD * (1 - fall)
    return time, out_p, out_n, rises


def test_resolve_times_known_answer():
    print("outputs half apart 40 ps and 300 ps after their rises, and never in the third cycle")
    time, out_p, out_n, rises = latch_outputs([40 * PS, 300 * PS, None])
    delays = calibration.resolve_times(time, out_p, out_n, rises, VDD)
    assert delays[:2] == pytest.approx([40 * PS, 300 * PS], abs=0.5 * PS)
    assert np.isnan(delays[2])


def test_resolve_times_refuse_a_rise_outside_the_run():
    print("a clock rise after the run ends must fail")
    time, out_p, out_n, rises = latch_outputs([40 * PS])
    with pytest.raises(measure.MeasureError):
        calibration.resolve_times(time, out_p, out_n, rises + 2e-9, VDD)


def test_mean_between_and_an_empty_window():
    print("the mean current over the disabled window, and a window with no samples")
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, -2e-7, -1e-4)
    assert calibration.mean_between(time, current, 0.1e-9, 0.9e-9) == pytest.approx(-2e-7)
    with pytest.raises(measure.MeasureError):
        calibration.mean_between(time, current, 3e-9, 4e-9)


def write_run(path, stop, rows=50):
    time = np.linspace(0, stop, rows)
    text = "time v(q)\n" + "\n".join(f"{t:.6e} {0.7:.6e}" for t in time) + "\n"
    path.write_text(text)


def test_read_run_checks_the_stop_time(tmp_path):
    print("a run that reached its stop time is read; one that stopped early, or garbled, must fail")
    path = tmp_path / "run.dat"
    write_run(path, 10e-9)
    assert calibration.read_run(path, ["v(q)"], 10e-9)["v(q)"].size == 50
    with pytest.raises(measure.MeasureError):
        calibration.read_run(path, ["v(q)"], 20e-9)
    path.write_text("time v(q)\n0 0.7\n1e-9 oops\n2e-9 0.7\n")
    with pytest.raises(measure.MeasureError):
        calibration.read_run(path, ["v(q)"], 2e-9)
    with pytest.raises(measure.MeasureError):
        calibration.read_run(tmp_path / "missing.dat", ["v(q)"], 1e-9)


# decks

def test_code_bits():
    print("code 47 is 0101111, MSB first; 128 does not fit")
    assert calibration.code_bits(47) == [0, 1, 0, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        calibration.code_bits(128)


def test_check_schedule_covers_every_case_and_both_ramps():
    print("8 cases of 3 clocks in both swap states, then a ramp up and down unswapped")
    schedule, cases, up, down = calibration.check_schedule()
    assert len(cases) == 2 * len(calibration.STEPS_MV)
    for swap, step, clocks in cases:
        assert len(clocks) == calibration.CLOCKS_PER_STEP
        assert all(schedule[clock] == (swap, step) for clock in clocks)
    ramp = [schedule[clock][1] for clock in up]
    assert ramp == calibration.ramp_points()
    assert [schedule[clock][1] for clock in down] == ramp[::-1]
    assert all(schedule[clock][0] == 0 for clock in up + down)


def test_level_timing_leads_the_pull_down():
    print("the pull-up is compared from the start, the pull-down selected 64 cycles ahead of its first comparison")
    starts, selects, stop = calibration.level_timing()
    lead = calibration.LEAD_CYCLES * calibration.CYCLE
    comparison = (calibration.COMPARISON_CYCLES + calibration.VOTE_CYCLES) * calibration.CYCLE
    assert comparison == pytest.approx(22 * 640e-12)
    assert selects[0] == (0.0, 0) and [pulldown for _, pulldown in selects] == [0, 1]
    assert starts[0] == 0.0
    assert starts[1] - starts[0] == pytest.approx(comparison)
    assert starts[2] == pytest.approx(selects[1][0] + lead)
    assert selects[1][0] == pytest.approx(starts[1] + comparison)
    assert stop == pytest.approx(starts[-1] + comparison)


def pwl_points(text, source):
    """(time, value) pairs of a driven PWL source in a deck."""
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"V{source} "))
    body = lines[index].split("pwl(", 1)[1]
    while not body.rstrip().endswith(")"):
        index += 1
        body += " " + lines[index].lstrip("+ ")
    words = body.rstrip()[:-1].split()
    return [(float(words[item][:-1]) * 1e-12, words[item + 1]) for item in range(0, len(words), 2)]


def test_level_deck_starts_enabled_and_clocks_each_comparison():
    print("the level is enabled from its operating point and clocked 16 cycles into each comparison, and "
          "never while disabled")
    text, stop, _, starts = calibration.level_deck("header.spice", "cells.spice", 47, 46)
    assert "Venable cal_enable_source 0 {vdd}" in text
    clock = pwl_points(text, "clk")
    rises = [time + calibration.EDGE / 2 for (time, value), (_, after) in zip(clock, clock[1:])
             if value == "0" and after != "0"]
    assert rises == pytest.approx(list(starts + calibration.SETTLE_CYCLES * calibration.CYCLE))
    assert stop == pytest.approx(starts[-1] + 22 * calibration.CYCLE)
    assert "tran 1p" in text and "i(vdd)" not in text


def test_disabled_deck_clocks_once_and_stops_before_the_enable():
    print("the disabled run holds cal_enable low, clocks once before its current window and reads i(vdd)")
    text, stop, vectors = calibration.disabled_deck("header.spice", "cells.spice", 47, 46)
    assert "Venable cal_enable_source 0 0" in text and stop == calibration.ENABLE_TIME
    clock = pwl_points(text, "clk")
    high = [time for time, value in clock if value != "0"]
    assert calibration.DISABLED_CLOCK < high[0] and high[-1] < calibration.DISABLED_WINDOW[0]
    assert calibration.DISABLED_WINDOW[1] < stop and vectors == ["v(vdd)", "i(vdd)"]
    for bit, level in zip(range(6, -1, -1), calibration.code_bits(46)):
        assert f"Rpd_code{bit} pd_code{bit} {'vcode' if level else 'vss'}" in text


def test_disabled_current_from_its_window(tmp_path, monkeypatch):
    print("a supply drawing 0.2 uA over the window after a clock of 1 mA reads 0.2 uA; a run that stops "
          "early must fail")

    def run_deck(folder, name, text, env, stop=calibration.ENABLE_TIME):
        time = np.linspace(0, stop, 401)
        current = np.where(time < 1.5e-9, -1e-3, -2e-7)
        rows = "\n".join(f"{t:.8e} {0.7:.8e} {c:.8e}" for t, c in zip(time, current))
        (folder / "disabled.dat").write_text("time v(vdd) i(vdd)\n" + rows + "\n")
        assert name == "disabled.sp"

    monkeypatch.setattr(calibration, "run_deck", run_deck)
    assert calibration.disabled_current(tmp_path, "header", "cells", {}, 47, 46) == pytest.approx(2e-7)
    monkeypatch.setattr(calibration, "run_deck", lambda folder, name, text, env: run_deck(folder, name, text, env,
                                                                                         3e-9))
    with pytest.raises(measure.MeasureError):
        calibration.disabled_current(tmp_path, "header", "cells", {}, 47, 46)


def test_clock_holds_the_fine_step_after_each_rise():
    print("the clock is high for one cycle and has a point every picosecond after its rise")
    points = calibration.clock([1e-9], calibration.CYCLE)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) > 0)
    fine = times[(times > 1e-9) & (times < 1e-9 + calibration.FINE_WINDOW)]
    assert np.max(np.diff(fine)) == pytest.approx(calibration.FINE_STEP, rel=1e-3)
    high = [time for time, value in points if value != "0"]
    assert high[0] == pytest.approx(1e-9 + calibration.EDGE / 2)
    assert high[-1] == pytest.approx(1e-9 + calibration.CYCLE - calibration.EDGE / 2)


def test_undriven_finds_a_bare_source():
    print("a clock straight from its source is found, one through 200 Ohm is not")
    assert undriven("Vclk clk 0 pwl(0 0 1n 0.7)\nXc clk q c", ["clk"]) == ["clk is a source node",
                                                                          "clk has no source resistance"]
    assert undriven("Vclk clk_source 0 pwl(0 0 1n 0.7)\nRclk clk_source clk 200", ["clk"]) == []


def test_comparator_decks_drive_clock_and_swap_through_a_resistance():
    print("the comparator check, the planted case and the noise deck drive clk and swap through 200 Ohm")
    schedule, _, _, _ = calibration.check_schedule()
    for options in ({}, {"planted_mv": 3.0}, {"noise": [("0", "0"), ("0", "0")]}):
        text, _, _ = calibration.comparator_deck("header.spice", "cells.spice", schedule, **options)
        assert undriven(text, ["clk", "swap"]) == []
        assert f"Rclk clk_source clk {calibration.DRIVE_OHM:g}" in text


def test_level_and_sweep_decks_drive_every_control_and_code_through_a_resistance():
    print("the level's enable, select, swap, clock and 14 code bits, and the sweep's codes and enable")
    text, _, _, _ = calibration.level_deck("header.spice", "cells.spice", 47, 46)
    codes = [f"{leg}_code{bit}" for leg in ("pu", "pd") for bit in range(calibration.CODE_BITS)]
    assert undriven(text, ["cal_enable", "cal_pulldown", "cmp_swap", "cmp_clk"] + codes) == []
    for bit, level in zip(range(6, -1, -1), calibration.code_bits(47)):
        assert f"Rpu_code{bit} pu_code{bit} {'vcode' if level else 'vss'}" in text
    text, _, _ = calibration.disabled_deck("header.spice", "cells.spice", 47, 46)
    assert undriven(text, ["cal_enable", "cal_pulldown", "cmp_swap", "cmp_clk"] + codes) == []
    text, _ = calibration.sweep_deck("header.spice", "cells.spice")
    assert undriven(text, [f"c{bit}" for bit in range(calibration.CODE_BITS)] + ["on"]) == []


def test_dlatch_testbench_drives_data_and_clocks_through_a_resistance():
    print("the dlatch testbench's d, ck and ckb come through their source resistances")
    text = (calibration.ROOT / "bench" / "dlatch_tb.sp").read_text()
    assert undriven(text, ["d", "ck", "ckb"]) == []


def test_noise_sources_sit_between_the_swap_and_the_comparator():
    print("each level's noise pair lies in series with its strongarm's inp and inn, behind the swap")
    schedule, _, _, _ = calibration.check_schedule()
    noise = [("pwl(0 0 1n 1m)", "pwl(0 0 1n 2m)"), ("pwl(0 0 1n 3m)", "pwl(0 0 1n 4m)")]
    text, _, _ = calibration.comparator_deck("header.spice", "cells.spice", schedule, noise=noise)
    assert "Xswap1 a1 b1 swap noisy_p1 noisy_n1 vdd vss input_swap" in text
    assert "Vnoise_p1 inp1 noisy_p1 pwl(0 0 1n 3m)" in text and "Vnoise_n1 inn1 noisy_n1 pwl(0 0 1n 4m)" in text
    assert "Xcomparator1 inp1 inn1 clk q1 vdd vss strongarm" in text


# printed figures

def level_result(pull_up, pull_down, node_mv=0.0):
    return {"votes": {"pull_up": pull_up, "pull_down": pull_down},
            "node_error_mv": {"pull_up": node_mv, "pull_down": -node_mv},
            "reference_error_mv": {"high": 0.01, "mid": 0.02}, "disabled_current_a": 2e-7,
            "comparisons": [{"held": True, "resolved": True}] * 4}


def test_figures_take_each_legs_votes_from_its_own_runs():
    print("pull-up votes from runs that move the pull-up alone, pull-down votes from the others")
    sweep = {name: 0.0 for name in ("pu_weak_margin_pct", "pu_strong_margin_pct", "pd_weak_margin_pct",
                                    "pd_strong_margin_pct", "pu_largest_step_pct", "pd_largest_step_pct")}
    sweep |= {"pu_nearest_code": 47, "pd_nearest_code": 46, "pu_balance_code": 47, "pd_balance_code": 46}
    check = {"cases": [{"resolve_ps": 40.0}, {"resolve_ps": 55.0}], "differ": 0,
             "offsets": [{"fraction": calibration.FRACTION_HIGH, "offset_mv": 0.1, "hysteresis_mv": 0.0,
                          "resolution_mv": 0.04},
                         {"fraction": calibration.FRACTION_MID, "offset_mv": -0.1, "hysteresis_mv": 0.2,
                          "resolution_mv": 0.16}]}
    runs = {(47, 46): level_result(1, 1, 0.3), (46, 46): level_result(0, 2), (48, 46): level_result(2, 0),
            (47, 45): level_result(2, 0), (47, 47): level_result(0, 2)}
    values = calibration.figures(sweep, check, runs)
    assert (values["pu_votes_minus1"], values["pu_votes"], values["pu_votes_plus1"]) == (0, 1, 2)
    assert (values["pd_votes_minus1"], values["pd_votes"], values["pd_votes_plus1"]) == (0, 1, 2)
    assert values["pu_node_error_mv"] == pytest.approx(0.3)
    assert values["comparator_resolve_ps"] == pytest.approx(55.0)
    assert values["comparator_offset_mid_mv"] == pytest.approx(-0.1)
    assert values["comparator_offset_resolution_mv"] == pytest.approx(0.16)
    check["offsets"].reverse()
    assert calibration.figures(sweep, check, runs)["comparator_offset_resolution_mv"] == pytest.approx(0.16)
    assert values["disabled_current_ua"] == pytest.approx(0.2)


# replica chords at the level's own operating points

def level_volts(vdd=0.7, rref=0.525, top=0.5425, bottom=0.1575):
    return {"vdd": vdd, "replica_volts": {"rref": rref, "b_top": top, "b_bottom": bottom}}


def test_replica_chords_known_answer():
    print("rref at 0.525 V into 4.5 kOhm is 1.5 kOhm; replica B at 0.1575 V under 3 kOhm of middle is 1.227 kOhm")
    chords = calibration.replica_chords(level_volts(), 4500.0, 1500.0)
    assert chords["replica_a_pull_up"] == (pytest.approx(1500.0), pytest.approx(0.175))
    current = (0.5425 - 0.1575) / 3000.0
    assert chords["replica_b_pull_down"] == (pytest.approx(0.1575 / current), pytest.approx(0.1575))


def test_replica_chords_follow_the_resistors():
    print("a reference 1 % high and middle resistors 20 % high scale the chords by the same factors")
    base = calibration.replica_chords(level_volts(), 4500.0, 1500.0)
    scaled = calibration.replica_chords(level_volts(), 4545.0, 1800.0)
    assert scaled["replica_a_pull_up"][0] == pytest.approx(1.01 * base["replica_a_pull_up"][0])
    assert scaled["replica_b_pull_down"][0] == pytest.approx(1.2 * base["replica_b_pull_down"][0])


@pytest.mark.parametrize("level, rref_ohm, middle_ohm", [
    (level_volts(top=0.1), 4500.0, 1500.0),
    (level_volts(rref=0.8), 4500.0, 1500.0),
    (level_volts(bottom=float("nan")), 4500.0, 1500.0),
    (level_volts(), 0.0, 1500.0),
    ({"vdd": 0.7}, 4500.0, 1500.0),
    ({"vdd": 0.7, "replica_volts": {"rref": 0.525}}, 4500.0, 1500.0),
])
def test_replica_chords_refuse_garbled_levels(level, rref_ohm, middle_ohm):
    print(f"level {level} with {rref_ohm} and {middle_ohm} Ohm must fail")
    with pytest.raises(measure.MeasureError):
        calibration.replica_chords(level, rref_ohm, middle_ohm)


# offsets of each leg's input level

def test_level_offsets_average_each_level_and_keep_the_sign():
    print("1 and 3 mV at 3/4 VDD and -2 and -4 mV at VDD/2: the pull-up takes 2 mV, the pull-down -3 mV")
    check = {"offsets": [{"fraction": calibration.FRACTION_HIGH, "offset_mv": 1.0},
                         {"fraction": calibration.FRACTION_MID, "offset_mv": -2.0},
                         {"fraction": calibration.FRACTION_HIGH, "offset_mv": 3.0},
                         {"fraction": calibration.FRACTION_MID, "offset_mv": -4.0}]}
    assert calibration.level_offsets(check) == {0: pytest.approx(2e-3), 1: pytest.approx(-3e-3)}


@pytest.mark.parametrize("offsets", [[{"fraction": calibration.FRACTION_HIGH, "offset_mv": 0.1}],
                                     [{"fraction": calibration.FRACTION_HIGH, "offset_mv": 0.1},
                                      {"fraction": calibration.FRACTION_MID, "offset_mv": float("nan")}]])
def test_level_offsets_refuse_a_missing_or_unfinished_level(offsets):
    print(f"offsets {offsets} must fail")
    with pytest.raises(measure.MeasureError):
        calibration.level_offsets({"offsets": offsets})


# operating points

POINT_HEADER = " vdd  v(vdd)  v(rref)  v(xcal.inp)\n"


def test_read_points_takes_one_row_after_each_header(tmp_path):
    print("two solutions appended to one file, each under its own header")
    path = tmp_path / "level_points.dat"
    path.write_text(POINT_HEADER + " 7.0e-01 7.0e-01 5.25e-01 5.0e-01\n"
                    + POINT_HEADER + " 7.0e-01 7.0e-01 5.26e-01 3.5e-01\n")
    points = calibration.read_points(path, ["v(rref)", "v(xcal.inp)"], 2)
    assert points == [{"v(rref)": 0.525, "v(xcal.inp)": 0.5}, {"v(rref)": 0.526, "v(xcal.inp)": 0.35}]


@pytest.mark.parametrize("text, count", [
    (POINT_HEADER + " 7.0e-01 7.0e-01 5.25e-01 5.0e-01\n", 2),
    (POINT_HEADER + " 7.0e-01 7.0e-01 5.25e-01\n", 1),
    (POINT_HEADER + " 7.0e-01 7.0e-01 oops 5.0e-01\n", 1),
    (POINT_HEADER + " 7.0e-01 7.0e-01 nan 5.0e-01\n", 1),
    (" vdd  v(vdd)  v(xcal.inp)\n 7.0e-01 7.0e-01 5.0e-01\n", 1),
    (" 7.0e-01 7.0e-01 5.25e-01 5.0e-01\n", 1),
    ("", 1),
])
def test_read_points_refuses_a_short_or_garbled_file(tmp_path, text, count):
    print(f"{text!r} read for {count} points must fail")
    path = tmp_path / "level_points.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        calibration.read_points(path, ["v(rref)", "v(xcal.inp)"], count)
    with pytest.raises(measure.MeasureError):
        calibration.read_points(tmp_path / "missing.dat", ["v(rref)"], 1)


def solved_states(text):
    """The gain of every source at each op of a points deck, by following its alter lines."""
    gains = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("E") and not line.startswith("*"):
            gains[words[0].lower()] = float(words[-1])
    states = []
    for line in text.split(".control")[1].splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            assert words[1] in gains and words[2:4] == ["gain", "="]
            gains[words[1]] = float(words[4])
        elif words == ["op"]:
            states.append(dict(gains))
    return states


def test_points_deck_solves_each_pair_in_each_state():
    print("two code pairs, each solved in the four states of the sequence with its own codes")
    pairs = [(0, 127), (47, 46)]
    text, vectors = calibration.points_deck("header.spice", "cells.spice", pairs)
    states = solved_states(text)
    assert len(states) == len(pairs) * len(calibration.SEQUENCE)
    assert text.count(f"wrdata {calibration.POINTS_FILE} ") == len(states)
    for index, state in enumerate(states):
        pu_code, pd_code = pairs[index // len(calibration.SEQUENCE)]
        pulldown, swap = calibration.SEQUENCE[index % len(calibration.SEQUENCE)]
        assert (state["ecal_pulldown"], state["ecmp_swap"]) == (pulldown, swap)
        bits = [state[f"epu_code{bit}"] for bit in reversed(range(calibration.CODE_BITS))]
        assert bits == calibration.code_bits(pu_code)
        bits = [state[f"epd_code{bit}"] for bit in reversed(range(calibration.CODE_BITS))]
        assert bits == calibration.code_bits(pd_code)
    assert "v(xcal.inp)" in vectors and "v(xcal.inn)" in vectors


def test_points_deck_drives_every_control_and_code_through_a_resistance():
    print("the enable, clock, select, swap and 14 code bits of the operating points come through 200 Ohm")
    text, _ = calibration.points_deck("header.spice", "cells.spice", [(47, 46)])
    codes = [f"{leg}_code{bit}" for leg in ("pu", "pd") for bit in range(calibration.CODE_BITS)]
    assert undriven(text, ["cal_enable", "cal_pulldown", "cmp_swap", "cmp_clk"] + codes) == []
    assert "Vclk cmp_clk_source 0 0" in text and "Venable cal_enable_source 0 {vdd}" in text


def point_rows(distances_mv, reference=(0.525, 0.35), vdd=VDD):
    """One solution per state of SEQUENCE, each replica node the given distance from its reference."""
    rows = []
    for (pulldown, swap), distance in zip(calibration.SEQUENCE, distances_mv):
        high, mid = reference
        node = (mid if pulldown else high) + distance * 1e-3
        inp, inn = model.input_swap(node, mid if pulldown else high, swap)
        values = {"v(vdd)": vdd, "v(rref)": high + (0.0 if pulldown else distance * 1e-3), "v(xcal.node_b)":
                  mid + (distance * 1e-3 if pulldown else 0.0), "v(xcal.ref_high)": high, "v(xcal.ref_mid)": mid,
                  "v(xcal.a)": node, "v(xcal.b)": mid if pulldown else high, "v(xcal.inp)": inp,
                  "v(xcal.inn)": inn, "v(xcal.b_top)": 0.525, "v(xcal.b_bottom)": 0.175}
        rows.append(values)
    return rows


def stand_in_points(monkeypatch, rows):
    def run_deck(folder, name, text, env):
        assert name == "level_points.sp"
        lines = []
        for values in rows:
            lines += [" vdd " + " ".join(calibration.POINT_VECTORS),
                      f" {VDD:.8e} " + " ".join(f"{values[name]:.8e}" for name in calibration.POINT_VECTORS)]
        with open(folder / calibration.POINTS_FILE, "a") as handle:
            handle.write("\n".join(lines) + "\n")
    monkeypatch.setattr(calibration, "run_deck", run_deck)


def offsets_check(high_mv, mid_mv):
    return {"offsets": [{"fraction": calibration.FRACTION_HIGH, "offset_mv": high_mv},
                        {"fraction": calibration.FRACTION_MID, "offset_mv": mid_mv}]}


@pytest.mark.parametrize("offset_mv, decisions, votes", [(0.0, [0, 1, 0, 1], {"pull_up": 0, "pull_down": 2}),
                                                          (0.5, [1, 1, 1, 1], {"pull_up": 1, "pull_down": 1}),
                                                          (-0.5, [0, 0, 0, 0], {"pull_up": 1, "pull_down": 1})])
def test_level_points_decide_with_the_measured_offset(tmp_path, monkeypatch, offset_mv, decisions, votes):
    print(f"replica A 0.2 mV under 3/4 VDD and replica B 0.2 mV under VDD/2, with {offset_mv} mV of offset")
    stand_in_points(monkeypatch, point_rows([-0.2, -0.2, -0.2, -0.2]))
    folder = tmp_path / "points"
    folder.mkdir()
    stale = point_rows([9.0] * 4)[0]
    (folder / calibration.POINTS_FILE).write_text(" vdd " + " ".join(calibration.POINT_VECTORS) + "\n 0.7 "
                                                  + " ".join(str(stale[name]) for name in calibration.POINT_VECTORS))
    result = calibration.level_points(folder, "header", "cells", {}, [(47, 46)], offsets_check(offset_mv, offset_mv))
    level = result[(47, 46)]
    assert level["analysis"] == "operating point" and level["votes"] == votes
    assert [item["decision"] for item in level["comparisons"]] == decisions
    assert level["node_error_mv"] == {"pull_up": pytest.approx(-0.2), "pull_down": pytest.approx(-0.2)}
    assert level["reference_error_mv"] == {"high": pytest.approx(0.0, abs=1e-9), "mid": pytest.approx(0.0, abs=1e-9)}
    assert [item["offset_mv"] for item in level["comparisons"]] == [pytest.approx(offset_mv)] * 4


def test_level_points_split_the_file_by_pair_and_read_the_references(tmp_path, monkeypatch):
    print("two pairs: the first far above balance, the second with references 0.1 mV and 0.2 mV high")
    rows = point_rows([50.0] * 4) + point_rows([-0.5] * 4, reference=(0.5251, 0.3502))
    stand_in_points(monkeypatch, rows)
    result = calibration.level_points(tmp_path, "header", "cells", {}, [(127, 0), (40, 40)], offsets_check(0.0, 0.0))
    assert result[(127, 0)]["votes"] == {"pull_up": 2, "pull_down": 0}
    assert result[(40, 40)]["votes"] == {"pull_up": 0, "pull_down": 2}
    assert result[(40, 40)]["reference_error_mv"] == {"high": pytest.approx(0.1), "mid": pytest.approx(0.2)}


def test_level_points_fail_without_their_file_or_an_offset(tmp_path, monkeypatch):
    print("a deck that wrote nothing, or a check without the VDD/2 offset, must fail")
    monkeypatch.setattr(calibration, "run_deck", lambda *arguments: None)
    with pytest.raises(measure.MeasureError):
        calibration.level_points(tmp_path, "header", "cells", {}, [(47, 46)], offsets_check(0.0, 0.0))
    stand_in_points(monkeypatch, point_rows([1.0] * 4))
    with pytest.raises(measure.MeasureError):
        calibration.level_points(tmp_path, "header", "cells", {}, [(47, 46)],
                                 {"offsets": offsets_check(0.0, 0.0)["offsets"][:1]})


def level_distances(distances_mv, codes=(52, 50)):
    return {"pu_code": codes[0], "pd_code": codes[1],
            "comparisons": [{"pulldown": pulldown, "swap": swap, "node": 0.35 + distance * 1e-3, "reference": 0.35}
                            for (pulldown, swap), distance in zip(calibration.SEQUENCE, distances_mv)]}


def test_settling_known_answer():
    print("a transient 0.02 mV above and 0.03 mV below the operating point gives 0.03 mV")
    operating = level_distances([0.1, 0.1, -0.4, -0.4])
    transient = level_distances([0.12, 0.08, -0.43, -0.41])
    assert calibration.settling_mv(transient, operating) == pytest.approx(0.03)
    assert calibration.settling_mv(operating, transient) == pytest.approx(0.03)


def test_settling_refuses_other_codes_or_a_missing_comparison():
    print("runs at different codes, or a transient short of one comparison, must fail")
    operating = level_distances([0.1, 0.1, -0.4, -0.4])
    with pytest.raises(measure.MeasureError):
        calibration.settling_mv(level_distances([0.1] * 4, codes=(51, 50)), operating)
    short = level_distances([0.1, 0.1, -0.4, -0.4])
    short["comparisons"].pop()
    with pytest.raises(measure.MeasureError):
        calibration.settling_mv(short, operating)


# search and held calibration, every deck stood in for

def transient_level(replicas, codes, flip=None):
    comparisons = []
    for pulldown, swap in calibration.SEQUENCE:
        decision = replicas.decision(*codes, pulldown, swap)
        vote = model.too_strong(decision, swap, pulldown) ^ int((pulldown, swap) == flip)
        node, reference = replicas.nodes(*codes, pulldown)
        comparisons.append({"pulldown": pulldown, "swap": swap, "node": node, "reference": reference,
                            "decision": decision, "vote": vote, "held": True, "resolved": True})
    return {"pu_code": codes[0], "pd_code": codes[1], "analysis": "transient", "comparisons": comparisons,
            "node_error_mv": {"pull_up": 0.09, "pull_down": -0.42}, "disabled_current_a": 1e-7,
            "reference_error_mv": {"high": 0.0, "mid": 0.0}, "vdd": VDD,
            "replica_volts": {"rref": 0.525, "b_top": 0.525, "b_bottom": 0.175}}


@pytest.fixture
def stand_ins(monkeypatch):
    """The calibration's decks and the logic's search stood in for, on a linear model at tt; ran lists each
    deck with its folder and the largest number of decks that ran at once."""
    replicas = model.Replicas(pu_table=linear_leg(0.6, 1.7), pd_table=linear_leg(0.55, 1.6))
    ran = {"decks": [], "running": 0, "most": 0, "flip": None, "flip_at": None}
    lock = Lock()

    def deck(name, outcome):
        def run(folder, *arguments):
            with lock:
                ran["decks"].append((name, Path(folder).name, arguments[3:]))
                ran["running"] += 1
                ran["most"] = max(ran["most"], ran["running"])
            time.sleep(0.05)
            with lock:
                ran["running"] -= 1
            return outcome(*arguments[3:])
        return run

    def points(pairs, check):
        return {tuple(pair): transient_level(replicas, pair, ran["flip"] if tuple(pair) == ran["flip_at"] else None)
                | {"analysis": "operating point"} for pair in pairs}

    sweep = {"vdd": VDD, "pu_conductance": list(linear_leg(0.6, 1.7)), "pd_conductance": list(linear_leg(0.55, 1.6)),
             "pu_balance_code": 46, "pd_balance_code": 47}
    check = {"differ": 0, "offsets": [{"fraction": calibration.FRACTION_HIGH, "offset_mv": 0.0},
                                      {"fraction": calibration.FRACTION_MID, "offset_mv": 0.0}]}
    monkeypatch.setattr(calibration, "replica_sweep", deck("sweep", lambda: sweep))
    monkeypatch.setattr(calibration, "comparator_check", deck("comparator", lambda: check))
    monkeypatch.setattr(calibration, "level_points", deck("points", points))
    monkeypatch.setattr(calibration, "calibration_at", deck("transient", lambda *codes: transient_level(
        replicas, codes, ran["flip"] if ran["flip_at"] is None else None)))
    monkeypatch.setattr(calibration, "planted_check", deck("planted", lambda: {"planted_mv": 3.0, "levels": []}))
    monkeypatch.setattr(calibration, "planted_figures", lambda planted: {"planted_pairs_not_cancelled": 0})
    monkeypatch.setattr(calibration, "sweep_figures", lambda sweep: {"pu_weak_margin_pct": 40.0})
    monkeypatch.setattr(calibration, "comparator_figures", lambda check: {"comparator_differ": 0})
    monkeypatch.setattr(link_setup, "replicas_from", lambda *arguments: replicas)
    monkeypatch.setattr(link_setup, "corner_parameter", lambda corner, name: 1.0)
    monkeypatch.setattr(logic_calibration, "run", deck("logic", lambda: {
        "pu_code": 46, "pd_code": 47, "failure_code": 0, "comparisons": 1984, "pu_balance": 46.2, "pd_balance": 46.9}))
    return ran


def test_search_solves_the_level_at_the_balance_codes_alone(tmp_path, stand_ins):
    print("the search: sweep, comparator check, the level's operating point at the balance codes, the logic")
    found = link_setup.search(tmp_path, "tt", "header", "cells", {})
    assert [(name, folder) for name, folder, _ in stand_ins["decks"]] == [
        ("sweep", "replica_sweep"), ("comparator", "comparator"), ("points", "level_balance"), ("logic", "logic")]
    assert stand_ins["decks"][2][2][0] == [(46, 47)]
    assert set(found) == {"sweep", "check", "balance", "level", "replicas", "result", "codes"}
    assert found["codes"] == (46, 47) and found["level"]["analysis"] == "operating point"
    stand_ins["decks"].clear()
    codes, _, figures = link_setup.calibrate(tmp_path, "tt", "header", "cells", {}, False, found)
    assert stand_ins["decks"] == [] and codes == (46, 47) and "cal_votes_judged" not in figures


def test_held_calibration_solves_three_pairs_and_runs_the_found_codes(tmp_path, stand_ins):
    print("the held calibration: the planted offset and the found codes in transients, no more than two at once, "
          "and the operating points at both ends, one code below and the found codes")
    found = link_setup.search(tmp_path, "tt", "header", "cells", {})
    stand_ins["decks"].clear()
    codes, _, figures = link_setup.calibrate(tmp_path, "tt", "header", "cells", {}, True, found)
    decks = {(name, folder): arguments for name, folder, arguments in stand_ins["decks"]}
    assert sorted(decks) == [("planted", "planted"), ("points", "level_points"), ("transient", "level_found")]
    assert list(decks[("points", "level_points")][0]) == [(0, 127), (127, 0), (45, 46), (46, 47)]
    assert decks[("transient", "level_found")] == (46, 47)
    assert stand_ins["most"] <= calibration.WORKERS
    assert figures["cal_votes_judged"] >= 8 and figures["cal_vote_mismatches"] == 0
    assert figures["cal_found_settling_mv"] == pytest.approx(0.0)
    assert figures["cal_disabled_current_ua"] == pytest.approx(0.1)
    assert figures["pu_node_error_mv"] == pytest.approx(0.09)


@pytest.mark.parametrize("flip_at", [None, (127, 0), (0, 127)])
def test_held_calibration_stops_on_a_vote_that_differs(tmp_path, stand_ins, flip_at):
    where = "the transient at the found codes" if flip_at is None else f"the operating point at {flip_at}"
    print(f"a pull-down vote of {where} that differs from the model's ends the calibration")
    found = link_setup.search(tmp_path, "tt", "header", "cells", {})
    codes = flip_at or found["codes"]
    far = next(state for state in calibration.SEQUENCE[::-1]
               if abs(np.subtract(*found["replicas"].nodes(*codes, state[0]))) > link_setup.JUDGE_MARGIN)
    stand_ins["flip"], stand_ins["flip_at"] = far, flip_at
    with pytest.raises(measure.MeasureError, match=r"the transistor calibration disagrees with its model \(1 votes"):
        link_setup.calibrate(tmp_path, "tt", "header", "cells", {}, True, found)
