"""Comparator noise bench tests"""

import re

import numpy as np
import pytest

from bench import calibration, comparator_noise as noise, measure
from deck_text import undriven
from model import calibration as model

CELLS = """** sch_path: strongarm
.subckt strongarm inp inn clk q vdd vss
*.PININFO inp:I inn:I clk:I q:O vdd:B vss:B
N1 vdd clk clk_b vdd pmos_lvt l=20n nfin=2 m=1
N5 drain_p inp tail vss nmos_slvt l=20n nfin=2 m=1 asej={7.29e-16*2 }
N6 drain_n inn tail vss nmos_slvt l=20n nfin=2 m=1
N7 drain_p inp tail vss nmos_slvt l=20n nfin=2 m=1
+ pdej={5.4e-08+5.4e-08*2 }
N8 drain_n inn tail vss nmos_slvt l=20n nfin=2 m=1
N37 tail clk_local vss vss nmos_lvt l=20n nfin=16 m=1
N38 out_n out_p drain_p vss nmos_lvt l=20n nfin=1 m=1
C3 drain_p vss {cap_scale*0.15f } m=1
.ends
"""


# input stage

def test_input_stage_holds_the_pair_and_tail_only():
    print("two units a side and the tail, without the clock buffer, the latch or the wire loads")
    lines, units = noise.input_stage(CELLS)
    assert units == 2
    assert lines[0] == ".subckt strongarm_input_stage inp inn drain_p drain_n clk_local vss"
    assert lines[-1] == ".ends strongarm_input_stage"
    names = [line.split()[0] for line in lines[1:-1] if not line.startswith("+")]
    assert names == ["N5", "N7", "N6", "N8", "N37"]
    assert "+ pdej={5.4e-08+5.4e-08*2 }" in lines


@pytest.mark.parametrize("text", [CELLS.replace("N6 drain_n inn", "N6 drain_n inp"),
                                  CELLS.replace("N37 tail", "N37 foot"),
                                  CELLS.replace("strongarm", "comparator"),
                                  CELLS.replace(".ends\n", "")])
def test_input_stage_refuses_a_lopsided_or_missing_cell(text):
    print("a pair with unequal sides, no tail, no strongarm or no .ends must fail")
    with pytest.raises(measure.MeasureError):
        noise.input_stage(text)


def test_noise_deck_takes_the_sparse_solver_and_holds_the_drains():
    print("the .noise deck runs without KLU, reads the drain currents and drives the noise input on inp")
    text = noise.noise_deck("header.spice", "stage.spice", 0.5, 0.8)
    assert ".options sparse" in text
    assert "Vheld held 0 {0.8*vdd}" in text and "Vlevel level 0 {0.5*vdd}" in text
    assert "Vin inp level dc 0 ac 1" in text and "calibration_select" not in text
    assert "noise v(sense_p,sense_n) Vin dec 20 1e+06 1e+12" in text
    assert text.index("setplot noise1") < text.index("wrdata noise.dat onoise_spectrum inoise_spectrum")
    assert undriven(text, ["clk_local"]) == []


@pytest.mark.parametrize("fraction, node, pulldown", [(0.75, "rref", "0"), (0.5, "node_b", "{vdd}")])
def test_path_deck_reaches_the_stage_through_the_selection_and_swap(fraction, node, pulldown):
    print(f"at {fraction} VDD the noise input drives {node} through its Thevenin resistance and filter")
    text = noise.noise_deck("header.spice", "stage.spice", fraction, cells="cells.spice")
    assert ".include cells.spice" in text and "Vin source level dc 0 ac 1" in text
    assert re.search(rf"^Rnode source {node} \S+$", text, re.M) and re.search(rf"^Cnode {node} vss ", text, re.M)
    assert f"Vpulldown pulldown_source 0 {pulldown}" in text
    assert "Xselect rref ref_high node_b ref_mid pulldown enable a b vss vdd vss calibration_select" in text
    assert "Xswap a b swap inp inn vdd vss input_swap" in text
    assert undriven(text, ["clk_local", "pulldown", "enable", "swap"]) == []


# densities

