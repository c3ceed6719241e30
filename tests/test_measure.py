"""Lane measurement tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import lane, lane_deck, measure, prbs, spice_env
from model import sampling, slice_map
from spice.generate import driver as driver_netlist

UI = measure.UI
STEP = 0.5e-12
END = 14e-9
FIRST_LAUNCH = 1.25e-9
LATENCY = 30 * UI + 3e-12
FLIGHT = 28.5 * UI
PAD_LEVEL = 0.25
MAIN_GAIN = 0.3
POST_GAIN = 0.05
VDD = 0.7


def piecewise(time, starts, values, before, edge):
    """Levels that change at each start time with a linear edge centred on it."""
    starts = np.asarray(starts)
    previous = np.concatenate(([before], values[:-1]))
    knots = np.column_stack((starts - edge / 2, starts + edge / 2)).ravel()
    levels = np.column_stack((previous, values)).ravel()
    return np.interp(time, knots, levels)


def synthetic_lane(jitter=None, flipped=(), receiver_sign=1.0, clock_stop=None, extra_edge=None):
    """Launch clock, pad, receiver and supply power of a lane with known figures."""
    time = np.arange(0, END + STEP / 2, STEP)
    words = prbs.words(30)

    # Launch clock, 640 ps period
    edges = FIRST_LAUNCH + 16 * UI * np.arange(30)
    for word, shift in (jitter or {}).items():
        edges[word] += shift
    if clock_stop is not None:
        edges = edges[edges < clock_stop]
    starts = np.sort(np.concatenate((edges, edges + 8 * UI) if extra_edge is None
                                    else (edges, edges + 8 * UI, [extra_edge, extra_edge + 50e-12])))
    clock = piecewise(time, starts, np.tile([VDD, 0.0], starts.size // 2), 0.0, 10e-12)

    # Pad: seeded filler before word 0, then the sent words on the ideal grid
    filler = np.random.default_rng(7).integers(0, 2, 40)
    bits = np.concatenate((filler, words.ravel()))
    bit_times = FIRST_LAUNCH + LATENCY + UI * np.arange(-40, words.size)
    pad = piecewise(time, bit_times, PAD_LEVEL * (2 * bits - 1.0), -PAD_LEVEL, 8e-12)

    # Receiver: delayed copy with one post-cursor, some bits flipped
    received = bits.copy()
    for bit in flipped:
        received[40 + bit] ^= 1
    copy = piecewise(time, bit_times, PAD_LEVEL * (2 * received - 1.0), -PAD_LEVEL, 8e-12)
    receiver = receiver_sign * (MAIN_GAIN * np.interp(time - FLIGHT, time, copy)
                                + POST_GAIN * np.interp(time - FLIGHT - UI, time, copy))

    power = 5e-3 + 0.5e6 * time
    estimates = FIRST_LAUNCH + 5e-12 + 16 * UI * np.arange(30)
    return time, pad, receiver, clock, power, estimates, words


def run(**options):
    time, pad, receiver, clock, power, estimates, words = synthetic_lane(**options)
    return measure.measure_lane(time, pad, receiver, clock, power, VDD / 2, estimates, 200e-12, words)


def test_clean_lane():
    print("measuring a synthetic lane with known figures")
    figures = run()

    # Bits whose receiver sample at the eye centre lies half a UI and a UI of margin before the end
    last_bit = int((END - FIRST_LAUNCH - LATENCY - FLIGHT - UI / 2 - 1.5 * UI) // UI)
    assert figures["bits_compared"] == last_bit - 16 + 1 == 243
    assert figures["bit_errors"] == 0
    assert figures["latency_ui"] == pytest.approx(30.075, abs=0.002)
    assert figures["latency_last_ui"] == pytest.approx(45.075, abs=0.002)
    assert figures["pad_eye_height_mv"] == pytest.approx(2 * PAD_LEVEL * 1e3, rel=1e-3)
    lane_eye = 2 * PAD_LEVEL * (MAIN_GAIN - POST_GAIN) * 1e3
    assert figures["lane_eye_height_mv"] == pytest.approx(lane_eye, rel=1e-3)
    assert figures["simulated_ui"] == pytest.approx(350)
    assert figures["launch_edges"] == 20

    # Flat eyes sampled at their centres
    assert figures["pad_delay_ui"] == pytest.approx((LATENCY + UI / 2) / UI, abs=0.05)
    assert figures["receiver_delay_ui"] == pytest.approx((LATENCY + FLIGHT + UI / 2) / UI, abs=0.05)

    # Energy of the ramped power over the compared bits at the pad
    start = FIRST_LAUNCH + LATENCY + 16 * UI
    stop = start + figures["bits_compared"] * UI
    energy = 5e-3 * (stop - start) + 0.25e6 * (stop ** 2 - start ** 2)
    assert figures["energy_pj_per_bit"] == pytest.approx(energy / figures["bits_compared"] * 1e12, rel=1e-4)


@pytest.mark.parametrize("jitter", [{4: -6e-12, 12: -2e-12}, {4: -2e-12, 12: -6e-12}])
def test_latency_is_the_latest_word(jitter):
    print(f"checking that the latest word sets the latency, launch jitter {jitter}")
    figures = run(jitter=jitter)
    assert figures["latency_ui"] == pytest.approx(30.075 + 0.15, abs=0.002)
    assert figures["latency_last_ui"] == pytest.approx(45.075 + 0.15, abs=0.002)


def test_bit_errors_counted():
    print("flipping three received bits")
    figures = run(flipped=(40, 101, 200))
    assert figures["bit_errors"] == 3
    assert figures["lane_eye_height_mv"] < 0
    assert figures["pad_eye_height_mv"] == pytest.approx(500, rel=1e-3)


def test_swapped_receiver_pins():
    print("swapping the receiver pins")
    figures = run(receiver_sign=-1.0)
    assert figures["bit_errors"] > 80
    assert figures["lane_eye_height_mv"] < 0


def test_missing_launch_edges_fail():
    print("stopping the launch clock early")
    with pytest.raises(measure.MeasureError, match="missing"):
        run(clock_stop=8e-9)


def test_extra_launch_edge_fails():
    print("adding a stray launch clock edge")
    with pytest.raises(measure.MeasureError):
        run(extra_edge=FIRST_LAUNCH + 5 * 16 * UI + 4 * UI)


def test_launch_edge_beyond_margin_fails():
    print("moving a launch edge 250 ps from its estimate")
    with pytest.raises(measure.MeasureError, match="margin"):
        run(jitter={6: 250e-12})


def test_flat_pad_fails():
    print("measuring a lane whose pad never moves")
    time, pad, receiver, clock, power, estimates, words = synthetic_lane()
    with pytest.raises(measure.MeasureError):
        measure.measure_lane(time, np.zeros_like(pad), receiver, clock, power, VDD / 2, estimates, 200e-12,
                             words)


@pytest.mark.parametrize("peak", [12e-12, 31e-12])
def test_best_phase_finds_the_peak(peak):
    print(f"finding the sampling phase of triangular pulses peaking {peak * 1e12:.0f} ps into the UI")
    time = np.arange(0, 12e-9, STEP)
    bits = prbs.prbs7(250)
    centers = 1e-9 + UI * np.arange(bits.size) + peak
    signal = np.zeros_like(time)
    for bit, center in zip(bits, centers):
        signal += (2 * bit - 1.0) * np.clip(1 - np.abs(time - center) / UI, 0, None)
    compared = np.arange(10, 200)
    delay, height = sampling.best_phase(time, signal, bits, 1e-9, compared, UI / 2)
    assert delay == pytest.approx(peak, abs=sampling.PHASE_STEP)
    assert height == pytest.approx(2.0, abs=0.05)


def test_arrival_finds_the_offset():
    print("aligning a stream sent 57 UI late")
    time = np.arange(0, 20e-9, STEP)
    bits = prbs.prbs7(300)
    starts = 1e-9 + (57 * UI + 10e-12) + UI * np.arange(bits.size)
    signal = piecewise(time, starts, 2 * bits - 1.0, -1.0, 8e-12)
    delay = measure.arrival(time, signal, bits, 1e-9, 16)
    assert 57 * UI + 10e-12 < delay < 58 * UI + 10e-12


def test_eye_height_in_both_orders():
    print("checking the eye height with the worst samples first and last")
    bits = np.array([1, 0, 1, 0, 1, 0])
    samples = np.array([0.30, -0.20, 0.25, -0.35, 0.40, -0.30])
    assert measure.eye_height(samples, bits) == pytest.approx(0.45)
    assert measure.eye_height(samples[::-1], bits[::-1]) == pytest.approx(0.45)
    assert measure.eye_height(-samples, bits) == pytest.approx(-0.75)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(samples, np.ones(6))


def test_crossings_by_direction():
    print("checking rising and falling crossings of a sine")
    time = np.linspace(0, 1e-9, 10001)
    values = np.sin(2 * np.pi * 5e9 * time)
    rising = measure.crossings(time, values, 0.5, +1)
    falling = measure.crossings(time, values, 0.5, -1)
    assert rising[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 5e9), abs=1e-15)
    assert falling[0] == pytest.approx((np.pi - np.arcsin(0.5)) / (2 * np.pi * 5e9), abs=1e-15)
    assert rising.size == falling.size == 5
    assert measure.crossings(time, values, 0.5).size == 10


def test_grid_phase():
    print("placing UI grids, one across the wrap of the phase")
    jitter = np.tile([-2e-12, 2e-12], 10)
    phase, worst = measure.grid_phase(7e-12 + UI * np.arange(20) + jitter)
    assert phase == pytest.approx(7e-12, abs=1e-15)
    assert worst == pytest.approx(2e-12, abs=1e-15)
    phase, worst = measure.grid_phase(39e-12 + UI * np.arange(20) + jitter * 0.5)
    assert phase == pytest.approx(39e-12, abs=1e-15)
    assert worst == pytest.approx(1e-12, abs=1e-15)
    wrapped, _ = measure.grid_phase(UI * np.arange(20) + jitter)
    assert min(wrapped, UI - wrapped) < 1e-15
    with pytest.raises(measure.MeasureError):
        measure.grid_phase(UI * np.arange(20) + np.tile([0, 13e-12, 26e-12], 7)[:20])
    with pytest.raises(measure.MeasureError):
        measure.grid_phase(UI * np.arange(4))


def test_grid_phase_keeps_far_crossings_out():
    print("placing a grid past two crossings 18 ps late, and reporting them")
    times = 5e-12 + UI * np.arange(20) + np.tile([-1e-12, 1e-12], 10)
    times[[6, 13]] += 18e-12
    phase, worst = measure.grid_phase(times)
    assert phase == pytest.approx(5e-12, abs=1e-15)
    assert worst == pytest.approx(19e-12, abs=1e-15)

    # the same two crossings early give the same grid and the same worst offset
    times[[6, 13]] -= 36e-12
    phase, worst = measure.grid_phase(times)
    assert phase == pytest.approx(5e-12, abs=1e-15)
    assert worst == pytest.approx(19e-12, abs=1e-15)


def test_integrate():
    print("integrating a ramp between interpolated end points")
    time = np.linspace(0, 1e-9, 101)
    values = 2e6 * time
    expected = 1e6 * (0.805e-9 ** 2 - 0.105e-9 ** 2)
    assert measure.integrate(time, values, 0.105e-9, 0.805e-9) == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        measure.integrate(time, values, 0.5e-9, 1.5e-9)


HEADER = " time              v(padp)           i(vtx)\n"


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    print("reading a small wrdata file")
    rows = " 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 1e-12 0.25 -2e-3\n 2e-12 0.3 -3e-3\n"
    path = write(tmp_path / "good.dat", HEADER + rows)
    waves = measure.read_wrdata(path, ["v(padp)", "i(vtx)"])
    assert np.array_equal(waves["time"], [0, 1e-12, 2e-12])
    assert np.array_equal(waves["v(padp)"], [0.1, 0.25, 0.3])
    assert np.array_equal(waves["i(vtx)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + " 0 0.1 -1e-3\n",
    HEADER + " 0 0.1 -1e-3\n 1e-12 0.2 oops\n 2e-12 0.3 0\n",
    HEADER + " 0 0.1 -1e-3\n 1e-12 0.2\n 2e-12 0.3 0\n",
    HEADER + " 0 0.1 -1e-3\n 1e-12 0.2 0 5\n 2e-12 0.3 0 5\n",
    HEADER + " 0 0.1 -1e-3\n 1e-12 nan 0\n 2e-12 0.3 0\n",
    HEADER + " 0 0.1 -1e-3\n 2e-12 0.2 0\n 1e-12 0.3 0\n",
    " v(padp) time i(vtx)\n 0 0.1 0\n 1 0.2 0\n 2 0.3 0\n",
    " time v(padn) i(vtx)\n 0 0.1 0\n 1 0.2 0\n 2 0.3 0\n",
])
def test_bad_wrdata_fails(tmp_path, text):
    print("reading an empty, short or garbled wrdata file")
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(padp)", "i(vtx)"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "none.dat", ["v(padp)"])


def deck_lines(text):
    """Ports of the core and driver instances and the driver's subcircuit name."""
    lines = text.splitlines()
    core = next(line for line in lines if line.startswith("Xtx ")).split()
    driver = next(line for line in lines if line.startswith("Xdriver ")).split()
    return core[1:-1], core[-1], driver[1:-1], driver[-1]


