"""Driver netlist and grouping check tests"""

import re

import numpy as np
import pytest

from bench import group_check, measure
from model import slice_map
from spice.generate import driver

SELECTS = {(0, 0): "main", (0, 1): "pre", (1, 0): "post"}
STOP = group_check.STOP_TIME


def instances(lines):
    """Slice instances of a driver text as (name, ports, mult)."""
    found = []
    for line in lines:
        words = line.split()
        if not words or not line.startswith("x"):
            continue
        mult = 1
        if words[-1].startswith("mult="):
            mult = int(words.pop()[5:])
        assert words[-1] == "sst_slice", line
        found.append((words[0], words[1:-1], mult))
    return found


def segment_of(ports):
    """Segment whose six tap lines an instance takes, which must be one segment in port order."""
    segments = {int(re.fullmatch(r"\w+_s(\d)", port).group(1)) for port in ports[:6]}
    assert len(segments) == 1
    segment = segments.pop()
    assert ports[:6] == driver.segment_lines(segment)
    return segment


def subckt_ports(lines, name):
    start = lines.index(f".subckt {name}")
    ports = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def test_full_driver_has_30_slices():
    print("checking the 30 slices of the full driver, 15 on each segment")
    lines = driver.full()
    found = instances(lines)
    assert len(found) == 30
    for index, (name, ports, mult) in enumerate(found):
        assert name == f"xslice{index}" and mult == 1
        assert segment_of(ports) == index // 15
        assert ports[6:8] == [f"sel{index}_1", f"sel{index}_0"]
        assert ports[-4:] == ["padp_bus", "padn_bus", "vdd", "vss"]
    assert lines[-2] == ".ends driver"


def test_committed_driver_matches_its_generator():
    print("checking that spice/driver.sp is what its generator writes")
    assert driver.OUTPUT.read_text() == "\n".join(driver.full())


def test_grouped_and_full_ports_agree():
    print("checking that the grouped and the full driver have the same ports and wires")
    full = driver.full()
    grouped = driver.grouped(4, 8)
    ports = subckt_ports(full, "driver")
    assert ports == subckt_ports(grouped, "driver_grouped")
    assert len(ports) == 12 + 60 + 14 + 4
    assert ports[:12] == driver.segment_lines(0) + driver.segment_lines(1)
    wires = [line for line in full if line.startswith("Cw_")]
    assert wires == [line for line in grouped if line.startswith("Cw_")]
    assert all("*cap_scale}" in line for line in wires)


@pytest.mark.parametrize("pre, post, expected", [
    (0, 0, [(0, "main", 15), (1, "main", 15)]),
    (4, 8, [(0, "pre", 4), (0, "post", 8), (0, "main", 3), (1, "main", 15)]),
])
def test_grouped_instances(pre, post, expected):
    print(f"checking the grouped driver at pre {pre} post {post}")
    found = instances(driver.grouped(pre, post))
    taps = slice_map.tap_selects(pre, post)
    seen = []
    for name, ports, mult in found:
        segment = segment_of(ports)
        select = ports[6:8]
        first = int(re.fullmatch(r"sel(\d+)_1", select[0]).group(1))
        assert select[1] == f"sel{first}_0"
        seen.append((segment, SELECTS[taps[first]], mult))
        assert name == f"xs{segment}_{SELECTS[taps[first]]}"
    assert seen == expected