def write_noise(path, frequency, output, referred):
    path.write_text("frequency onoise_spectrum inoise_spectrum\n"
                    + "".join(f"{f:.6e} {o:.6e} {i:.6e}\n" for f, o, i in zip(frequency, output, referred)))


def test_read_noise_reads_a_run_and_refuses_a_garbled_one(tmp_path):
    print("a noise file is read; a missing, garbled, negative or misnamed one must fail")
    path = tmp_path / "noise.dat"
    frequency = np.logspace(6, 12, 61)
    write_noise(path, frequency, np.full(61, 2e-8), np.full(61, 1e-8))
    read = noise.read_noise(path)
    assert read[0] == pytest.approx(frequency, rel=1e-6)
    assert read[1] == pytest.approx(2e-8) and read[2] == pytest.approx(1e-8)
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "missing.dat")
    path.write_text("frequency onoise_spectrum inoise_spectrum\n1e6 1 1e-8\n1e7 1 oops\n1e8 1 1e-8\n")
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)
    write_noise(path, frequency, np.full(61, 2e-8), np.full(61, -1e-8))
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1e6 1 1e-8\n1e7 1 1e-8\n1e8 1 1e-8\n")
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)


def test_band_density_of_white_noise():
    print("10 nV/sqrt(Hz) flat gives 10 nV/sqrt(Hz)")
    frequency = np.logspace(6, 12, 121)
    assert noise.band_density(frequency, np.full(121, 10e-9)) == pytest.approx(10e-9, rel=1e-6)


