"""Mismatch bench tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from bench import measure, mismatch, tap_path
from deck_text import undriven
from model.calibration import CODES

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

def test_rising_table_raises_flat_and_falling_codes():
    print("a leg that falls at code 64 and is flat from code 100 on")
    values = np.linspace(4e-4, 1.1e-3, CODES)
    values[64] = values[63] * 0.99
    values[100:] = values[100]
    table, raised = mismatch.rising_table(values)
    assert raised == 1 + (CODES - 101)
    assert np.all(np.diff(table) > 0)
    assert table[65] == values[65]
    assert table[64] == pytest.approx(values[63], rel=1e-8)


@pytest.mark.parametrize("values", [np.ones(CODES - 1), np.full(CODES, -1.0), np.full(CODES, np.nan)])
def test_rising_table_refuses_a_garbled_leg(values):
    print("a short, negative or unfinished leg must fail")
    with pytest.raises(measure.MeasureError):
        mismatch.rising_table(values)


def staircase_columns(pull_up_ohm, bottom_ohm, vdd=VDD, r_middle=1500.0):
    """Currents of the held sources for legs of the given resistances, node_b at half the supply."""
    quarter = 0.25 * vdd
    resistor = 0.25 * vdd / r_middle
    return {"i(vhold_a)": quarter / pull_up_ohm,
            "i(vhold_top)": quarter / pull_up_ohm * 1.02 - resistor,
            "i(vhold_bottom)": resistor - quarter / bottom_ohm,
            "v(xcal.b_top)": np.full(CODES, 0.75 * vdd), "v(xcal.node_b)": np.full(CODES, 0.5 * vdd),
            "v(xcal.b_bottom)": np.full(CODES, 0.25 * vdd)}


def test_leg_tables_known_answer():
    print("legs of 2500 down to 900 Ohm; replica B's pull-up 2 % stronger; its pull-down read backwards")
    resistance = np.linspace(2500.0, 900.0, CODES)
    tables = mismatch.leg_tables(staircase_columns(resistance, resistance[::-1] * 0.5), VDD, 1500.0)
    assert tables["replica_a"] == pytest.approx(1 / resistance)
    assert tables["replica_b_up"] == pytest.approx(1.02 / resistance)
    assert tables["replica_b_down"] == pytest.approx(2 / resistance)


def test_leg_tables_refuse_a_current_of_the_wrong_sign():
    print("a pull-down that delivers current must fail")
    resistance = np.linspace(2500.0, 900.0, CODES)
    columns = staircase_columns(resistance, resistance)
    columns["i(vhold_bottom)"] = columns["i(vhold_bottom)"] + 1e-3
    with pytest.raises(measure.MeasureError):
        mismatch.leg_tables(columns, VDD, 1500.0)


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
    replicas, _, _ = mismatch.fill_model(corner, tables, references, VDD, offsets, pu_code=60)
    r_pu, r_middle = 1 / (leg[60] * 1.03), 1500.0 * spread
    for pd_code in (0, 55, 127):
        r_pd = 1 / (leg[pd_code] * 0.98)
        expected = VDD * (r_middle + r_pd) / (r_pu + 2 * r_middle + r_pd)
        assert replicas.nodes(60, pd_code, 1)[0] == pytest.approx(expected, rel=1e-12)
    assert replicas.nodes(60, 0, 1)[1] == pytest.approx(0.4999 * VDD)
    assert replicas.offset == pytest.approx(1.5e-3) and replicas.offset_pulldown == pytest.approx(-0.5e-3)
    print("without a pull-up code both replicas share replica A's table")
    replicas, _, _ = mismatch.fill_model(corner, tables, references, VDD, offsets)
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


# decks

def test_staircase_counts_the_pull_up_up_and_the_pull_down_down():
    print("each pull-up bit rises first, each pull-down bit falls first, with the same timing")
    text, stop, _ = mismatch.staircase_deck("header.spice", "cells.spice", "seed.sp", "calibration_seed1")
    for bit in range(7):
        pull_up = re.search(rf"^Vpu{bit} pu{bit}_source 0 pulse\(0 \{{vdd\}} (.*)\)$", text, re.M)
        pull_down = re.search(rf"^Vpd{bit} pd{bit}_source 0 pulse\(\{{vdd\}} 0 (.*)\)$", text, re.M)
        assert f"Rpu{bit} pu{bit}_source pu{bit} " in text and f"Rpd{bit} pd{bit}_source pd{bit} " in text
        assert pull_up and pull_down and pull_up.group(1) == pull_down.group(1)
        assert pull_up.group(1).split()[-1] == f"{2 * mismatch.CODE_HOLD * 2 ** bit * 1e12:g}p"
    assert stop == pytest.approx(CODES * mismatch.CODE_HOLD)


def test_seed_decks_drive_codes_controls_and_clock_through_a_resistance():
    print("no code, control or clock of the staircase or offset deck comes straight from its source")
    text, _, _ = mismatch.staircase_deck("header.spice", "cells.spice", "seed.sp", "calibration_seed1")
    nets = [f"{leg}{bit}" for leg in ("pu", "pd") for bit in range(7)]
    assert undriven(text, nets + ["cal_enable", "cal_pulldown", "cmp_swap", "cmp_clk"]) == []
    assert re.search(r"^Xcal held_a cal_enable cal_pulldown cmp_swap cmp_clk cmp_out ", text, re.M)
    text, _, _ = mismatch.offset_deck("header.spice", "cells.spice", "seed.sp", "swap_copy", "comparator_copy")
    assert undriven(text, ["clk", "swap"]) == []
    assert "Xswap0 a0 b0 swap inp0 inn0 vdd vss swap_copy" in text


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

RUN = """mismatch tt: working in /tmp/run, seeds 1, 2
mismatch tt seed 1: comparator offset +1.625 mV
zout_seed1_ohm = 50.36
zout_ohm = 50.36
drive_skew_sigma_ps = 0.41
cpu_seconds = 812.5
"""


def test_record_writes_every_figure(tmp_path):
    print("a finished run at tt becomes rows of the record")
    log = tmp_path / "tt.log"
    log.write_text(RUN)
    output = mismatch.record([log], tmp_path / "mismatch.csv")
    lines = output.read_text().splitlines()
    assert lines[0] == "# generated by python3 -m bench.mismatch --record, from the runs named below; do not edit"
    assert lines[1].startswith("# run tt: python3 -m bench.mismatch at tt, with the drive skew, ")
    assert lines[1].endswith(", 812 CPU s")
    assert lines[2] == "bench,corner,figure,value,source"
    assert "mismatch,tt,zout_ohm,50.36,transistors" in lines
    assert len(lines) == 3 + 4


def test_record_names_a_run_without_the_skew(tmp_path):
    print("a run without the drive skew is recorded as the sign-off's form")
    log = tmp_path / "tt.log"
    log.write_text(RUN.replace("drive_skew_sigma_ps = 0.41\n", ""))
    lines = mismatch.record([log], tmp_path / "mismatch.csv").read_text().splitlines()
    assert lines[1].startswith("# run tt: python3 -m bench.mismatch --without-skew at tt, as the sign-off runs it, ")


def test_corner_figures_without_the_skew():
    print("without a nominal tap run the corner gives the impedance and offsets alone")
    seeds = {seed: ({f"zout_seed{seed}_ohm": 50.0 + seed, f"comparator_offset_seed{seed}_mv": float(seed),
                     f"comparator_offset_mid_seed{seed}_mv": float(seed)}, None) for seed in (1, 2)}
    figures = mismatch.corner_figures(seeds, None, LIMITS)
    assert figures["zout_ohm"] == 52.0 and figures["zout_worst_seed"] == 2
    assert not any("skew" in name or "pulse" in name for name in figures)


@pytest.mark.parametrize("text", [RUN.replace("mismatch tt: working", "mismatch: working"),
                                  RUN.replace("cpu_seconds = 812.5\n", ""),
                                  RUN.replace("= 0.41", "= fast"),
                                  RUN + "mismatch ss_hot: working in /tmp/other\n"])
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
        mismatch.replica_staircase(tmp_path, "header", "netlist", {}, "cells", "level")
    assert seen == ["20p", "5p"]


def test_staircase_that_fails_at_both_steps_raises(tmp_path, monkeypatch):
    print("a staircase that stops at both steps must fail")
    run, seen = failing_then_passing(tmp_path, 2)
    monkeypatch.setattr(mismatch, "run_deck", run)
    with pytest.raises(RuntimeError):
        mismatch.replica_staircase(tmp_path, "header", "netlist", {}, "cells", "level")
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
        mismatch.replica_staircase(tmp_path, "header", "netlist", {}, "cells", "level")
    assert seen == ["staircase.sp"]
