"""Crossed-corner and drift tests"""

import json

import pytest

from bench import crossed, drift, measure, spice_env, tap_path

LOCKED = {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
PS = 1e-12


def rule(name):
    return next(item for item in crossed.rules() if item.figure == name)


# rows and rules

@pytest.mark.parametrize("value, passes", [(44.99, False), (45.0, True), (50.0, True), (55.0, True), (55.01, False)])
def test_zout_row_judged_on_both_sides(value, passes):
    print(f"zout {value} Ohm against 45 to 55 Ohm")
    assert rule("zout_ohm").passes(value) is passes


@pytest.mark.parametrize("name, value, passes", [
    ("return_loss_db", 7.99, False), ("return_loss_db", 8.01, True),
    ("swing_vppd", 0.379, False), ("swing_vppd", 0.381, True),
    ("boost_db", 11.99, False), ("boost_db", 12.01, True),
    ("pulse_min_ps", 33.99, False), ("pulse_min_ps", 34.0, True),
    ("drive_skew_ps", 2.0, True), ("drive_skew_ps", 2.01, False),
    ("window_spread_ps", 1.99, True), ("window_spread_ps", 2.01, False),
    ("pu_largest_step_pct", 1.5, True), ("pu_largest_step_pct", 1.51, False)])
def test_each_limit_judged_on_both_sides(name, value, passes):
    print(f"{name} {value} against {rule(name).text()}")
    assert rule(name).passes(value) is passes


@pytest.mark.parametrize("value, passes", [(-0.01, False), (0.0, False), (0.01, True)])
def test_range_margin_must_be_positive(value, passes):
    print(f"weak-end margin {value} %")
    assert rule("pd_weak_margin_pct").passes(value) is passes


@pytest.mark.parametrize("value, passes", [(-1, False), (0, True), (1, False)])
def test_failure_code_must_be_zero(value, passes):
    print(f"calibration failure code {value}")
    assert rule("cal_failure_code").passes(value) is passes


def test_rows_come_from_the_limits_file():
    print("zout, return loss, swing and boost read from the locked rows")
    zout = crossed.spec_rule("driver", "zout")
    assert (zout.low, zout.high, zout.figure) == (45, 55, "zout_ohm")
    assert crossed.spec_rule("driver", "return_loss").low == 8
    assert crossed.spec_rule("driver", "swing").low == pytest.approx(0.38)
    with pytest.raises(KeyError):
        crossed.spec_rule("driver", "no_such_row")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "50", True])
def test_a_value_that_is_no_number_fails(value):
    print(f"judging {value!r}")
    with pytest.raises(measure.MeasureError):
        rule("zout_ohm").passes(value)


def test_judge_and_misses():
    print("a passing, a missing and a failed bench")
    benches = {"driver": {"figures": {"zout_ohm": 56.0, "return_loss_db": 9.0, "swing_vppd": 0.5, "boost_db": 13.0}},
               "tap_path": {"failure": "ngspice failed"}}
    assert crossed.judge(benches, rule("zout_ohm")) == (56.0, False)
    assert crossed.judge(benches, rule("pulse_min_ps")) == (None, False)
    with pytest.raises(measure.MeasureError):
        crossed.judge(benches, rule("pu_weak_margin_pct"))
    found = crossed.misses(benches, [rule("zout_ohm"), rule("boost_db"), rule("pulse_min_ps")])
    assert found[0] == "tap_path failed: ngspice failed"
    assert len(found) == 2 and found[1].startswith("driver zout_ohm 56 misses 45 to 55 Ohm")


def test_a_figure_missing_from_a_bench_that_ran_fails():
    print("driver results without zout")
    with pytest.raises(measure.MeasureError):
        crossed.misses({"driver": {"figures": {"boost_db": 13.0}}}, [rule("zout_ohm")])


# lane arrival

def test_serializer_arrival_known_answer():
    print("lane change 121 ps after ck0, buffer 15 ps")
    assert crossed.serializer_arrival(121 * PS, 15 * PS, 95 * PS) == pytest.approx(106 * PS)


@pytest.mark.parametrize("change, estimate, expected", [(5, 135, 142), (150, 95, 127), (10, 95, 147),
                                                       (170, 20, -13)])
def test_serializer_arrival_takes_the_period_nearest_the_estimate(change, estimate, expected):
    print(f"change {change} ps after ck0 modulo 160 ps, buffer 23 ps, estimate {estimate} ps")
    value = crossed.serializer_arrival(change * PS, 23 * PS, estimate * PS)
    assert value == pytest.approx(expected * PS)


@pytest.mark.parametrize("change, delay", [(float("nan"), 15), (120, 0), (120, -5), (120, 200)])
def test_serializer_arrival_refuses_bad_inputs(change, delay):
    print(f"change {change} ps, buffer delay {delay} ps")
    with pytest.raises(measure.MeasureError):
        crossed.serializer_arrival(change * PS, delay * PS, 100 * PS)


# measures of the small decks

LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
delay_rise_ps       =  1.487231e-11 targ=  5.194655e-10 trig=  5.045932e-10
buffer_power_uw     =  1.55524e+02
Total analysis time (seconds) = 1.11258
"""


def test_measures_scaled_to_their_names():
    print("a trig-targ measure in seconds and a param in microwatts")
    found = crossed.measures(LOG, {"delay_rise_ps": 1e12, "buffer_power_uw": 1.0})
    assert found["delay_rise_ps"] == pytest.approx(14.87231)
    assert found["buffer_power_uw"] == pytest.approx(155.524)


@pytest.mark.parametrize("text", [LOG.replace("buffer_power_uw", "other"),
                                  LOG + "delay_rise_ps = 2e-11\n",
                                  LOG.replace("1.55524e+02", "failed")])
def test_missing_twice_or_garbled_measure_fails(text):
    print("a measure missing, printed twice or unreadable")
    with pytest.raises(measure.MeasureError):
        crossed.measures(text, {"delay_rise_ps": 1e12, "buffer_power_uw": 1.0})


# corners

def test_crossed_corners_never_reach_the_locked_list():
    print("locked corners and groups with the crossed file beside them")
    crossed_names = set(spice_env.crossed_corners())
    assert set(spice_env.corners()) == LOCKED
    assert crossed_names.isdisjoint(LOCKED)
    assert spice_env.corner_list("ss") == ["ss_hot", "ss_cold"]
    assert spice_env.corner_list("ff") == ["ff_hot", "ff_cold"]
    for name in crossed_names:
        with pytest.raises(SystemExit):
            spice_env.corner_list(name)


def test_crossed_corners_cross_the_ranges():
    print("every crossed corner inside the specification's ranges and unlike every locked one")
    locked = [(item["process"], item["vdd"], item["temp"], item["params"]) for item in spice_env.corners().values()]
    names = crossed.crossed_names()
    assert len(names) == 5
    for name in names:
        corner = spice_env.find_corner(name)
        assert (corner["process"], corner["vdd"], corner["temp"], corner["params"]) not in locked
        assert 0.665 <= corner["vdd"] <= 0.735 and corner["temp"] in (0, 105)
        assert set(corner["params"]) == {"res_scale", "cap_scale", "rref_scale"}
        assert 0.8 <= corner["params"]["res_scale"] <= 1.2 and 0.99 <= corner["params"]["rref_scale"] <= 1.01


def test_header_of_a_crossed_corner():
    print("header of cross_ff_hot_rc_high")
    text = spice_env.header("cross_ff_hot_rc_high")
    assert "7nm_FF.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param res_scale=1.2" in text and ".param rref_scale=1.01" in text
    with pytest.raises(KeyError):
        spice_env.header("no_such_corner")


@pytest.mark.parametrize("name", ["ss_warm", "ff_cold", "tt"])
def test_a_crossed_name_like_a_locked_one_fails(tmp_path, name):
    print(f"crossed corner named {name}")
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "{name}"\nprocess = "ss"\nvdd = 0.665\ntemp = 50\n'
                    'params = {res_scale = 1.0, cap_scale = 1.0, rref_scale = 1.0}\n')
    with pytest.raises(ValueError):
        spice_env.crossed_corners(path)


def test_tap_path_takes_a_crossed_corner_by_its_process():
    print("the tap path's estimates of a crossed corner are its process's")
    assert tap_path.clock_buffer_delay("cross_ff_hot_low_supply") == tap_path.CLOCK_BUFFER_DELAY["ff"]
    assert tap_path.lane_arrival("cross_ss_cold_rc_low") == tap_path.LANE_ARRIVAL["ss"]


@pytest.mark.parametrize("delay_ps", [17.0, 29.0])
def test_tap_path_takes_a_measured_buffer_delay(delay_ps):
    print(f"a measured clock buffer delay of {delay_ps} ps moves the lane change by its difference")
    estimate = tap_path.lane_change_time("cross_ss_cold_rc_low", 130 * PS)
    given = tap_path.lane_change_time("cross_ss_cold_rc_low", 130 * PS, delay_ps * PS)
    assert given - estimate == pytest.approx(delay_ps * PS - tap_path.CLOCK_BUFFER_DELAY["ss"])


# records

def results(corner="cross_test", finished="2000-01-01"):
    return {"corner": corner, "finished": finished, "benches": {
        "calibration": {"figures": {"pu_code": 50, "pu_weak_margin_pct": 12.345678}, "codes": [50, 48],
                        "folder": "build/runs/crossed_test/calibration", "date": "2000-01-01", "cpu_seconds": 201.4},
        "tap_path": {"failure": "ngspice failed", "folder": "build/runs/crossed_test/tap_path",
                     "date": "2000-01-01", "cpu_seconds": 3.0}}}


def test_record_rows_and_file(tmp_path):
    print("rows of one corner written with the generated-by line first")
    rows = crossed.record_rows(results())
    assert ("calibration", "cross_test", "pu_weak_margin_pct", "12.3457", "transistors") in rows
    assert ("calibration", "cross_test", "codes_used_pd", 48, "transistors") in rows
    assert ("tap_path", "cross_test", "failure", "ngspice failed", "transistors") in rows
    path = tmp_path / "crossed.csv"
    crossed.write_record(path, "crossed", crossed.run_comments(results()), rows)
    lines = path.read_text().splitlines()
    assert lines[0] == ("# generated by python3 -m bench.crossed --record from the runs named below; "
                        "do not edit")
    assert lines[1] == "# run cross_test calibration: build/runs/crossed_test/calibration, 2000-01-01, 201 CPU s"
    assert "bench,corner,figure,value,source" in lines


def test_record_refuses_a_missing_or_unfinished_run(tmp_path):
    print("no results file, then a run that never finished")
    with pytest.raises(FileNotFoundError):
        crossed.load_results("cross_test", tmp_path)
    (tmp_path / crossed.FIGURES_FILE).write_text(json.dumps(results(finished=None)))
    with pytest.raises(measure.MeasureError):
        crossed.load_results("cross_test", tmp_path)
    (tmp_path / crossed.FIGURES_FILE).write_text(json.dumps(results()))
    assert crossed.load_results("cross_test", tmp_path)["benches"]["calibration"]["codes"] == [50, 48]


def test_tap_path_record_refuses_a_missing_run(tmp_path):
    print("tap-path record from an empty folder")
    with pytest.raises(measure.MeasureError):
        tap_path.recorded_run("tt", tmp_path)


# drift

def test_drift_table_known_answer():
    print("codes found cold used hot and the reverse")
    zout = {"cold": {"cold": 50.0, "hot": 47.5}, "hot": {"cold": 53.0, "hot": 50.5}}
    rows = drift.drift_table(zout)
    assert rows[0] == {"found": "cold", "used": "hot", "zout_found_ohm": 50.0, "zout_used_ohm": 53.0,
                       "change_ohm": pytest.approx(3.0)}
    assert rows[1]["zout_used_ohm"] == 47.5 and rows[1]["change_ohm"] == pytest.approx(-3.0)


@pytest.mark.parametrize("first, second", [(1.0, -2.0), (-2.0, 1.0)])
def test_largest_change_by_size_in_either_order(first, second):
    print(f"changes {first} and {second} Ohm")
    rows = [{"change_ohm": first}, {"change_ohm": second}]
    assert drift.largest_change(rows)["change_ohm"] == -2.0


def test_drift_table_refuses_missing_or_bad_values():
    print("a zout missing, then one not finite")
    with pytest.raises(measure.MeasureError):
        drift.drift_table({"cold": {"cold": 50.0}, "hot": {"cold": 51.0, "hot": 50.0}})
    with pytest.raises(measure.MeasureError):
        drift.drift_table({"cold": {"cold": 50.0, "hot": float("nan")}, "hot": {"cold": 51.0, "hot": 50.0}})
    with pytest.raises(measure.MeasureError):
        drift.largest_change([])


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_drift_ends_differ_in_temperature_alone(process):
    print(f"{process} ends")
    ends = drift.check_ends(process)
    assert (ends["cold"]["temp"], ends["hot"]["temp"]) == (0, 105)


def test_drift_record_refuses_a_missing_run(tmp_path, monkeypatch):
    print("drift record with no run folder")
    monkeypatch.setattr(drift, "RUNS", tmp_path)
    with pytest.raises(FileNotFoundError):
        drift.load_end("drift_tt_cold")


# replica sweep

def test_smallest_step_finds_a_falling_carry():
    print("a leg that loses 0.1 % of the target at code 8 against a rising one")
    target = 1 / 1500
    rising = [target * (0.6 + 0.008 * code) for code in range(128)]
    falling = list(rising)
    for code in range(8, 128):
        falling[code] -= target * 0.009
    assert crossed.smallest_step_pct(rising) == pytest.approx(0.8)
    assert crossed.smallest_step_pct(falling) == pytest.approx(-0.1)
    assert rule("pu_smallest_step_pct").passes(crossed.smallest_step_pct(rising))
    assert not rule("pu_smallest_step_pct").passes(crossed.smallest_step_pct(falling))


def test_smallest_step_refuses_a_short_table():
    print("a leg table of 127 codes")
    with pytest.raises(measure.MeasureError):
        crossed.smallest_step_pct([1e-3] * 127)


def test_sweep_figures_need_the_sweep_run(tmp_path):
    print("replica sweep figures from a folder without a run")
    with pytest.raises(measure.MeasureError):
        crossed.sweep_step(tmp_path, "cross_test")


def test_plain_figures_keep_numbers_only():
    print("a NumPy float, a bool, an int and a leg name")
    import numpy as np
    values = crossed.plain({"zout_ohm": np.float64(50.5), "monotonic": np.bool_(True), "code": 48, "worst": "padp"})
    assert values == {"zout_ohm": 50.5, "monotonic": 1, "code": 48}
    assert type(values["zout_ohm"]) is float and type(values["monotonic"]) is int