def test_lane_deck():
    print("writing a lane deck and checking its core, driver, ties and parts")
    text, estimates, words = lane_deck.deck_text("tt", "/h.spice", "/n.spice", "/k.spice", "/run/driver_grouped.sp",
                                                 pre=2, post=8, codes=(47, 47))
    core, core_name, driver, driver_name = deck_lines(text)
    lines = driver_netlist.segment_lines(0) + driver_netlist.segment_lines(1)

    # Core: word, clocks, reset, word clock, 12 tap lines, supplies
    assert core_name == "transmitter_core"
    assert core[:16] == [f"word{bit}" for bit in range(16)]
    assert core[16:22] == ["ck0", "ck90", "ck180", "ck270", "reset", "ck1g5625"]
    assert core[22:34] == lines and core[34:] == ["vdd_tx", "vss"]

    # Driver: the same tap lines, 60 selects, 14 code bits, pads and supplies
    assert driver_name == "driver_grouped"
    assert len(driver) == 12 + 2 * slice_map.SLICES + 2 * lane_deck.CODE_BITS + 4
    assert driver[:12] == lines and driver[-4:] == ["padp", "padn", "vdd_tx", "vss"]

    # Slices 0 and 1 on pre (01), 2 to 9 on post (10), the rest on main
    selects = driver[12:12 + 2 * slice_map.SLICES]
    assert selects[0:4] == ["vss", "vdd_tx"] * 2
    assert selects[4:20] == ["vdd_tx", "vss"] * 8
    assert selects[20:] == ["vss"] * 40

    # Codes, MSB first: 47 is 0101111
    codes = driver[12 + 2 * slice_map.SLICES:-4]
    ties = {0: "vss", 1: "vdd_tx"}
    assert codes == [ties[bit] for bit in lane_deck.code_bits(47) + lane_deck.code_bits(47)]
    assert lane_deck.code_bits(5) == [0, 0, 0, 0, 1, 0, 1]
    assert lane_deck.code_bits(47) == [0, 1, 0, 1, 1, 1, 1]
    assert lane_deck.code_bits(64) == [1, 0, 0, 0, 0, 0, 0]

    # Parts included by their absolute paths, the grouped driver last
    for part in lane_deck.PARTS:
        assert f".include {part}" in text
    assert ".include /run/driver_grouped.sp" in text
    assert lane_deck.TRANSMITTER == spice_env.ROOT / "spice" / "transmitter.sp"
    assert lane_deck.TRANSMITTER.is_absolute()

    # Method, step and solver
    assert "\n.options klu\n" in text and "method" not in text
    assert f"tran 1p {lane_deck.STOP_TIME * 1e9:g}n 0 2.5p uic" in text
    assert "rusage all" in text