@pytest.mark.parametrize("pre", range(slice_map.PRE_MAX + 1))
@pytest.mark.parametrize("post", range(slice_map.POST_MAX + 1))
def test_every_setting_covers_each_slice_once(pre, post):
    print(f"checking that the groups at pre {pre} post {post} cover every slice once")
    found = instances(driver.grouped(pre, post))
    taps = slice_map.tap_selects(pre, post)
    covered = []
    for _, ports, mult in found:
        segment = segment_of(ports)
        first = int(re.fullmatch(r"sel(\d+)_1", ports[6]).group(1))
        group = list(range(first, first + mult))
        assert all(index // 15 == segment for index in group)
        assert all(taps[index] == taps[first] for index in group)
        covered += group
    assert sorted(covered) == list(range(30))
    for segment in range(2):
        assert sum(mult for _, ports, mult in found if segment_of(ports) == segment) == 15
    assert [SELECTS[taps[index]] for index in range(30)].count("pre") == pre
    assert [SELECTS[taps[index]] for index in range(30)].count("post") == post


@pytest.mark.parametrize("pre, post", [(5, 0), (0, 9), (-1, 2), (2.0, 8)])
def test_grouped_rejects_a_bad_setting(pre, post):
    print(f"grouping at pre {pre!r} post {post!r}, which must fail")
    with pytest.raises((ValueError, TypeError)):
        driver.grouped(pre, post)


def edge_wave(shift=0.0, level=0.25, scale=1.0, points=None):
    """A 10 ps rising edge at 1 ns and a falling one at 1.6 ns, sampled on points or every 2.5 ps."""
    time = np.linspace(0, STOP, 1001) if points is None else points
    knots = np.array([0, 1e-9, 1.01e-9, 1.6e-9, 1.61e-9, STOP]) + np.array([0, 1, 1, 1, 1, 0]) * shift
    levels = np.array([-level, -level, level, level, -level, -level]) * scale
    return time, np.interp(time, knots, levels)


def test_difference_known_answer():
    print("comparing an edge with itself, with a 5 uV offset and at twice its size")
    first = edge_wave()
    assert group_check.largest_difference(first, first) == 0
    assert group_check.largest_difference(first, (first[0], first[1] + 5e-6)) == pytest.approx(5e-6, rel=1e-9)
    assert group_check.largest_difference(first, edge_wave(scale=2.0)) == pytest.approx(0.25, rel=1e-9)


def test_difference_of_a_shifted_edge():
    print("comparing an edge with a copy 1 ps later")
    # 0.5 V in 10 ps is 50 mV a ps
    difference = group_check.largest_difference(edge_wave(), edge_wave(shift=1e-12))
    assert difference == pytest.approx(0.05, rel=1e-6)


def test_difference_ignores_the_time_points():
    print("comparing one waveform sampled on two different sets of time points")
    knots = np.array([0, 1e-9, 1.01e-9, 1.6e-9, 1.61e-9, STOP])
    first = edge_wave(points=np.union1d(np.linspace(0, STOP, 777), knots))
    second = edge_wave(points=np.union1d(np.linspace(0, STOP, 1313), knots))
    assert group_check.largest_difference(first, second) < 1e-12


def test_difference_in_both_orders():
    print("checking that the order of the two runs does not change the difference")
    first = edge_wave()
    second = (first[0], first[1] + np.where(first[0] > 2e-9, 3e-6, -7e-6))
    assert group_check.largest_difference(first, second) == pytest.approx(7e-6, rel=1e-6)
    assert group_check.largest_difference(second, first) == pytest.approx(7e-6, rel=1e-6)


@pytest.mark.parametrize("differences", [
    {"ffe_off": 0.002, "pre4_post8": 0.02},
    {"ffe_off": 0.02, "pre4_post8": 0.002},
])
def test_verdict_finds_the_failing_setting(differences):
    print(f"judging differences {differences}")
    failed = group_check.verdict(differences)
    assert failed == [name for name, value in differences.items() if value == 0.02]


def test_verdict_fails_a_missing_run():
    print("judging a missing, a garbled and a passing difference")
    assert group_check.verdict({"ffe_off": 0.0, "pre4_post8": None}) == ["pre4_post8"]
    assert group_check.verdict({"ffe_off": float("nan"), "pre4_post8": 0.0}) == ["ffe_off"]
    assert group_check.verdict({"ffe_off": 0.0, "pre4_post8": 0.00999}) == []


@pytest.mark.parametrize("first, second", [
    (edge_wave(points=np.linspace(0, 2.0e-9, 801)), edge_wave()),
    (edge_wave(points=np.linspace(10e-12, STOP, 801)), edge_wave()),
    ((np.linspace(0, STOP, 5), np.array([0, 0.1, np.nan, 0.1, 0])), edge_wave()),
    ((np.linspace(0, STOP, 5), np.zeros(4)), edge_wave()),
    ((np.array([0, 1e-9, 1e-9, STOP]), np.zeros(4)), edge_wave()),
])
def test_difference_of_a_bad_waveform_fails(first, second):
    print("comparing a short, late, garbled or mismatched waveform, which must fail")
    for pair in ((first, second), (second, first)):
        with pytest.raises(measure.MeasureError):
            group_check.largest_difference(*pair)


HEADER = " time v(padp) v(padn)\n"


def test_read_pad(tmp_path):
    print("reading padp - padn from a short wrdata file that starts at 1 fs, as a uic run does")
    time = np.append(1e-15, np.linspace(0.25e-9, STOP, 10))
    rows = "".join(f" {t:.6e} {0.4 + t * 1e8:.6f} {0.3:.6f}\n" for t in time)
    (tmp_path / "lane.dat").write_text(HEADER + rows)
    read_time, pad = group_check.read_pad(tmp_path / "lane.dat")
    assert np.allclose(read_time, time)
    assert np.allclose(pad, 0.1 + time * 1e8)


@pytest.mark.parametrize("text", [
    None,
    "",
    HEADER + " 0 0.4 0.3\n 1e-9 0.4 0.3\n 2e-9 0.4 0.3\n",
    HEADER + " 0 0.4 0.3\n 1e-9 0.4 0.3\n 2.5e-9 0.4 oops\n",
    " time v(padp) v(rxp)\n 0 0.4 0.3\n 1e-9 0.4 0.3\n 2.5e-9 0.4 0.3\n",
    HEADER + " 1e-12 0.4 0.3\n 1e-9 0.4 0.3\n 2.5e-9 0.4 0.3\n",
])
def test_read_pad_fails_on_a_bad_file(tmp_path, text):
    print("reading a missing, empty, short, garbled or late wrdata file")
    path = tmp_path / "lane.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError):
        group_check.read_pad(path)


def fake_runs(monkeypatch, offsets, failing=()):
    """Replace the ngspice runs by edge waveforms, the grouped one offset by a setting's value in V."""
    calls = []

    def fake_run(setting, grouped, base, options):
        calls.append((setting, grouped, base.name, options))
        if (setting, grouped) in failing:
            raise RuntimeError("ngspice failed")
        time, value = edge_wave()
        return time, value + (offsets[setting] if grouped else 0.0), 300.0 if not grouped else 90.0

    monkeypatch.setattr(group_check, "run", fake_run)
    return calls


def figure_lines(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_check_passes_equal_runs(monkeypatch, capsys):
    print("running the check on equal waveforms")
    calls = fake_runs(monkeypatch, {"ffe_off": 0.0, "pre4_post8": 2e-6})
    assert group_check.main([]) == 0
    assert sorted(calls) == sorted((setting, grouped, "group_check", ()) for setting in group_check.SETTINGS
                                   for grouped in (False, True))
    figures = figure_lines(capsys.readouterr().out)
    assert float(figures["ffe_off_difference_mv"]) == 0
    assert float(figures["pre4_post8_difference_mv"]) == pytest.approx(0.002)
    assert float(figures["pre4_post8_cpu_ratio"]) == pytest.approx(0.3)


@pytest.mark.parametrize("offsets", [{"ffe_off": 20e-6, "pre4_post8": 0.0},
                                     {"ffe_off": 0.0, "pre4_post8": -20e-6}])
def test_check_fails_a_difference(monkeypatch, capsys, offsets):
    print(f"running the check with grouped offsets {offsets}")
    fake_runs(monkeypatch, offsets)
    assert group_check.main([]) == 1
    assert "group check failed" in capsys.readouterr().err


def test_check_fails_a_failed_run(monkeypatch, capsys):
    print("running the check with one run failing")
    fake_runs(monkeypatch, {"ffe_off": 0.0, "pre4_post8": 0.0}, failing={("pre4_post8", True)})
    assert group_check.main([]) == 1
    output = capsys.readouterr()
    assert "pre4_post8_difference_mv" not in output.out and "pre4_post8" in output.err


def test_fixed_step_runs_in_its_own_folder(monkeypatch):
    print("running the check with the step fixed")
    calls = fake_runs(monkeypatch, {"ffe_off": 0.0, "pre4_post8": 0.0})
    assert group_check.main(["--fixed-step"]) == 0
    assert {(base, options) for _, _, base, options in calls} == {("group_check_fixed_step", ("trtol=1e6",))}


def test_pin_inductors_sit_between_the_pad_buses_and_the_pads():
    print("checking the pin inductor, its resistance and substrate capacitors on both pins")
    lines = [line.split() for line in driver.full() if line[:1] in ("L", "R", "C") and "pin_" in line]
    for pad in ("padp", "padn"):
        inductor = [words for words in lines if words[0] == f"Lpin_{pad}"]
        resistor = [words for words in lines if words[0] == f"Rpin_{pad}"]
        assert inductor and inductor[0][1] == f"{pad}_bus" and float(inductor[0][3]) == 200e-12
        assert resistor and resistor[0][1] == inductor[0][2] and resistor[0][2] == pad
        assert "res_scale" in resistor[0][3]
        assert sorted(words[1] for words in lines if words[0].startswith(f"Cpin_{pad}")) == [pad, f"{pad}_bus"]
