"""Mismatch bench tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from bench import calibration, measure, mismatch, tap_path
from deck_text import undriven
from bench.logic import reference
from model.calibration import BASE, CODES, LSB

UI = tap_path.UI
PS = 1e-12
STEP = 0.25e-12
EDGE = 8e-12
VDD = 0.7
LEVEL = VDD / 2

LEAF = """** sch_path: leaf
.subckt leaf a b vdd vss
*.PININFO a:I b:O
N1 b a vdd vdd pmos_lvt l=20n nfin=2 m=1
N2 b a vss vss nmos_lvt l=20n nfin=2 m=1 asej={7.29e-16*2 }
+ pdej={5.4e-08+5.4e-08*2 }
C1 b vss {cap_scale*0.15f } m=1
.ends
"""

LEVEL_TEXT = """* two leaves
.subckt pair in out vdd vss
xfirst in mid vdd vss leaf
xsecond mid
+ out vdd vss leaf
Cw_mid mid vss {1f*cap_scale}
.ends pair
"""


def delvtrand_counts(lines):
    """delvtrand settings on each device statement of a subcircuit's lines."""
    return [sum(len(re.findall(r"\bdelvtrand=", line)) for line in statement)
            for statement in mismatch.statements(lines) if statement[0].startswith("N")]


# worst seed

@pytest.mark.parametrize("values, expected", [({1: 46.0, 2: 53.5}, 1), ({1: 53.5, 2: 46.0}, 2),
                                              ({1: 50.0, 2: 54.2}, 2), ({1: 54.2, 2: 50.0}, 1)])
def test_least_margin_takes_the_seed_nearest_a_limit_in_either_order(values, expected):
    print(f"seeds {values} against 45 to 55 Ohm")
    assert mismatch.least_margin(values, 45, 55) == (expected, values[expected])


@pytest.mark.parametrize("values, expected", [({1: 44.0, 2: 45.5}, 1), ({1: 45.5, 2: 44.0}, 2),
                                              ({1: 57.0, 2: 44.5}, 1), ({1: 44.5, 2: 57.0}, 2)])
def test_least_margin_takes_the_value_furthest_outside(values, expected):
    print(f"seeds {values}: the one furthest outside has the least margin")
    assert mismatch.least_margin(values, 45, 55) == (expected, values[expected])