@pytest.mark.parametrize("pre, post", [(0, 0), (4, 8), (3, 1), (1, 3)])
def test_lane_deck_selects_follow_the_slice_map(pre, post):
    print(f"checking the 60 select ties at pre {pre} post {post}")
    text, _, _ = lane_deck.deck_text("tt", "/h.spice", "/n.spice", "/k.spice", "/g.sp", pre=pre, post=post,
                                     codes=(47, 47))
    selects = deck_lines(text)[2][12:12 + 2 * slice_map.SLICES]
    ties = {"vss": 0, "vdd_tx": 1}
    pairs = [(ties[selects[2 * index]], ties[selects[2 * index + 1]]) for index in range(slice_map.SLICES)]
    assert pairs == slice_map.tap_selects(pre, post)
    assert pairs.count((0, 1)) == pre and pairs.count((1, 0)) == post


def test_lane_deck_with_the_full_driver():
    print("writing the lane deck on the full driver, 2.5 ns long")
    text, estimates, _ = lane_deck.deck_text("tt", "/h.spice", "/n.spice", "/k.spice", driver="driver",
                                             stop_time=2.5e-9, codes=(47, 47))
    assert deck_lines(text)[3] == "driver"
    assert "driver_grouped" not in text
    assert "tran 1p 2.5n 0 2.5p uic" in text
    assert estimates[-1] > 2.5e-9 and estimates.size == 4
    with pytest.raises(ValueError, match="netlist file"):
        lane_deck.deck_text("tt", "/h.spice", "/n.spice", "/k.spice", codes=(47, 47))
    with pytest.raises(ValueError, match="unknown driver"):
        lane_deck.deck_text("tt", "/h.spice", "/n.spice", "/k.spice", "/g.sp", driver="transmitter", codes=(47, 47))