def test_band_density_averages_power_over_linear_frequency():
    print("power rising with f averages to its value at the middle of the band, not the log middle")
    frequency = np.logspace(6, 12, 121)
    density = 1e-9 * np.sqrt(frequency / 1e9)
    low, high = noise.BAND
    expected = 1e-9 * np.sqrt((low + high) / 2 / 1e9)
    assert noise.band_density(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_band_density_refuses_a_short_or_garbled_run():
    print("a run that stops below the band, or a zero density, must fail")
    frequency = np.logspace(6, 10, 81)
    with pytest.raises(measure.MeasureError):
        noise.band_density(frequency, np.full(81, 1e-8))
    frequency = np.logspace(6, 12, 121)
    with pytest.raises(measure.MeasureError):
        noise.band_density(frequency, np.zeros(121))


# sizes

def test_windowed_sigma_of_white_noise_matches_the_window_formula():
    print("a flat output density over a flat gain of 2 gives the white window formula")
    frequency = np.logspace(5, 13, 1601)
    sigma = noise.windowed_sigma(frequency, np.full(frequency.size, 2 * 10e-9), np.full(frequency.size, 10e-9),
                                 20e-12)
    assert sigma == pytest.approx(noise.window_sigma(10e-9, 20e-12), rel=0.01)


def test_windowed_sigma_of_slow_noise_is_its_full_rms():
    print("noise through a 100 MHz pole, far slower than the window, keeps its whole rms")
    frequency = np.logspace(3, 12, 1801)
    output = 10e-9 / np.sqrt(1 + (frequency / 1e8) ** 2)
    expected = 10e-9 * np.sqrt(np.pi / 2 * 1e8)
    assert noise.windowed_sigma(frequency, output, np.full(frequency.size, 10e-9), 20e-12) == pytest.approx(
        expected, rel=0.02)
    print("a gain of 3 at the lowest frequency divides it by 3")
    assert noise.windowed_sigma(frequency, output, output / 3, 20e-12) == pytest.approx(expected / 3, rel=0.02)


def test_windowed_sigma_refuses_garbled_densities():
    print("a zero density, a missing window or a single frequency must fail")
    frequency = np.logspace(5, 12, 141)
    with pytest.raises(measure.MeasureError):
        noise.windowed_sigma(frequency, np.zeros(141), np.ones(141), 20e-12)
    with pytest.raises(measure.MeasureError):
        noise.windowed_sigma(frequency, np.ones(141), np.ones(141), 0.0)
    with pytest.raises(measure.MeasureError):
        noise.windowed_sigma([1e9], [1.0], [1.0], 20e-12)


def test_implied_window_inverts_the_window_formula():
    print("10 nV/sqrt(Hz) read as 1.414 mV rms implies 25 ps")
    assert noise.implied_window(10e-9, noise.window_sigma(10e-9, 25e-12) * 1e3) == pytest.approx(25e-12)
    with pytest.raises(measure.MeasureError):
        noise.implied_window(10e-9, 0.0)


def test_window_sigma_known_answer():
    print("10 nV/sqrt(Hz) over 25 ps is 1.414 mV rms")
    assert noise.window_sigma(10e-9, 25e-12) == pytest.approx(1.4142e-3, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        noise.window_sigma(0.0, 25e-12)


def test_source_sigma_gives_the_density_over_a_window():
    print("two held Gaussian sources of the computed size, averaged over 25 ps, give the window's sigma")
    density, step, window = 10e-9, 1e-12, 25e-12
    sigma = noise.source_sigma(density, step)
    assert sigma == pytest.approx(5e-3)
    rng = np.random.default_rng(1)
    draws = int(window / step)
    difference = rng.normal(0, sigma, (40000, draws)) - rng.normal(0, sigma, (40000, draws))
    assert np.std(difference.mean(axis=1)) == pytest.approx(noise.window_sigma(density, window), rel=0.02)
    with pytest.raises(measure.MeasureError):
        noise.source_sigma(density, 0.0)


def test_noise_points_are_windowed_and_sized():
    print("points every 2 ps from 20 ps before each rise for 120 ps, zero at the ends, of the given rms")
    rises = np.array([1e-9, 1.64e-9, 2.28e-9])
    points = noise.noise_points(rises, 1e-3, np.random.default_rng(3))
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(times) > 0)
    assert times[1] == pytest.approx(rises[0] - noise.NOISE_LEAD)
    assert times[-1] == pytest.approx(rises[-1] - noise.NOISE_LEAD + noise.NOISE_SPAN)
    assert np.diff(times[1:62]) == pytest.approx(np.full(60, noise.SOURCE_STEP))
    window = 1 + np.arange(3) * 61
    assert np.all(values[window] == 0) and np.all(values[window + 60] == 0)
    inner = np.delete(values[1:], np.concatenate([window - 1, window + 59]))
    assert inner.size == 3 * 59 and np.std(inner) == pytest.approx(1e-3, rel=0.15)
    print("the same seed gives the same points")
    assert points == noise.noise_points(rises, 1e-3, np.random.default_rng(3))


def test_noise_points_refuse_overlapping_windows():
    print("rises closer than the window, or a rise inside the lead, must fail")
    with pytest.raises(measure.MeasureError):
        noise.noise_points([1e-9, 1.1e-9], 1e-3, np.random.default_rng(3))
    with pytest.raises(measure.MeasureError):
        noise.noise_points([10e-12], 1e-3, np.random.default_rng(3))


def test_interpolated_sources_give_the_density_over_a_window():
    print("two sources of linearly joined points, averaged over 20 ps, give the window's sigma")
    density, step, window = 10e-9, 2e-12, 20e-12
    sigma = noise.source_sigma(density, step)
    rng = np.random.default_rng(5)
    fine = np.arange(0, 2000e-12, 0.1e-12)
    coarse = np.arange(0, 2001e-12, step)
    averages = []
    for _ in range(1000):
        difference = (np.interp(fine, coarse, rng.normal(0, sigma, coarse.size))
                      - np.interp(fine, coarse, rng.normal(0, sigma, coarse.size)))
        averages += list(difference[:19800].reshape(-1, 200).mean(axis=1)[1:-1])
    assert np.std(averages) == pytest.approx(noise.window_sigma(density, window), rel=0.05)


def test_input_schedule_is_fixed_and_counts_every_input():
    print("each multiple of the guess appears the set number of times, in the same order every time")
    schedule = noise.input_schedule(0.5, (-1.0, 1.0, 2.0), 10)
    assert len(schedule) == 30
    assert sorted(set(schedule)) == [-0.5, 0.5, 1.0]
    assert all(schedule.count(value) == 10 for value in (-0.5, 0.5, 1.0))
    assert schedule == noise.input_schedule(0.5, (-1.0, 1.0, 2.0), 10)
    assert schedule != sorted(schedule)
    with pytest.raises(measure.MeasureError):
        noise.input_schedule(0.0)
    with pytest.raises(measure.MeasureError):
        noise.input_schedule(0.5, (1.0, 1.0))


# fit

def noisy_decisions(sigma, offset, count=400, seed=7):
    rng = np.random.default_rng(seed)
    inputs = np.repeat(np.array(noise.INPUT_MULTIPLES) * 0.8, count)
    decisions = np.array([model.comparator(value + rng.normal(0, sigma), 0.0, offset) for value in inputs])
    return inputs, decisions


@pytest.mark.parametrize("sigma, offset", [(0.8, 0.1), (0.8, -0.1), (0.4, 0.0), (1.6, 0.2)])
def test_probit_fit_known_answer(sigma, offset):
    print(f"decisions with {sigma} mV rms and {offset} mV of offset give both back")
    inputs, decisions = noisy_decisions(sigma, offset)
    fitted, fitted_offset = noise.probit_fit(inputs, decisions)
    assert fitted == pytest.approx(sigma, rel=0.1)
    assert fitted_offset == pytest.approx(offset, abs=0.1 * sigma)


def test_probit_fit_refuses_decisions_without_noise():
    print("decisions that follow the input's sign exactly show no noise and must fail")
    inputs = np.repeat([-1.0, -0.5, 0.5, 1.0], 10)
    with pytest.raises(measure.MeasureError):
        noise.probit_fit(inputs, (inputs > 0).astype(int))


@pytest.mark.parametrize("decisions", [np.full(40, 1), np.resize([0, 1], 40), np.resize([0, 2], 40)])
def test_probit_fit_refuses_decisions_that_ignore_the_input(decisions):
    print("decisions stuck at one value, alternating whatever the input, or garbled, must fail")
    inputs = np.repeat([-1.0, -0.5, 0.5, 1.0], 10)
    with pytest.raises(measure.MeasureError):
        noise.probit_fit(inputs, decisions)


def test_probit_fit_refuses_a_single_input():
    print("decisions at one input cannot give a sigma")
    with pytest.raises(measure.MeasureError):
        noise.probit_fit(np.zeros(20), np.resize([0, 1], 20))


# printed figures

def test_figures_take_the_worst_level_in_either_order():
    print("the worst sigma and the fewest decisions, whichever level holds them")
    densities = [{"fraction": calibration.FRACTION_HIGH, "band_density": 10e-9, "low_density": 11e-9,
                  "high_density": 9e-9},
                 {"fraction": calibration.FRACTION_MID, "band_density": 20e-9, "low_density": 21e-9,
                  "high_density": 19e-9}]
    fits = [{"sigma_mv": 0.5, "offset_mv": 0.01, "decisions": 288, "late": 1, "path_sigma_mv": 1.9},
            {"sigma_mv": 0.9, "offset_mv": -0.02, "decisions": 280, "late": 2, "path_sigma_mv": 1.5}]
    for order in (slice(None), slice(None, None, -1)):
        values = noise.figures(densities[order], fits[order])
        assert values["comparator_noise_mv"] == pytest.approx(0.9)
        assert values["noise_decisions"] == 280 and values["noise_late_decisions"] == 3
        assert values["path_noise_mv"] == pytest.approx(1.9) and values["path_noise_high_mv"] == pytest.approx(1.9)
        assert values["noise_mid_mv"] == pytest.approx(0.9) and values["noise_high_mv"] == pytest.approx(0.5)
        assert values["noise_density_mid_nv"] == pytest.approx(20.0)
        print("10 nV/sqrt(Hz) read as 0.5 mV rms implies a 200 ps window")
        assert values["noise_window_high_ps"] == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError):
        noise.figures(densities, fits[:1])


def test_unknown_corner_fails_before_any_run(capsys):
    print("a corner without a noise seed ends the bench with an error")
    assert noise.main(["--corner", "nokit"]) == 1
    assert "no noise seed" in capsys.readouterr().err