@pytest.mark.parametrize("values", [{}, {1: 50.0, 2: float("nan")}])
def test_least_margin_refuses_missing_or_garbled_values(values):
    print(f"{values} must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.least_margin(values, 45, 55)


def test_least_margin_refuses_limits_out_of_order():
    print("limits 55 to 45 must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.least_margin({1: 50.0}, 55, 45)


# sigma and the largest value

def test_sigma_known_answer():
    print("1, 3, 5 and 7 have a sample sigma of 2.582")
    assert mismatch.sigma([1, 3, 5, 7]) == pytest.approx(2.581989, rel=1e-6)
    print("a 15 by 2 array counts all of its values")
    values = np.zeros((15, 2))
    values[0] = (-1, 1)
    assert mismatch.sigma(values) == pytest.approx(np.sqrt(2 / 29))


@pytest.mark.parametrize("values", [[], [2.0], [1.0, np.nan], [1.0, np.inf]])
def test_sigma_refuses_too_few_or_garbled_values(values):
    print(f"{values} must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.sigma(values)


@pytest.mark.parametrize("values, expected", [([0.3, -0.9, 0.5], -0.9), ([-0.2, 0.8, -0.5], 0.8)])
def test_largest_keeps_the_sign(values, expected):
    print(f"{values}: the largest by size is {expected}")
    assert mismatch.largest(values) == expected


def test_largest_refuses_nothing():
    print("no values must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.largest([])


# corner figures over seeds

SLICE_EDGES = (15, 2)
LIMITS = (45.0, 55.0)

# Skew deviations of +-x on two of 3 x 30 values give a sample sigma of x sqrt(2 / 89)
SKEW_SIGMA_PS = 0.5
DEVIATION_PS = SKEW_SIGMA_PS * np.sqrt(89 / 2)


def nominal_run(sign):
    """Nominal skews whose largest by size is 0.6 ps of the given sign, beside -0.4 ps of the other."""
    skews = np.zeros(SLICE_EDGES)
    skews[2, 0] = sign * 0.6
    skews[7, 1] = -sign * 0.4
    return {"skews_ps": skews, "pulse_ps": 38.0}


def seed_runs(nominal, order, zout, pulses):
    """Three seeds, added to the dict in the given order, with their zout, offsets, pulses and skews."""
    high = {1: 1.0, 2: -2.0, 3: 4.0}
    mid = {1: -1.0, 2: 1.0, 3: 3.0}
    deviations = {seed: np.zeros(SLICE_EDGES) for seed in (1, 2, 3)}
    deviations[1][0, 0] = DEVIATION_PS
    deviations[2][3, 1] = -DEVIATION_PS
    seeds = {}
    for seed in order:
        values = {f"zout_seed{seed}_ohm": zout[seed], f"comparator_offset_seed{seed}_mv": high[seed],
                  f"comparator_offset_mid_seed{seed}_mv": mid[seed], f"pulse_seed{seed}_ps": pulses[seed]}
        seeds[seed] = (values, nominal["skews_ps"] + deviations[seed])
    return seeds


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_corner_figures_known_answer(sign, order):
    print(f"three seeds in the order {order}, nominal skew {sign * 0.6:+.1f} ps")
    nominal = nominal_run(sign)
    seeds = seed_runs(nominal, order, {1: 50.2, 2: 53.0, 3: 46.0}, {1: 36.5, 2: 35.25, 3: 37.0})
    figures = mismatch.corner_figures(seeds, nominal, LIMITS)
    print(figures)
    assert figures["zout_worst_seed"] == 3 and figures["zout_ohm"] == 46.0
    assert figures["comparator_offset_sigma_mv"] == pytest.approx(3.0)
    assert figures["comparator_offset_mid_sigma_mv"] == pytest.approx(2.0)
    assert figures["drive_skew_sigma_ps"] == pytest.approx(SKEW_SIGMA_PS)
    assert figures["drive_skew_nominal_ps"] == pytest.approx(sign * 0.6)
    assert figures["pulse_nominal_ps"] == 38.0
    assert figures["pulse_min_ps"] == 35.25
    assert figures["pulse_at_3sigma_ps"] == pytest.approx(38.0 - 0.6 - 3 * SKEW_SIGMA_PS)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
@pytest.mark.parametrize("zout, worst", [({1: 46.0, 2: 53.0, 3: 50.2}, 1), ({1: 50.2, 2: 46.0, 3: 53.0}, 2),
                                         ({1: 50.2, 2: 54.5, 3: 46.0}, 2)])
def test_corner_figures_take_the_worst_seed_in_either_order(order, zout, worst):
    print(f"zout {zout} in the order {order}: seed {worst} has the least margin")
    nominal = nominal_run(1)
    pulses = {seed: 36.0 + seed for seed in (1, 2, 3)}
    pulses[worst] = 34.5
    figures = mismatch.corner_figures(seed_runs(nominal, order, zout, pulses), nominal, LIMITS)
    assert figures["zout_worst_seed"] == worst and figures["zout_ohm"] == zout[worst]
    assert figures["pulse_min_ps"] == 34.5


def test_corner_figures_refuse_a_seed_without_its_figures():
    print("a seed that lost its zout must fail")
    nominal = nominal_run(1)
    seeds = seed_runs(nominal, (1, 2, 3), {1: 50.2, 2: 53.0, 3: 46.0}, {1: 36.5, 2: 35.25, 3: 37.0})
    del seeds[2][0]["zout_seed2_ohm"]
    with pytest.raises(KeyError):
        mismatch.corner_figures(seeds, nominal, LIMITS)
    print("a single seed gives no sigma")
    seeds = seed_runs(nominal, (1,), {1: 50.2, 2: 53.0, 3: 46.0}, {1: 36.5, 2: 35.25, 3: 37.0})
    with pytest.raises(measure.MeasureError):
        mismatch.corner_figures(seeds, nominal, LIMITS)


# drive skew and pulses

def nrz(bits, starts, end, edge=EDGE):
    """Time and waveform that takes bits[k] from starts[k], with linear edges centred on the starts."""
    time = np.arange(0, end, STEP)
    levels = VDD * np.asarray(bits, dtype=float)
    knots = np.column_stack((np.asarray(starts) - edge / 2, np.asarray(starts) + edge / 2)).ravel()
    values = np.column_stack((np.concatenate(([levels[0]], levels[:-1])), levels)).ravel()
    return time, np.interp(time, knots, values)


BITS = np.array([0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0])
STARTS = 100 * PS + np.arange(BITS.size) * UI
END = STARTS[-1] + 2 * UI


def skewed(rising_ps, falling_ps):
    """drive_p with its rising and falling edges moved, and drive_n on the nominal edges."""
    shifts = np.zeros(BITS.size)
    previous = np.concatenate(([BITS[0]], BITS[:-1]))
    shifts[(BITS == 1) & (previous == 0)] = rising_ps * PS
    shifts[(BITS == 0) & (previous == 1)] = falling_ps * PS
    time, true = nrz(BITS, STARTS + shifts, END)
    _, complement = nrz(1 - BITS, STARTS, END)
    return time, true, complement


@pytest.mark.parametrize("rising, falling", [(2.0, -1.0), (-1.5, 0.5), (0.0, 3.0)])
def test_edge_skews_known_answer(rising, falling):
    print(f"drive_p rises {rising} ps and falls {falling} ps from drive_n")
    time, true, complement = skewed(rising, falling)
    found = mismatch.edge_skews(time, true, complement, LEVEL, 0, END)
    assert found[0] == pytest.approx(rising * PS, abs=0.02 * PS)
    assert found[1] == pytest.approx(falling * PS, abs=0.02 * PS)


def test_edge_skews_swapped_pins_change_sign():
    print("drive_n measured against drive_p gives the opposite skews")
    time, true, complement = skewed(2.0, -1.0)
    found = mismatch.edge_skews(time, complement, true, LEVEL, 0, END)
    assert found[0] == pytest.approx(1.0 * PS, abs=0.02 * PS)
    assert found[1] == pytest.approx(-2.0 * PS, abs=0.02 * PS)


def test_edge_skews_refuse_a_complement_that_does_not_follow():
    print("a complement half a UI and more late must fail")
    time, true, _ = skewed(0.0, 0.0)
    _, late = nrz(1 - BITS, STARTS + 0.6 * UI, END)
    with pytest.raises(measure.MeasureError):
        mismatch.edge_skews(time, true, late, LEVEL, 0, END)


def test_edge_skews_refuse_too_few_crossings():
    print("a window with one crossing must fail, and a flat complement too")
    time, true, complement = skewed(0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        mismatch.edge_skews(time, true, complement, LEVEL, STARTS[0], STARTS[1] + UI / 2)
    with pytest.raises(measure.MeasureError):
        mismatch.edge_skews(time, true, np.zeros_like(true), LEVEL, 0, END)


def test_narrowest_one_ui_known_answer():
    print("a 36 ps low pulse among 40 ps pulses")
    starts = STARTS.copy()
    starts[10] -= 4 * PS
    time, wave = nrz(BITS, starts, END)
    assert mismatch.narrowest_one_ui(time, wave, LEVEL, 0, END) == pytest.approx(36 * PS, abs=0.05 * PS)


def test_narrowest_one_ui_needs_both_polarities():
    print("a wave with one-UI low pulses only must fail")
    bits = np.array([1, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1])
    starts = 100 * PS + np.arange(bits.size) * UI
    time, wave = nrz(bits, starts, starts[-1] + 2 * UI)
    with pytest.raises(measure.MeasureError):
        mismatch.narrowest_one_ui(time, wave, LEVEL, 0, starts[-1] + 2 * UI)


# calibration tables

def test_rising_values_raise_flat_and_falling_codes():
    print("a leg that falls at code 64 and is flat from code 100 on")
    values = np.linspace(4e-4, 1.1e-3, CODES)
    values[64] = values[63] * 0.99
    values[100:] = values[100]
    table, raised = mismatch.rising_values(values)
    assert raised == 1 + (CODES - 101)
    assert np.all(np.diff(table) > 0)
    assert table[65] == values[65]
    assert table[64] == pytest.approx(values[63], rel=1e-8)


@pytest.mark.parametrize("values", [[1e-3], np.full(CODES, -1.0), np.full(CODES, np.nan), np.ones((2, 2))])
def test_rising_values_refuse_a_garbled_leg(values):
    print("a single, negative, unfinished or two-dimensional leg must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.rising_values(values)


def staircase_columns(pull_up_ohm, bottom_ohm, vdd=VDD, r_middle=1500.0):
    """Currents of the held sources for legs of the given resistances, node_b at half the supply."""
    quarter = 0.25 * vdd
    resistor = 0.25 * vdd / r_middle
    count = np.size(pull_up_ohm)
    return {"i(vhold_a)": quarter / pull_up_ohm,
            "i(vhold_top)": quarter / pull_up_ohm * 1.02 - resistor,
            "i(vhold_bottom)": resistor - quarter / bottom_ohm,
            "v(xcal.b_top)": np.full(count, 0.75 * vdd), "v(xcal.node_b)": np.full(count, 0.5 * vdd),
            "v(xcal.b_bottom)": np.full(count, 0.25 * vdd)}


def test_leg_conductances_known_answer():
    print("legs of 2500 down to 900 Ohm; replica B's pull-up 2 % stronger; its pull-down half the resistance")
    resistance = np.linspace(2500.0, 900.0, 9)
    legs = mismatch.leg_conductances(staircase_columns(resistance, resistance * 0.5), VDD, 1500.0)
    assert legs["replica_a"] == pytest.approx(1 / resistance)
    assert legs["replica_b_up"] == pytest.approx(1.02 / resistance)
    assert legs["replica_b_down"] == pytest.approx(2 / resistance)


def test_leg_conductances_refuse_a_current_of_the_wrong_sign():
    print("a pull-down that delivers current must fail")
    resistance = np.linspace(2500.0, 900.0, 9)
    columns = staircase_columns(resistance, resistance)
    columns["i(vhold_bottom)"] = columns["i(vhold_bottom)"] + 1e-3
    with pytest.raises(measure.MeasureError):
        mismatch.leg_conductances(columns, VDD, 1500.0)


def test_measured_legs_take_the_pull_down_at_its_own_codes():
    print("steps at pull-up codes 0, 5, 127 and pull-down codes 127, 60, 0")
    legs = {"replica_a": np.array([1.0, 2.0, 3.0]), "replica_b_up": np.array([4.0, 5.0, 6.0]),
            "replica_b_down": np.array([7.0, 8.0, 9.0])}
    found = mismatch.measured_legs(legs, [0, 5, 127], [127, 60, 0])
    assert found["replica_a"] == {0: 1.0, 5: 2.0, 127: 3.0}
    assert found["replica_b_up"] == {0: 4.0, 5: 5.0, 127: 6.0}
    assert found["replica_b_down"] == {127: 7.0, 60: 8.0, 0: 9.0}
    print("a step without codes must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.measured_legs(legs, [0, 5], [127, 60])


def test_filled_tables_known_answer():
    print("held codes 0, 10 and 127 fill every code in between; a falling held code is raised")
    legs = {"replica_a": {0: 1.0, 10: 2.0, 127: 4.0}, "replica_b_up": {0: 3.0, 10: 2.0, 127: 5.0},
            "replica_b_down": {0: 2.0, 10: 1.0, 127: 3.0}}
    tables, raised = mismatch.filled_tables(legs)
    assert tables["replica_a"][5] == pytest.approx(1.5)
    assert tables["replica_a"][10] == 2.0 and tables["replica_a"][127] == 4.0
    assert tables["replica_a"][68] == pytest.approx(2.0 + 2.0 * 58 / 117)
    assert raised == {"replica_a": 0, "replica_b_down": 1}
    assert tables["replica_b_down"][10] == pytest.approx(2.0, rel=1e-8) and np.all(np.diff(tables["replica_b_down"]) > 0)
    print("replica B's pull-up stays as it was measured")
    assert tables["replica_b_up"][10] == 2.0


def test_filled_tables_refuse_a_leg_without_its_ends():
    print("a leg without code 127 must fail")
    legs = {"replica_a": {0: 1.0, 64: 2.0}, "replica_b_up": {0: 1.0, 127: 2.0}, "replica_b_down": {0: 1.0, 127: 2.0}}
    with pytest.raises(measure.MeasureError):
        mismatch.filled_tables(legs)


def test_merged_refuses_a_code_held_twice():
    print("two runs holding code 47 of the pull-down must fail")
    first = {"replica_b_down": {0: 1.0, 47: 2.0}}
    assert mismatch.merged(first, {"replica_b_down": {48: 3.0}})["replica_b_down"] == {0: 1.0, 47: 2.0, 48: 3.0}
    with pytest.raises(measure.MeasureError):
        mismatch.merged(first, {"replica_b_down": {47: 3.0}})


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_fill_model_gives_replica_b_its_own_pull_up(monkeypatch, corner):
    print(f"at {corner} replica B's pull-up is 3 % stronger than replica A's; the model's midpoint follows B's")
    for name in ("SIGNOFF_RES_SCALE", "SIGNOFF_RREF_SCALE"):
        monkeypatch.delenv(name, raising=False)
    spread = mismatch.spice_env.corners()[corner]["params"]["res_scale"]
    leg = np.linspace(1 / 2500.0, 1 / 900.0, CODES) / spread
    tables = {"replica_a": leg, "replica_b_up": leg * 1.03, "replica_b_down": leg * 0.98}
    references = {"ref_high": 0.7501, "ref_mid": 0.4999}
    offsets = {"high": 1.5, "mid": -0.5}
    replicas = mismatch.fill_model(corner, tables, references, VDD, offsets, pu_code=60)
    r_pu, r_middle = 1 / (leg[60] * 1.03), 1500.0 * spread
    for pd_code in (0, 55, 127):
        r_pd = 1 / (leg[pd_code] * 0.98)
        expected = VDD * (r_middle + r_pd) / (r_pu + 2 * r_middle + r_pd)
        assert replicas.nodes(60, pd_code, 1)[0] == pytest.approx(expected, rel=1e-12)
    assert replicas.nodes(60, 0, 1)[1] == pytest.approx(0.4999 * VDD)
    assert replicas.offset == pytest.approx(1.5e-3) and replicas.offset_pulldown == pytest.approx(-0.5e-3)
    print("without a pull-up code both replicas share replica A's table")
    replicas = mismatch.fill_model(corner, tables, references, VDD, offsets)
    assert replicas.r_upper == 1500.0


# subcircuit copies

def test_offset_copy_puts_one_offset_on_every_device():
    print("two devices, one on two lines, each get exactly their own offset")
    lines = LEAF.splitlines()
    copied = mismatch.offset_copy(lines, "leaf_seed3_x1", [0.012, -0.004])
    assert delvtrand_counts(copied) == [1, 1]
    text = "\n".join(copied)
    assert "delvtrand=0.012" in text.splitlines()[3]
    assert text.splitlines()[5].endswith("delvtrand=-0.004")
    assert text.splitlines()[1].startswith(".subckt leaf_seed3_x1 a b vdd vss")
    assert text.splitlines()[-1] == ".ends leaf_seed3_x1"
    assert "C1 b vss {cap_scale*0.15f } m=1" in text


def test_offset_copy_of_every_leaf_cell(tmp_path):
    print("every device line of a real leaf cell gets one offset")
    path = mismatch.spice_env.NETLIST_DIR / "sst_slice.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlist")
    lines = mismatch.subcircuits(path.read_text())["sst_slice"]
    count = mismatch.device_count(lines)
    assert count > 100
    copied = mismatch.offset_copy(lines, "sst_slice_seed1_driver_xslice0", np.full(count, 0.001))
    assert delvtrand_counts(copied) == [1] * count


@pytest.mark.parametrize("offsets", [[0.01], [0.01, 0.02, 0.03], [0.01, np.nan]])
def test_offset_copy_refuses_the_wrong_number_of_offsets(offsets):
    print(f"{len(offsets)} offsets for two devices, or one not finite, must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.offset_copy(LEAF.splitlines(), "copy", offsets)


@pytest.mark.parametrize("text", [LEAF.replace(".ends", "* end"), LEAF.replace("+ pdej", "+ delvtrand=0.1 pdej"),
                                  "N1 b a vss vss nmos_lvt l=20n nfin=2\n", LEAF + LEAF])
def test_offset_copy_refuses_a_garbled_subcircuit(text):
    print("no .ends, an offset already there, no .subckt, or two subcircuits must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.offset_copy(text.splitlines(), "copy", [0.01, 0.02])


def test_subcircuits_refuse_garbled_text():
    print("an unterminated, nested or repeated subcircuit must fail")
    for text in (LEAF.replace(".ends", ""), LEAF.replace("*.PININFO", ".subckt inner x\n*"), LEAF + LEAF,
                 ".ends\n"):
        with pytest.raises(measure.MeasureError):
            mismatch.subcircuits(text)


def test_level_copy_renames_each_instance_and_the_level():
    print("a level's instances, one on two lines, take their own subcircuits")
    copied = mismatch.level_copy(LEVEL_TEXT.splitlines(), "pair_seed2",
                                 lambda instance, cell: f"{cell}_{instance}")
    text = "\n".join(copied)
    assert ".subckt pair_seed2 in out vdd vss" in text
    assert "xfirst in mid vdd vss leaf_xfirst" in text
    assert "+ out vdd vss leaf_xsecond" in text
    assert text.rstrip().endswith(".ends pair_seed2")


def test_seed_cells_give_every_instance_a_unique_copy():
    print("two levels of two leaves each write four copies with unique names and offsets")
    leaf = mismatch.subcircuits(LEAF)
    cells = mismatch.SeedCells("tt", 4, leaf)
    first = cells.level(LEVEL_TEXT.splitlines(), "pair", "one")
    second = mismatch.level_copy(LEVEL_TEXT.splitlines(), "pair_again",
                                 lambda instance, cell: cells.copy(cell, f"two.{instance}"))
    names = [line.split()[1] for line in cells.lines if line.startswith(".subckt")]
    assert len(names) == len(set(names)) == 5
    assert first == "pair_seed4"
    assert "leaf_seed4_two_xsecond" in "\n".join(second)
    offsets = re.findall(r"delvtrand=(\S+)", "\n".join(cells.lines))
    assert len(offsets) == 8 and len(set(offsets)) == 8
    print("the same instance path gives the same copy, once")
    assert cells.copy("leaf", "one.xfirst") == "leaf_seed4_one_xfirst"
    assert len([line for line in cells.lines if line.startswith(".subckt")]) == 5
    with pytest.raises(measure.MeasureError):
        cells.copy("missing", "one.xthird")


def test_draw_is_fixed_by_corner_seed_and_path():
    print("the same corner, seed and path draw the same offsets; any change draws others")
    first = mismatch.draw("tt", 1, "driver.xslice0", 1000)
    assert np.array_equal(first, mismatch.draw("tt", 1, "driver.xslice0", 1000))
    for other in (("tt", 2, "driver.xslice0"), ("ss_hot", 1, "driver.xslice0"), ("tt", 1, "driver.xslice1")):
        assert not np.allclose(first, mismatch.draw(*other, 1000))
    print(f"their sigma is {mismatch.SIGMA_V * 1e3:g} mV")
    assert np.std(first) == pytest.approx(mismatch.SIGMA_V, rel=0.1)
    assert abs(np.mean(first)) < 0.15 * mismatch.SIGMA_V


def test_draw_refuses_an_unknown_corner():
    print("corner nokit has no stream")
    with pytest.raises(measure.MeasureError):
        mismatch.draw("nokit", 1, "driver.xslice0", 10)


def test_seeds_are_fixed_and_enough():
    print(f"seeds {mismatch.SEEDS}")
    assert len(set(mismatch.SEEDS)) == len(mismatch.SEEDS) >= 8
    assert set(mismatch.CORNER_STREAMS) == set(mismatch.spice_env.corners())


# codes of the staircase

class Threshold:
    """Comparator stand-in whose leg votes too strong from code edge on, recording the codes read."""

    def __init__(self, edge, pulldown):
        self.edge, self.pulldown, self.read = edge, pulldown, []

    def decision(self, pu_code, pd_code, pulldown, swap):
        code = pd_code if pulldown else pu_code
        self.read.append(code)
        return int(code >= self.edge) ^ swap ^ pulldown


@pytest.mark.parametrize("pulldown", [0, 1])
def test_search_trials_are_the_codes_the_search_reads(pulldown):
    print("for every edge, the codes tried are those the logic bench's reference search reads between the ends")
    for edge in range(1, CODES):
        comparator = Threshold(edge, pulldown)
        code, failure, edges = reference.leg_search(comparator, pulldown, 60, 1)
        assert failure == 0 and edges == (edge, edge)
        tried = comparator.read[4:]
        assert tried[:len(tried) // 2] == tried[len(tried) // 2:] == [trial for trial in mismatch.search_trials(edge)
                                                                        for _ in (0, 1)]


def test_search_trials_known_answer():
    print("an edge at 52 is found through 63, 31, 47, 55, 51, 53 and 52")
    assert mismatch.search_trials(52) == [63, 31, 47, 55, 51, 53, 52]
    assert mismatch.search_trials(127) == [63, 95, 111, 119, 123, 125, 126]


def test_first_run_holds_the_ends_and_the_first_four_steps():
    print("the first run holds 0, 127 and every code of the first four steps, and lasts the reference window")
    first_steps = {trial for edge in range(CODES) for trial in mismatch.search_trials(edge)[:4]}
    assert set(mismatch.FIRST_RUN_CODES) == first_steps | {0, CODES - 1}
    assert len(mismatch.FIRST_RUN_CODES) == 17
    assert len(mismatch.FIRST_RUN_CODES) * mismatch.CODE_HOLD >= mismatch.REFERENCE_WINDOW


def test_reachable_codes_cover_every_edge_within_the_margin():
    print("edges 45 and 60 and found code 52, margin 4")
    codes = mismatch.reachable_codes((45, 60), 52, 4)
    assert {0, CODES - 1} <= codes and set(range(48, 57)) <= codes
    for edge in list(range(41, 50)) + list(range(56, 65)):
        assert set(mismatch.search_trials(edge)) <= codes
    print("an edge 5 away can try a code outside")
    assert not set(mismatch.search_trials(39)) <= mismatch.reachable_codes((44,), None, 4)
    assert len(codes) < 40


def test_step_codes_pair_rising_pull_up_with_falling_pull_down():
    print("pull-up codes 50 to 54 and pull-down codes 48 and 49, filled around 48 with codes not taken")
    pull_up, pull_down = mismatch.step_codes(set(range(50, 55)), {48, 49}, (52, 48))
    assert pull_up == [50, 51, 52, 53, 54]
    assert pull_down == [50, 49, 48, 46, 45]
    assert not set(pull_down) & set(mismatch.FIRST_RUN_CODES)


def test_padded_refuses_too_many_codes():
    print("six codes can't fill a list of five")
    with pytest.raises(measure.MeasureError):
        mismatch.padded(set(range(6)), 5, 3)


def linear_tables(spread):
    """Each leg of the model's linear trim at the corner's spread, held at every code."""
    leg = (BASE + np.arange(CODES) * LSB) / spread
    return {"replica_a": leg, "replica_b_up": leg * 1.01, "replica_b_down": leg * 0.99}


OFFSETS = {"high": 6.0, "mid": -4.0}
REFERENCES = {"ref_high": 0.75, "ref_mid": 0.5}


def test_search_in_python_known_answer():
    print("tt legs of the linear trim with 6 mV and -4 mV offsets: the search's codes straddle the balance")
    tables = linear_tables(1.0)
    replicas, found = mismatch.search("tt", tables, REFERENCES, VDD, OFFSETS)
    pu_code, pd_code = found["codes"]
    assert found["failure"] == 0
    assert abs(pu_code - replicas.balanced_pu_code()) < 1.5
    assert abs(pd_code - replicas.balanced_pd_code(pu_code)) < 1.5
    (first, second), _ = found["edges"]
    print(f"pull-up edges {first} and {second} around {replicas.balanced_pu_code():.2f}")
    assert first < replicas.balanced_pu_code() < second and second - first > 6
    assert replicas.r_upper != 1500.0


def test_search_in_python_fails_on_a_code_not_held():
    print("the search may read the held codes, and fails on any other")
    tables = linear_tables(1.0)
    _, found = mismatch.search("tt", tables, REFERENCES, VDD, OFFSETS)
    pu_edges, pd_edges = found["edges"]
    held = {"pull_up": mismatch.reachable_codes(pu_edges, found["codes"][0], 0),
            "pull_down": mismatch.reachable_codes(pd_edges, None, 0)}
    assert mismatch.search("tt", tables, REFERENCES, VDD, OFFSETS, held)[1] == found
    for leg in ("pull_up", "pull_down"):
        for code in (pu_edges if leg == "pull_up" else pd_edges):
            fewer = {name: codes - {code} if name == leg else codes for name, codes in held.items()}
            with pytest.raises(measure.MeasureError, match="did not hold"):
                mismatch.search("tt", tables, REFERENCES, VDD, OFFSETS, fewer)


def test_second_run_holds_what_the_search_can_read():
    print("the second run holds every code the search reads, less the first run's")
    tables = linear_tables(1.0)
    _, found = mismatch.search("tt", tables, REFERENCES, VDD, OFFSETS)
    pull_up, pull_down, centres = mismatch.second_run_codes(found)
    held = {"pull_up": pull_up | set(mismatch.FIRST_RUN_CODES), "pull_down": pull_down | set(mismatch.FIRST_RUN_CODES)}
    assert mismatch.search("tt", tables, REFERENCES, VDD, OFFSETS, held)[1] == found
    assert not (pull_up | pull_down) & set(mismatch.FIRST_RUN_CODES)
    assert centres == found["codes"]
    print("a pull-up that fails its end check needs no second run")
    assert mismatch.second_run_codes({"codes": None, "failure": 5, "edges": (None, None)})[:2] == (set(), set())


def fake_staircase(runs, shift=0.0):
    """A replica_staircase stand-in over the linear trim at tt, the pull-up legs shifted by shift
    codes, that notes each run's codes."""
    def run(folder, header, netlist, env, cells_file, level, pu_codes, pd_codes):
        runs.append((list(pu_codes), list(pd_codes)))
        pull_up = 1 / (BASE + (np.array(pu_codes) + shift) * LSB)
        pull_down = 1 / ((BASE + np.array(pd_codes) * LSB) * 0.99)
        columns = staircase_columns(pull_up, pull_down)
        columns["i(vhold_top)"] = 0.25 * VDD / pull_up * 1.01 - 0.25 * VDD / 1500.0
        columns["v(vdd)"] = np.full(len(pu_codes), VDD)
        return columns, REFERENCES, VDD, 1.0
    return run


def test_seed_legs_hold_every_code_the_search_reads(monkeypatch, tmp_path):
    print("two runs: the first over its 17 codes, the second over what the search can reach")
    runs = []
    monkeypatch.setattr(mismatch, "replica_staircase", fake_staircase(runs))
    monkeypatch.setattr(mismatch.link_setup, "corner_parameter", lambda corner, name: 1.0)
    tables, references, vdd, held, raised, counts, seconds = mismatch.seed_legs(
        tmp_path, "tt", "header", "netlist", {}, "cells", "level", OFFSETS)
    assert runs[0] == (list(mismatch.FIRST_RUN_CODES), list(reversed(mismatch.FIRST_RUN_CODES)))
    assert counts == [17, len(runs[1][0])] and seconds == 2.0 and len(runs) == 2
    assert runs[1][0] == sorted(runs[1][0]) and runs[1][1] == sorted(runs[1][1], reverse=True)
    _, found = mismatch.search("tt", tables, references, vdd, OFFSETS, held)
    _, full = mismatch.search("tt", linear_tables(1.0) | {"replica_b_up": linear_tables(1.0)["replica_a"] * 1.01},
                              REFERENCES, VDD, OFFSETS)
    assert found["codes"] == full["codes"] and raised == {"replica_a": 0, "replica_b_down": 0}


def test_seed_legs_fail_when_the_legs_move_between_runs(monkeypatch, tmp_path):
    print("a pull-up that moves by 12 codes after the first run leaves the search outside the held codes")
    runs = []
    first = fake_staircase(runs)
    moved = fake_staircase(runs, shift=-12.0)
    monkeypatch.setattr(mismatch, "replica_staircase", lambda *args: (first if not runs else moved)(*args))
    monkeypatch.setattr(mismatch.link_setup, "corner_parameter", lambda corner, name: 1.0)
    tables, references, vdd, held, _, _, _ = mismatch.seed_legs(tmp_path, "tt", "header", "netlist", {}, "cells",
                                                                "level", OFFSETS)
    with pytest.raises(measure.MeasureError, match="did not hold"):
        mismatch.search("tt", tables, references, vdd, OFFSETS, held)


def test_check_logic_holds_the_logic_to_the_search():
    print("the logic must end with the search's codes and failure code")
    mismatch.check_logic((52, 50), 0, {"codes": (52, 50), "failure": 0})
    mismatch.check_logic((52, 0), 9, {"codes": (52, None), "failure": 9})
    mismatch.check_logic((3, 0), 5, {"codes": None, "failure": 5})
    for pins, failure in (((52, 51), 0), ((51, 50), 0), ((52, 50), 9), ((53, 0), 9)):
        with pytest.raises(measure.MeasureError):
            mismatch.check_logic(pins, failure, {"codes": (52, 50) if failure == 0 else (52, None),
                                                 "failure": 0 if failure else 9})


# decks

def source_volts(text, name, times, vdd=VDD):
    """Value of a DC or PWL bench source at each time, {vdd} read as vdd."""
    found = re.search(rf"^V{name} \S+ 0 (pwl\((.*?)\)|\S+)$", text, re.M | re.S)
    assert found, f"no source V{name}"
    level = lambda word: vdd if word == "{vdd}" else float(word)
    if found.group(2) is None:
        return np.full(len(times), level(found.group(1)))
    words = found.group(2).replace("\n+", " ").split()
    knots = [float(word.rstrip("p")) * 1e-12 for word in words[0::2]]
    return np.interp(times, knots, [level(word) for word in words[1::2]])


STEP_CODES = ([0, 5, 6, 64, 127], [127, 90, 3, 2, 0])


def test_staircase_sets_each_step_code():
    print(f"steps at pull-up codes {STEP_CODES[0]} and pull-down codes {STEP_CODES[1]}")
    text, stop, _ = mismatch.staircase_deck("header.spice", "cells.spice", "seed.sp", "calibration_seed1", *STEP_CODES)
    samples = (np.arange(5) + mismatch.CODE_SAMPLE) * mismatch.CODE_HOLD
    for leg, codes in zip(("pu", "pd"), STEP_CODES):
        read = sum((source_volts(text, f"{leg}{bit}", samples) > VDD / 2).astype(int) << bit for bit in range(7))
        assert list(read) == codes
    assert stop == pytest.approx(5 * mismatch.CODE_HOLD)
    assert re.search(r"^tran 10p 1.25n 0 20p$", text, re.M)


def test_staircase_edges_are_centred_on_the_steps():
    print("pu0 changes from code 5 to 6 in a 10 ps ramp centred on 0.5 ns")
    text, _, _ = mismatch.staircase_deck("header.spice", "cells.spice", "seed.sp", "calibration_seed1", *STEP_CODES)
    edge = 2 * mismatch.CODE_HOLD
    volts = source_volts(text, "pu0", [edge - 5.5e-12, edge, edge + 5.5e-12])
    assert volts == pytest.approx([VDD, VDD / 2, 0.0])
    print("a bit that never changes is a DC source")
    assert re.search(r"^Vpd6 pd6_source 0 0$", "\n".join(
        mismatch.code_source("pd", 6, [3, 5, 1])), re.M)


@pytest.mark.parametrize("codes", [([1, 2], [3]), ([], []), ([0, 128], [5, 4]), ([-1, 3], [5, 4])])
def test_staircase_refuses_unpaired_or_impossible_codes(codes):
    print(f"codes {codes} must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.staircase_deck("header.spice", "cells.spice", "seed.sp", "calibration_seed1", *codes)


def test_seed_decks_drive_codes_controls_and_clock_through_a_resistance():
    print("no code, control or clock of the staircase or offset deck comes straight from its source")
    text, _, _ = mismatch.staircase_deck("header.spice", "cells.spice", "seed.sp", "calibration_seed1", *STEP_CODES)
    nets = [f"{leg}{bit}" for leg in ("pu", "pd") for bit in range(7)]
    assert undriven(text, nets + ["cal_enable", "cal_pulldown", "cmp_swap", "cmp_clk"]) == []
    assert re.search(r"^Xcal held_a cal_enable cal_pulldown cmp_swap cmp_clk cmp_out ", text, re.M)
    text, _, _ = mismatch.offset_deck("header.spice", "cells.spice", "seed.sp", "swap_copy", "comparator_copy")
    assert undriven(text, ["clk", "swap"]) == []
    assert "Xswap0 a0 b0 swap inp0 inn0 vdd vss swap_copy" in text


def test_offset_clock_takes_fine_points_only_after_each_rise():
    print(f"1 ps points for {mismatch.OFFSET_FINE_WINDOW * 1e12:g} ps after each of two rises, high for half a period")
    rises = np.array([1.0, 2.0]) * mismatch.OFFSET_PERIOD
    points = mismatch.offset_clock(rises)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) > 0)
    for rise in rises:
        fine = times[(times > rise + calibration.EDGE / 2) & (times < rise + mismatch.OFFSET_PERIOD / 4)]
        expected = round((mismatch.OFFSET_FINE_WINDOW - calibration.EDGE / 2) / calibration.FINE_STEP)
        assert fine.size in (expected - 1, expected)
        assert fine.max() < rise + mismatch.OFFSET_FINE_WINDOW + calibration.FINE_STEP / 2
        assert np.allclose(np.diff(fine), calibration.FINE_STEP)
    volts = np.interp(rises + mismatch.OFFSET_PERIOD * np.array([[0.25], [0.75]]), times,
                      [VDD if value == "{vdd}" else 0.0 for _, value in points])
    assert np.all(volts[0] == VDD) and np.all(volts[1] == 0.0)


def test_offset_steps_halve():
    print("the step rate after each decision is half the one before")
    text, _, _ = mismatch.offset_deck("header.spice", "cells.spice", "seed.sp", "swap_copy", "comparator_copy")
    rate = re.search(r"^Vrate rate 0 pwl\((.*?)\)$", text, re.M | re.S).group(1).replace("\n+", " ").split()
    heights = sorted({float(value) for value in rate[1::2]} - {0.0}, reverse=True)
    assert len(heights) == mismatch.OFFSET_CLOCKS - 1
    assert np.allclose(np.array(heights[1:]) / np.array(heights[:-1]), 0.5)
    opening, closing = mismatch.UPDATE_WINDOW
    step = heights[0] * mismatch.SUM_AMPS_PER_VOLT * (closing - opening) * mismatch.OFFSET_PERIOD / mismatch.SUM_FARADS
    assert step == pytest.approx(mismatch.OFFSET_SPAN_MV / 2 * 1e-3, rel=1e-5)


def test_skew_bits_hold_isolated_pulses_of_both_polarities():
    print("the pattern has isolated ones and zeros in every one of the four windows")
    bits = mismatch.skew_bits()
    assert bits.size * UI > mismatch.SKEW_STOP
    for value in (0, 1):
        isolated = [index for index in range(1, bits.size - 1)
                    if bits[index] == value and bits[index - 1] != value and bits[index + 1] != value]
        assert {index % 4 for index in isolated} == {0, 1, 2, 3}


# record

RUN = """mismatch tt: python3 -m bench.mismatch --corner tt at commit 04b3e99 in build/runs/mismatch_tt, seeds 1, 2, \
with the drive skew
mismatch tt seed 1: comparator offset +1.625 mV
zout_seed1_ohm = 50.36
zout_ohm = 50.36
drive_skew_sigma_ps = 0.41
cpu_seconds = 812.5
"""


def test_record_names_the_command_commit_and_folder(tmp_path):
    print("a finished run at tt becomes rows of the record, named by command, commit and folder")
    log = tmp_path / "tt.log"
    log.write_text(RUN)
    output = mismatch.record([log], tmp_path / "mismatch.csv")
    lines = output.read_text().splitlines()
    assert lines[0] == "# generated by python3 -m bench.mismatch --record, from the runs named below; do not edit"
    assert lines[1].startswith("# run tt: python3 -m bench.mismatch --corner tt at commit 04b3e99 in "
                               "build/runs/mismatch_tt, with the drive skew, ")
    assert lines[1].endswith(", 812 CPU s")
    assert str(tmp_path) not in output.read_text()
    assert lines[2] == "bench,corner,figure,value,source"
    assert "mismatch,tt,zout_ohm,50.36,transistors" in lines
    assert len(lines) == 3 + 4


def test_record_names_a_run_without_the_skew(tmp_path):
    print("a sign-off run without the drive skew keeps its own command")
    log = tmp_path / "tt.log"
    log.write_text(RUN.replace("drive_skew_sigma_ps = 0.41\n", "").replace("--corner tt", "--without-skew")
                   .replace("build/runs/mismatch_tt", "build/signoff/notch_relay/mismatch/tt"))
    lines = mismatch.record([log], tmp_path / "mismatch.csv").read_text().splitlines()
    assert lines[1].startswith("# run tt: python3 -m bench.mismatch --without-skew at commit 04b3e99 in "
                               "build/signoff/notch_relay/mismatch/tt, without the drive skew, ")


@pytest.mark.parametrize("text", [RUN.replace("at commit 04b3e99", "at commit unknown"),
                                  RUN.replace("in build/runs/mismatch_tt", "in /work/main/build/runs/mismatch_tt"),
                                  RUN.replace(" at commit 04b3e99", "")])
def test_record_refuses_a_run_it_can_not_name(tmp_path, text):
    print("a run without its commit, outside the project or with a garbled first line must fail")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        mismatch.record([log], tmp_path / "mismatch.csv")


def test_project_path_and_commit():
    print("a folder in the project is named from its root, one outside as it is")
    assert str(mismatch.project_path(mismatch.ROOT / "build" / "runs" / "mismatch_tt")) == "build/runs/mismatch_tt"
    assert mismatch.project_path("/tmp/elsewhere") == Path("/tmp/elsewhere").resolve()
    found = mismatch.commit()
    print(f"the work tree is at {found}")
    assert re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?|unknown", found)


def test_corner_figures_without_the_skew():
    print("without a nominal tap run the corner gives the impedance and offsets alone")
    seeds = {seed: ({f"zout_seed{seed}_ohm": 50.0 + seed, f"comparator_offset_seed{seed}_mv": float(seed),
                     f"comparator_offset_mid_seed{seed}_mv": float(seed)}, None) for seed in (1, 2)}
    figures = mismatch.corner_figures(seeds, None, LIMITS)
    assert figures["zout_ohm"] == 52.0 and figures["zout_worst_seed"] == 2
    assert not any("skew" in name or "pulse" in name for name in figures)


@pytest.mark.parametrize("text", [RUN.replace("mismatch tt: python3", "mismatch: python3"),
                                  RUN.replace("cpu_seconds = 812.5\n", ""),
                                  RUN.replace("= 0.41", "= fast"),
                                  RUN + RUN.splitlines()[0].replace("tt", "ss_hot") + "\n"])
def test_record_refuses_an_unfinished_or_garbled_run(tmp_path, text):
    print("no corner, no CPU time, a word for a number or two corners in one log must fail")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        mismatch.record([log], tmp_path / "mismatch.csv")


def test_record_refuses_two_runs_at_one_corner(tmp_path):
    print("two logs at tt must fail")
    for name in ("first.log", "second.log"):
        (tmp_path / name).write_text(RUN)
    with pytest.raises(measure.MeasureError):
        mismatch.record([tmp_path / "first.log", tmp_path / "second.log"], tmp_path / "mismatch.csv")


# Staircase retry

def failing_then_passing(folder, failures):
    """A run_deck stand-in that stops on a time step the first `failures` times, and the steps it saw."""
    seen = []

    def run(run_folder, name, text, env):
        seen.append(re.search(r"^tran \S+ \S+ 0 (\S+)$", text, re.M).group(1))
        if len(seen) <= failures:
            (Path(run_folder) / "staircase.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.8e-10\n")
            raise RuntimeError("ngspice failed")
        return 10.0
    return run, seen


def test_staircase_that_stops_on_a_time_step_is_rerun_at_the_finer_step(tmp_path, monkeypatch):
    print("a staircase that stops on a time step runs again at 5 ps")
    run, seen = failing_then_passing(tmp_path, 1)
    monkeypatch.setattr(mismatch, "run_deck", run)

    def reached_read(*args):
        raise LookupError("read")
    monkeypatch.setattr(mismatch.calibration, "read_run", reached_read)
    with pytest.raises(LookupError, match="read"):
        mismatch.replica_staircase(tmp_path, "header", "netlist", {}, "cells", "level", [0, 127], [127, 0])
    assert seen == ["20p", "5p"]


def test_staircase_that_fails_at_both_steps_raises(tmp_path, monkeypatch):
    print("a staircase that stops at both steps must fail")
    run, seen = failing_then_passing(tmp_path, 2)
    monkeypatch.setattr(mismatch, "run_deck", run)
    with pytest.raises(RuntimeError):
        mismatch.replica_staircase(tmp_path, "header", "netlist", {}, "cells", "level", [0, 127], [127, 0])
    assert seen == ["20p", "5p"]


def test_staircase_that_fails_otherwise_is_not_rerun(tmp_path, monkeypatch):
    print("a staircase that fails for another reason is not rerun")
    seen = []

    def run(run_folder, name, text, env):
        seen.append(name)
        (Path(run_folder) / "staircase.log").write_text("Error: unknown subckt\n")
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(mismatch, "run_deck", run)
    with pytest.raises(RuntimeError):
        mismatch.replica_staircase(tmp_path, "header", "netlist", {}, "cells", "level", [0, 127], [127, 0])
    assert seen == ["staircase.sp"]