def test_lane_deck_takes_its_codes():
    print("checking that the deck ties the codes it is given and fails without them")
    text, _, _ = lane_deck.deck_text("ss_hot", "/h.spice", "/n.spice", "/k.spice", "/g.sp", codes=(74, 73))
    codes = deck_lines(text)[2][12 + 2 * slice_map.SLICES:-4]
    # 74 is 1001010 and 73 is 1001001
    assert codes[:7] == ["vdd_tx", "vss", "vss", "vdd_tx", "vss", "vdd_tx", "vss"]
    assert codes[7:] == ["vdd_tx", "vss", "vss", "vdd_tx", "vss", "vss", "vdd_tx"]
    with pytest.raises(ValueError, match="codes"):
        lane_deck.deck_text("ss_hot", "/h.spice", "/n.spice", "/k.spice", "/g.sp")
    with pytest.raises(ValueError, match="fit"):
        lane_deck.deck_text("ss_hot", "/h.spice", "/n.spice", "/k.spice", "/g.sp", codes=(128, 73))


def test_transmitter_levels():
    print("checking the transmitter core and top in spice/transmitter.sp")
    lines = driver_netlist.segment_lines(0) + driver_netlist.segment_lines(1)
    text = lane_deck.TRANSMITTER.read_text()
    logical = re.sub(r"\n\+", " ", text).splitlines()
    heads = {line.split()[1]: line.split()[2:] for line in logical if line.startswith(".subckt")}
    assert heads["transmitter_core"][22:] == lines + ["vdd", "vss"]
    top = heads["transmitter"]
    assert top[22:82] == [f"sel{index}_{bit}" for index in range(30) for bit in (1, 0)]
    calibration = ["rref", "cal_enable", "cal_pulldown", "cmp_swap", "cmp_clk", "cmp_out"]
    assert top[-10:] == calibration + ["padp", "padn", "vdd", "vss"] and len(top) == 22 + 60 + 14 + 6 + 4

    # The core's tap-line wires and the top's full driver
    for line in lines:
        assert f"Cw_{line} {line} vss {{1.5f*cap_scale}}" in text
    driver = next(line for line in logical if line.startswith("xdriver")).split()
    assert driver[-1] == "driver" and driver[1:-1] == lines + top[22:96] + top[-4:]

    # The calibration on the same codes
    codes = top[82:96]
    assert codes[0] == "pu_code6" and codes[-1] == "pd_code0"
    replicas = next(line for line in logical if line.startswith("xcalibration")).split()
    assert replicas[-1] == "calibration" and replicas[1:-1] == calibration + codes + ["vdd", "vss"]
    assert ".include spice/calibration.sp" in text
    core = next(line for line in logical if line.startswith("xcore")).split()
    assert core[-1] == "transmitter_core" and core[1:-1] == top[:22] + lines + ["vdd", "vss"]


