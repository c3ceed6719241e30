"""Calibration testbench tests"""

import numpy as np
import pytest

from bench import calibration, measure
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
    print("a comparator with no offset on the bench's own 16-point ramp gives 0, not -0 or -1e-16")
    ramp = np.linspace(-calibration.RAMP_MV, calibration.RAMP_MV, calibration.RAMP_CLOCKS)
    offset = calibration.ramp_offset_mv(ramp, (ramp > 0).astype(int))
    assert offset == 0.0 and str(offset) == "0.0"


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
    assert ramp == sorted(ramp) and ramp[0] == pytest.approx(-calibration.RAMP_MV)
    assert [schedule[clock][1] for clock in down] == ramp[::-1]
    assert all(schedule[clock][0] == 0 for clock in up + down)


def test_level_timing_leads_each_leg():
    print("each leg is selected 64 cycles ahead of its first comparison")
    starts, selects, stop = calibration.level_timing()
    lead = calibration.LEAD_CYCLES * calibration.CYCLE
    comparison = (calibration.COMPARISON_CYCLES + calibration.VOTE_CYCLES) * calibration.CYCLE
    assert comparison == pytest.approx(22 * 640e-12)
    assert [pulldown for _, pulldown in selects] == [0, 1]
    assert starts[0] == pytest.approx(selects[0][0] + lead)
    assert starts[1] - starts[0] == pytest.approx(comparison)
    assert starts[2] == pytest.approx(selects[1][0] + lead)
    assert selects[1][0] == pytest.approx(starts[1] + comparison)
    assert stop == pytest.approx(starts[-1] + comparison)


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
             "offsets": [{"fraction": calibration.FRACTION_HIGH, "offset_mv": 0.1, "hysteresis_mv": 0.0},
                         {"fraction": calibration.FRACTION_MID, "offset_mv": -0.1, "hysteresis_mv": 0.2}]}
    runs = {(47, 46): level_result(1, 1, 0.3), (46, 46): level_result(0, 2), (48, 46): level_result(2, 0),
            (47, 45): level_result(2, 0), (47, 47): level_result(0, 2)}
    values = calibration.figures(sweep, check, runs)
    assert (values["pu_votes_minus1"], values["pu_votes"], values["pu_votes_plus1"]) == (0, 1, 2)
    assert (values["pd_votes_minus1"], values["pd_votes"], values["pd_votes_plus1"]) == (0, 1, 2)
    assert values["pu_node_error_mv"] == pytest.approx(0.3)
    assert values["comparator_resolve_ps"] == pytest.approx(55.0)
    assert values["comparator_offset_mid_mv"] == pytest.approx(-0.1)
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