def test_launch_estimates_and_data():
    print("checking launch estimates and the D input of one flip-flop")
    estimates = lane_deck.launch_estimates()
    # first ck90 rise after the 600 ps release is at 680 ps
    assert estimates[0] == pytest.approx(680e-12 + 5e-12 + lane_deck.DIVIDER_DELAY + lane_deck.TREE_DELAY)
    assert np.allclose(np.diff(estimates), 16 * UI)
    assert estimates[-1] > lane_deck.STOP_TIME

    # D carries the inverted bit and changes half a word clock after each estimate
    points = lane_deck.data_pwl([1, 0, 0, 1], estimates).split()
    assert points[:2] == ["0", "0"]
    change = (estimates[0] + 8 * UI) * 1e12
    assert points[2:6] == [f"{change - 5:.1f}p", "0", f"{change + 5:.1f}p", "{vdd}"]
    assert float(points[6][:-1]) == pytest.approx((estimates[2] + 8 * UI) * 1e12 - 5)
    assert len(points) == 10


def test_short_run_fails(tmp_path):
    print("reading a run that stopped early")
    names = " ".join(lane_deck.WAVES.values())
    rows = "\n".join(f" {t:.6e} " + " ".join(["0.1"] * 8) for t in np.arange(0, 8e-9, 1e-12))
    path = write(tmp_path / "lane.dat", f" time {names}\n{rows}\n")
    with pytest.raises(measure.MeasureError, match="stopped"):
        lane_deck.read_waves(path)
    rows = "\n".join(f" {t:.6e} " + " ".join(["0.1"] * 8) for t in np.linspace(0, lane_deck.STOP_TIME, 200))
    path = write(tmp_path / "lane.dat", f" time {names}\n{rows}\n")
    with pytest.raises(measure.MeasureError, match="too few"):
        lane_deck.read_waves(path)


def test_lane_prints_figures(signoff_environment, monkeypatch, capsys):
    print("checking the figure lines that signoff reads")
    figures = run() | {"cpu_seconds": 912.4, "bench_cpu_seconds": 1490.0, "eye_height_error_pct": 2.5,
                       "model_eye_height_mv": 122.0, "reconvolution_error_pct": 0.9, "truncation_loss_pct": 2.8,
                       "far_end_rms_mv": 3.1, "pu_code": 47, "pd_code": 48, "ffe_pre": 2, "ffe_post": 8,
                       "blocks_zout_ohm": 49.5}
    calls = []

    def fake_run(folder, corner, header, netlist, env):
        calls.append((Path(folder), corner, Path(header)))
        return figures

    monkeypatch.setattr(lane, "run_corner", fake_run)
    assert lane.main([]) == 0
    assert calls == [(signoff_environment, "tt", signoff_environment / "header.spice")]
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(lines) == set(lane.FIGURES) | {"blocks_zout_ohm"}
    assert lines["pd_code"] == "48" and lines["eye_height_error_pct"] == "2.5"
    assert lines["bit_errors"] == "0" and lines["bits_compared"] == "243"
    assert float(lines["latency_ui"]) == pytest.approx(30.075, abs=0.001)
    assert lines["cpu_seconds"] == "912.4"


def test_lane_fails_on_a_failed_run(signoff_environment, monkeypatch, capsys):
    print("checking that a failed run or measurement exits non-zero")
    for failure in (RuntimeError("ngspice failed"), measure.MeasureError("no crossings"),
                    FileNotFoundError("spice/transmitter.sp not found")):
        def fake_run(*arguments, failure=failure):
            raise failure
        monkeypatch.setattr(lane, "run_corner", fake_run)
        assert lane.main([]) == 1
        assert " = " not in capsys.readouterr().out


def test_missing_part_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.run_corner(tmp_path, "tt", tmp_path / "h", tmp_path / "n", {},
                        parts=(tmp_path / "none.sp",) * 3)


def test_write_deck_puts_the_grouped_driver_in_the_run(tmp_path, monkeypatch):
    print("writing a lane run folder at pre 4 post 8")
    monkeypatch.setattr(lane_deck.kit_cells, "write_reduced_cells", lambda folder, names: Path(folder) / "kit.spice")
    (tmp_path / "lane.dat").write_text("old")
    deck, _, _ = lane_deck.write_deck(tmp_path, "tt", tmp_path / "h", tmp_path / "n", pre=4, post=8,
                                      codes=(47, 47))
    grouped = (tmp_path / "driver_grouped.sp").read_text()
    assert grouped == "\n".join(driver_netlist.grouped(4, 8))
    assert [line.split()[-1] for line in grouped.splitlines() if line.startswith("x")] == \
        ["mult=4", "mult=8", "mult=3", "mult=15"]
    assert f".include {tmp_path / 'driver_grouped.sp'}" in deck.read_text()
    assert not (tmp_path / "lane.dat").exists()

    # The full driver needs no file of its own
    other = tmp_path / "full"
    other.mkdir()
    deck, _, _ = lane_deck.write_deck(other, "tt", tmp_path / "h", tmp_path / "n", grouped=False, codes=(47, 47))
    assert not (other / "driver_grouped.sp").exists()
    assert deck_lines(deck.read_text())[3] == "driver"


NGSPICE_REPORT = """No. of Data Rows : 5412
Total analysis time (seconds) = 905.318

Total elapsed time (seconds) = 905.402
"""


def test_analysis_seconds_from_a_known_log():
    print("reading ngspice's analysis time from a known log")
    assert lane_deck.analysis_seconds(NGSPICE_REPORT) == pytest.approx(905.318)
    assert lane_deck.analysis_seconds("Total analysis time (seconds) = 2.5e+01\n") == pytest.approx(25.0)


@pytest.mark.parametrize("log", [
    "",
    "No. of Data Rows : 5412\nTotal elapsed time (seconds) = 905.402\n",
    "Total analysis time (seconds) = \n",
    "Total analysis time (seconds) = 9o5.3\n",
    "Total analysis time (seconds) = nan\n",
    "Total analysis time (seconds) = -3\n",
])
def test_analysis_seconds_fails_on_a_bad_log(log):
    print(f"reading a log without a readable analysis time: {log[:40]!r}")
    with pytest.raises(measure.MeasureError):
        lane_deck.analysis_seconds(log)


def test_cpu_seconds_count_work_not_waiting(tmp_path):
    print("timing a child that computes for 0.4 s and one that sleeps for 0.6 s")
    busy = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
    code, busy_seconds = lane_deck.run_timed([sys.executable, "-c", busy], tmp_path, None, tmp_path / "busy.log")
    assert code == 0 and 0.4 <= busy_seconds < 1.0
    sleep = "import time\ntime.sleep(0.6)\n"
    code, sleep_seconds = lane_deck.run_timed([sys.executable, "-c", sleep], tmp_path, None, tmp_path / "sleep.log")
    assert code == 0 and sleep_seconds < 0.3


def test_runner_reports_exit_and_time_out(tmp_path):
    print("running a child that fails and one that outlives its time-out")
    code, _ = lane_deck.run_timed([sys.executable, "-c", "print('error: no'); raise SystemExit(3)"], tmp_path, None,
                                  tmp_path / "fail.log")
    assert code == 3 and "error: no" in (tmp_path / "fail.log").read_text()
    with pytest.raises(subprocess.TimeoutExpired):
        lane_deck.run_timed([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, None,
                            tmp_path / "slow.log", timeout_s=0.5)


@pytest.mark.parametrize("log, code, failure", [
    ("No. of Data Rows : 5412\n", 0, measure.MeasureError),
    (NGSPICE_REPORT + "Error: no such vector padp\n", 0, RuntimeError),
    (NGSPICE_REPORT, 1, RuntimeError),
])
def test_run_without_a_good_report_fails(tmp_path, monkeypatch, log, code, failure):
    print(f"running a deck whose log ends {log.splitlines()[-1]!r} with exit {code}")

    def fake_run(command, folder, env, log_path, timeout_s):
        Path(log_path).write_text(log)
        return code, 1.5

    monkeypatch.setattr(lane_deck, "run_timed", fake_run)
    with pytest.raises(failure):
        lane_deck.run_ngspice(tmp_path / "lane.sp", {})


def test_run_with_a_good_report(tmp_path, monkeypatch):
    print("running a deck whose log holds the analysis time")
    calls = []

    def fake_run(command, folder, env, log_path, timeout_s):
        calls.append((command, Path(folder)))
        Path(log_path).write_text(NGSPICE_REPORT)
        return 0, 897.5

    monkeypatch.setattr(lane_deck, "run_timed", fake_run)
    _, cpu_seconds, analysis = lane_deck.run_ngspice(tmp_path / "lane.sp", {})
    assert cpu_seconds == 897.5 and analysis == pytest.approx(905.318)
    assert calls == [(["ngspice", "-b", "lane.sp"], tmp_path)]


def test_lane_deck_takes_extra_options():
    print("adding a solver option to the lane deck")
    text, _, _ = lane_deck.deck_text("tt", "/h.spice", "/n.spice", "/k.spice", "/g.sp", options=("trtol=1e6",),
                                     codes=(47, 47))
    assert "\n.options klu trtol=1e6\n" in text


@pytest.mark.parametrize("model_mv, lane_mv, error", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0),
                                                      (100.0, 125.0, 20.0), (125.0, 100.0, 25.0)])
def test_model_agreement_is_the_size_of_the_error(monkeypatch, tmp_path, model_mv, lane_mv, error):
    print(f"model eye {model_mv} mV against the lane's {lane_mv} mV")
    from types import SimpleNamespace

    from model import eye

    waves = {"supply": np.full(4, 0.7), "time": np.arange(4.0), "clock": np.zeros(4)}
    monkeypatch.setattr(lane_deck, "read_waves", lambda path: waves)
    monkeypatch.setattr(measure, "launch_edges", lambda *arguments: np.array([1e-9, 1.64e-9]))
    report = SimpleNamespace(receiver_pulse="pulse", response=SimpleNamespace(error_pct=0.9, truncation_loss_pct=2.8),
                             far_end_rms=3e-3)
    monkeypatch.setattr(lane, "model_run", lambda *arguments, **keywords: report)
    seen = []

    def fake_eye(pulse, bits, first, last):
        seen.append((pulse, bits.size, first, last))
        return model_mv * 1e-3, 0.0

    monkeypatch.setattr(eye, "noiseless_eye", fake_eye)
    words = np.ones((3, 16), dtype=int)
    figures = {"first_bit": 16, "last_bit": 30, "lane_eye_height_mv": lane_mv}
    found = lane.model_agreement(tmp_path, None, words, figures, None, (2, 8), "tt")
    assert found["eye_height_error_pct"] == pytest.approx(error)
    assert found["model_eye_height_mv"] == pytest.approx(model_mv)
    assert (found["reconvolution_error_pct"], found["truncation_loss_pct"]) == (0.9, 2.8)
    assert seen == [("pulse", 32, 16, 30)]

    # A closed lane eye leaves nothing to agree with: the agreement is not measured, so its row fails
    closed = lane.model_agreement(tmp_path, None, words, figures | {"lane_eye_height_mv": -5.0}, None, (2, 8), "tt")
    assert "eye_height_error_pct" not in closed
    assert closed["model_eye_height_mv"] == pytest.approx(model_mv)
