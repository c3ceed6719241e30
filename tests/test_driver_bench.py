"""Driver bench measurement tests"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from bench import driver_bench, measure, spice_env
from model import slice_map
from spice.generate import driver as driver_netlist

PAD = 150e-15
NYQUIST = 12.5e9


def pin_admittance(ohms, farads, frequency):
    return 1 / ohms + 2j * np.pi * frequency * farads


def loaded_network(admittance_p, admittance_n, load_ohms=100):
    """Z matrix of two uncoupled pins with a differential load between them."""
    admittance = np.zeros(np.shape(admittance_p) + (2, 2), dtype=complex)
    admittance[..., 0, 0] = admittance_p + 1 / load_ohms
    admittance[..., 1, 1] = admittance_n + 1 / load_ohms
    admittance[..., 0, 1] = admittance[..., 1, 0] = -1 / load_ohms
    return np.linalg.inv(admittance)


def network_columns(network):
    """Pin voltages with 1 A into padp, then into padn."""
    return (network[..., 0, 0], network[..., 1, 0]), (network[..., 0, 1], network[..., 1, 1])


# small-signal and chord impedance

def test_small_signal_impedance_of_a_pin():
    print("50 Ohm with 150 fF at 10 MHz reads 50 Ohm")
    current = pin_admittance(50, PAD, 10e6)
    assert driver_bench.small_signal_impedance(1.0, current) == pytest.approx(50, abs=1e-3)


def test_small_signal_impedance_uses_the_voltage():
    print("0.5 V over 5 mA is 100 Ohm, not 200")
    assert driver_bench.small_signal_impedance(0.5, 0.005) == pytest.approx(100)


@pytest.mark.parametrize("volts, current", [(1.0, -0.02), (1.0, 0.02j), (1.0, 0), (0, 0.02),
                                            (float("nan"), 0.02), (1.0, complex(float("inf"), 0))])
def test_small_signal_impedance_rejects_bad_input(volts, current):
    print(f"{volts} V and {current} A must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.small_signal_impedance(volts, current)


def test_chord_of_a_pull_up_and_a_pull_down():
    print("VDD/4 across each leg at 3.5 mA is 50 Ohm")
    assert driver_bench.chord_impedance(0.525, 0.7, -0.0035) == pytest.approx(50)
    assert driver_bench.chord_impedance(0.175, 0.0, 0.0035) == pytest.approx(50)


@pytest.mark.parametrize("pad, rail, current", [(0.525, 0.0, -0.0035), (0.175, 0.7, 0.0035),
                                                (0.525, 0.7, 0.0035), (0.525, 0.7, 0.0),
                                                (float("nan"), 0.7, -0.0035)])
def test_chord_rejects_a_wrong_rail_or_sign(pad, rail, current):
    print(f"pad {pad} V, rail {rail} V and {current} A must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.chord_impedance(pad, rail, current)


# worst of four and lowest

@pytest.mark.parametrize("values, expected", [
    ({"padp_pull_up": 47.0, "padp_pull_down": 54.0, "padn_pull_up": 50.5, "padn_pull_down": 49.0},
     ("padp_pull_down", 54.0)),
    ({"padn_pull_down": 49.0, "padn_pull_up": 50.5, "padp_pull_down": 54.0, "padp_pull_up": 47.0},
     ("padp_pull_down", 54.0)),
    ({"padp_pull_up": 46.0, "padp_pull_down": 53.0, "padn_pull_up": 50.5, "padn_pull_down": 49.0},
     ("padp_pull_up", 46.0)),
    ({"padn_pull_down": 49.0, "padn_pull_up": 50.5, "padp_pull_down": 53.0, "padp_pull_up": 46.0},
     ("padp_pull_up", 46.0)),
])
def test_farthest_from_50_in_both_orders_and_on_both_sides(values, expected):
    print(f"farthest from 50 Ohm among {values}")
    assert driver_bench.farthest_from(values) == expected


@pytest.mark.parametrize("values", [{}, {"padp_pull_up": float("nan"), "padn_pull_up": 50.0}])
def test_farthest_from_rejects_missing_values(values):
    print(f"{values} must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.farthest_from(values)


@pytest.mark.parametrize("values", [{"data1": 6.5, "data0": 7.2}, {"data0": 7.2, "data1": 6.5}])
def test_lowest_in_both_orders(values):
    print(f"lowest of {values}")
    assert driver_bench.lowest(values) == ("data1", 6.5)


# return loss

def test_return_loss_of_50_ohm_and_a_pad_against_its_closed_form():
    print("50 Ohm and 150 fF on each pin, behind a 100 Ohm load, against -jwCR / (2 + jwCR)")
    frequency = np.linspace(0.1e9, NYQUIST, 125)
    admittance = pin_admittance(50, PAD, frequency)
    network = loaded_network(admittance, admittance)
    reflection = driver_bench.differential_reflection(
        driver_bench.driver_admittance(driver_bench.impedance_matrix(*network_columns(network))))
    product = 2j * np.pi * frequency * PAD * 50
    np.testing.assert_allclose(reflection, -product / (2 + product), rtol=1e-9, atol=1e-12)
    loss = driver_bench.return_loss_db(reflection)
    print(f"return loss at 12.5 GHz = {loss[-1]:.3f} dB")
    assert loss[-1] == pytest.approx(10.98, abs=0.01)
    assert driver_bench.worst_in_band(frequency, loss) == (pytest.approx(loss[-1]), pytest.approx(NYQUIST))


def test_unequal_pins_average_their_reflections():
    print("padp 40 Ohm and padn 60 Ohm give Sdd11 = (-1/9 + 1/11) / 2")
    network = loaded_network(np.full(1, 1 / 40), np.full(1, 1 / 60))
    admittance = driver_bench.driver_admittance(driver_bench.impedance_matrix(*network_columns(network)))
    np.testing.assert_allclose(admittance[0], [[1 / 40, 0], [0, 1 / 60]], atol=1e-12)
    reflection = driver_bench.differential_reflection(admittance)
    assert reflection[0] == pytest.approx((-1 / 9 + 1 / 11) / 2, abs=1e-12)


def test_coupled_pins_reflect_their_odd_mode():
    print("50 Ohm pins with 200 Ohm between them: the odd-mode half is 50 || 100 Ohm, so Sdd11 = -0.2")
    coupling = 1 / 200
    network = loaded_network(np.full(1, 1 / 50 + coupling), np.full(1, 1 / 50 + coupling))
    network = np.linalg.inv(np.linalg.inv(network) + np.array([[0, -coupling], [-coupling, 0]]))
    admittance = driver_bench.driver_admittance(driver_bench.impedance_matrix(*network_columns(network)))
    assert driver_bench.differential_reflection(admittance)[0] == pytest.approx(-0.2, abs=1e-12)


def test_impedance_matrix_puts_each_injection_in_its_column():
    print("1 A into padp fills the first column, into padn the second")
    network = driver_bench.impedance_matrix(([1.0], [2.0]), ([3.0], [4.0]))
    np.testing.assert_array_equal(network[0], [[1, 3], [2, 4]])


def test_a_matched_driver_reflects_nothing_at_low_frequency():
    print("50 Ohm pins and no pad: the loss is large, and a factor of 2 in the load would show")
    admittance = np.full(1, 1 / 50 + 0j)
    network = loaded_network(admittance, admittance)
    driver = driver_bench.driver_admittance(driver_bench.impedance_matrix(*network_columns(network)))
    assert abs(driver_bench.differential_reflection(driver)[0]) < 1e-12
    wrong = driver_bench.driver_admittance(driver_bench.impedance_matrix(*network_columns(network)), 50)
    assert abs(driver_bench.differential_reflection(wrong)[0]) > 0.1


@pytest.mark.parametrize("into_p, into_n", [
    (([1.0], [2.0]), ([3.0, 4.0], [4.0, 5.0])),
    (([1.0], [float("nan")]), ([3.0], [4.0])),
    (([], []), ([], [])),
])
def test_impedance_matrix_rejects_garbled_columns(into_p, into_n):
    print("mismatched, empty or non-finite pin voltages must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.impedance_matrix(into_p, into_n)


def test_singular_network_fails():
    print("a singular impedance matrix must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.driver_admittance(np.ones((1, 2, 2)))


@pytest.mark.parametrize("loss", [[9.0, 8.0, 7.0, 8.5], [8.5, 7.0, 8.0, 9.0]])
def test_worst_in_band_in_both_orders(loss):
    frequency = np.array([0.1e9, 4e9, 8e9, 12.5e9])
    expected_frequency = frequency[int(np.argmin(loss))]
    print(f"lowest of {loss}, at {expected_frequency / 1e9:g} GHz")
    assert driver_bench.worst_in_band(frequency, loss) == (7.0, expected_frequency)


def test_worst_in_band_ignores_points_outside_the_band():
    print("a deep point at 20 GHz lies outside the band")
    assert driver_bench.worst_in_band([0.1e9, 12.5e9, 20e9], [9.0, 8.5, 3.0]) == (8.5, 12.5e9)


@pytest.mark.parametrize("frequency, loss", [
    ([0.1e9, 10e9], [9.0, 8.0]),
    ([1e9, 12.5e9], [9.0, 8.0]),
    ([0.1e9, 12.5e9], [9.0, float("nan")]),
    ([12.5e9, 0.1e9], [9.0, 8.0]),
    ([0.1e9, 12.5e9], [9.0]),
])
def test_worst_in_band_rejects_short_or_garbled_sweeps(frequency, loss):
    print(f"sweep {frequency} with {loss} must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.worst_in_band(frequency, loss)


@pytest.mark.parametrize("reflection", [[0.3, 0.0], [0.3, float("nan")], []])
def test_return_loss_rejects_zero_or_missing_reflections(reflection):
    print(f"reflection {reflection} must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.return_loss_db(reflection)


# swing and boost

def test_swing_from_known_levels():
    print("+0.35 V at data 1 and -0.33 V at data 0 give 0.68 Vppd")
    assert driver_bench.swing_vppd(0.35, -0.33) == pytest.approx(0.68)


@pytest.mark.parametrize("data_one, data_zero", [(-0.35, 0.35), (0.35, 0.1), (float("nan"), -0.35)])
def test_swing_rejects_swapped_pins(data_one, data_zero):
    print(f"{data_one} V at data 1 and {data_zero} V at data 0 must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.swing_vppd(data_one, data_zero)


def test_boost_from_known_levels():
    print("30 over 6 slices is 13.98 dB, and the inverse ratio is negative")
    assert driver_bench.boost_db(0.35, 0.07) == pytest.approx(20 * math.log10(5))
    assert driver_bench.boost_db(0.07, 0.35) == pytest.approx(-20 * math.log10(5))
    assert driver_bench.ideal_boost_db(4, 8) == pytest.approx(13.979, abs=1e-3)
    assert driver_bench.ideal_boost_db(2, 8) == pytest.approx(20 * math.log10(3), abs=1e-9)


@pytest.mark.parametrize("transition, steady", [(0.35, -0.07), (-0.35, 0.07), (0.35, 0.0), (float("nan"), 0.07)])
def test_boost_rejects_levels_of_the_wrong_sign(transition, steady):
    print(f"{transition} V over {steady} V must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.boost_db(transition, steady)


# pad capacitance

CHANNEL_TEXT = """* channel
.subckt channel inp inn outp outn
Cpad_inp inp 0 {near}
Cpad_inn inn 0 {near_n}
Xline inp inn outp outn lines
Cpad_outp outp 0 99f
Cpad_outn outn 0 99f
.ends channel
"""


def test_pad_capacitance_of_the_channel_deck():
    print("the channel deck's near-end pads are 150 fF")
    assert driver_bench.pad_capacitance(driver_bench.CHANNEL.read_text()) == pytest.approx(150e-15)


@pytest.mark.parametrize("near", ["150f", "0.15p", "1.5e-13", "150fF"])
def test_pad_capacitance_reads_the_near_end(near):
    print(f"near-end pads of {near}, far-end pads of 99 fF")
    text = CHANNEL_TEXT.format(near=near, near_n=near)
    assert driver_bench.pad_capacitance(text) == pytest.approx(150e-15)


@pytest.mark.parametrize("text", [
    CHANNEL_TEXT.format(near="150f", near_n="150f").replace("Cpad_inn inn 0 150f\n", ""),
    CHANNEL_TEXT.format(near="150f", near_n="150f").replace("Cpad", "Cesd"),
    CHANNEL_TEXT.format(near="{150f*cap_scale}", near_n="{150f*cap_scale}"),
    CHANNEL_TEXT.format(near="15x0f", near_n="15x0f"),
    CHANNEL_TEXT.format(near="150f", near_n="160f"),
    CHANNEL_TEXT.format(near="150f", near_n="150f").replace(".subckt channel", ".subckt board"),
    CHANNEL_TEXT.format(near="150f", near_n="150f") + "Cpad_extra inp 0 10f\n",
    "",
])
def test_pad_capacitance_rejects_missing_or_garbled_lines(text):
    print("a missing, scaled, garbled or doubled Cpad line must fail")
    with pytest.raises(ValueError):
        driver_bench.pad_capacitance(text)


@pytest.mark.parametrize("text, value", [("150f", 150e-15), ("2.5meg", 2.5e6), ("1e-13", 1e-13), ("4.7K", 4.7e3),
                                         ("10", 10.0), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    print(f"{text} is {value:g}")
    assert driver_bench.spice_number(text) == pytest.approx(value)


# result files

def test_read_point(tmp_path):
    print("one operating point by name, whatever the scale column")
    path = tmp_path / "point.txt"
    path.write_text(" vdd  v(padp)  i(vhold_p)\n 7.0e-01 5.25e-01 -3.5e-03\n")
    assert driver_bench.read_point(path, ["v(padp)", "i(vhold_p)"]) == {"v(padp)": 0.525, "i(vhold_p)": -0.0035}


@pytest.mark.parametrize("text", [
    "",
    " vdd v(padp)\n",
    " vdd v(padp)\n 0.7 0.5x\n",
    " vdd v(padp)\n 0.7 nan\n",
    " vdd v(padp)\n 0.7\n",
    " vdd v(padp)\n 0.7 0.5\n 0.7 0.5\n",
    " vdd v(padn)\n 0.7 0.5\n",
])
def test_read_point_rejects_garbled_files(tmp_path, text):
    print(f"point file {text!r} must fail")
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        driver_bench.read_point(path, ["v(padp)"])


def test_read_point_needs_the_file(tmp_path):
    print("a missing point file must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.read_point(tmp_path / "none.txt", ["v(padp)"])


def test_read_sweep(tmp_path):
    print("complex vectors of an AC table by name")
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency v(padp) v(padp) v(padn) v(padn)\n"
                    " 1e8 1.0 -0.5 0.25 0.0\n 2e8 2.0 -1.0 0.5 0.125\n")
    frequency, vectors = driver_bench.read_sweep(path, ["v(padn)", "v(padp)"])
    np.testing.assert_array_equal(frequency, [1e8, 2e8])
    np.testing.assert_array_equal(vectors["v(padp)"], [1 - 0.5j, 2 - 1j])
    np.testing.assert_array_equal(vectors["v(padn)"], [0.25, 0.5 + 0.125j])


@pytest.mark.parametrize("text", [
    " time v(padp) v(padp)\n 1e8 1.0 0.0\n",
    " frequency v(padp)\n 1e8 1.0\n",
    " frequency v(padp) v(padp)\n 2e8 1.0 0.0\n 1e8 1.0 0.0\n",
    " frequency v(padp) v(padp)\n 1e8 1.0\n",
    " frequency v(padn) v(padn)\n 1e8 1.0 0.0\n",
    "Error: no such vector v(padp)\n",
])
def test_read_sweep_rejects_garbled_files(tmp_path, text):
    print(f"sweep file {text!r} must fail")
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        driver_bench.read_sweep(path, ["v(padp)"])


# decks and seeds

def test_static_inputs_tie_selects_and_codes_to_their_rails():
    print("slice 0 pre, slice 4 post and slice 12 main at pre 4 post 8; codes 47 and 80, MSB first")
    lines = driver_bench.static_inputs(driver_bench.tap_state(1, 0, 0), slice_map.tap_selects(4, 8), 47, 80)
    for line in ("Rsel0_1 sel0_1 low 200", "Rsel0_0 sel0_0 high 200", "Rsel4_1 sel4_1 high 200",
                 "Rsel4_0 sel4_0 low 200", "Rsel12_1 sel12_1 low 200", "Rsel12_0 sel12_0 low 200",
                 "Rpu_code6 pu_code6 low 200", "Rpu_code5 pu_code5 high 200", "Rpu_code4 pu_code4 low 200",
                 "Rpu_code0 pu_code0 high 200", "Rpd_code6 pd_code6 high 200", "Rpd_code4 pd_code4 high 200",
                 "Rpd_code0 pd_code0 low 200", "Vtap_main tap_main 0 {vdd}", "Vtap_pre tap_pre 0 0",
                 "Vtap_pre_b tap_pre_b 0 {vdd}", "Vtap_post_b tap_post_b 0 {vdd}", "Vtap_main_b tap_main_b 0 0",
                 "Rmain_b_s1 tap_main_b main_b_s1 200"):
        assert line in lines, line


def test_deck_instantiates_the_full_driver_once(tmp_path):
    print("every driver port is a bench net, in the subcircuit's order")
    setting = (driver_bench.DATA["data1"], 0, 0, 47, 47)
    text = driver_bench.deck_text("title", tmp_path / "header.spice", tmp_path / "cells.spice", driver_bench.DRIVER,
                                  "driver", setting, ["Rload padp padn 100"], ["op"], ["padp"])
    instances = [line for line in text.splitlines() if line.lower().startswith("xdriver")]
    assert len(instances) == 1
    ports = driver_bench.driver_ports(driver_bench.DRIVER.read_text(), "driver")
    assert instances[0].split()[1:] == ports + ["driver"]
    assert text.splitlines()[0] == "title"


def test_nodeset_copies_each_group_to_its_slices():
    print("a group of slices 4 to 7 gives four nodesets of one node")
    text = ("* Intermediate Transient Solution\n.ic v(padp) = 0.525\n"
            ".ic v(xdriver.xs0_post.drive_p) = 0.7\n.ic v(xdriver.xs0_main.drive_p) = 1e-9\n")
    lines = driver_bench.full_nodeset(text, [(0, "main", 0, 4), (0, "post", 4, 4)])
    assert lines[0] == ".nodeset v(padp) = 0.525"
    assert [line for line in lines if "drive_p) = 0.7" in line] == [
        f".nodeset v(xdriver.xslice{index}.drive_p) = 0.7" for index in range(4, 8)]
    assert len(lines) == 9


@pytest.mark.parametrize("text", [
    ".ic v(padp) = 0.525\n",
    ".ic v(xdriver.xs0_main.drive_p) = 0.7\n.ic v(xdriver.xs1_main.drive_p) = 0.7\n",
    ".ic v(xdriver.xs0_main.drive_p) = 0.7x\n",
])
def test_nodeset_rejects_missing_or_garbled_groups(text):
    print(f"node voltages {text!r} must fail")
    with pytest.raises(measure.MeasureError):
        driver_bench.full_nodeset(text, [(0, "main", 0, 15)])


# runs

def run_environment(folder):
    spice_env.write_spiceinit(folder)
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def test_a_run_without_its_result_file_fails(tmp_path):
    print("a deck that ends without writing its result must fail")
    text = "quiet run\nV1 a 0 0.7\nR1 a 0 1k\n.control\nop\nrusage all\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError):
        driver_bench.run_deck(tmp_path, "quiet", text, ["quiet_op.txt"], run_environment(tmp_path))


def test_a_run_with_an_error_fails(tmp_path):
    print("a deck with an unknown subcircuit must fail")
    text = "broken run\nX1 a 0 nosuch\n.control\nop\nwrdata broken_op.txt v(a)\nrusage all\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        driver_bench.run_deck(tmp_path, "broken", text, ["broken_op.txt"], run_environment(tmp_path))


def test_a_run_clears_its_old_result(tmp_path):
    print("a result left by an earlier run must not pass for a new one")
    (tmp_path / "quiet_op.txt").write_text(" a v(a)\n 0.7 0.7\n")
    text = "quiet run\nV1 a 0 0.7\nR1 a 0 1k\n.control\nop\nrusage all\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError):
        driver_bench.run_deck(tmp_path, "quiet", text, ["quiet_op.txt"], run_environment(tmp_path))



def test_bus_currents_give_the_driver_side_in_ngspice(tmp_path):
    print("a two-pin stand-in driver of 48 and 52 Ohm with 55 and 58 fF, behind the IP's pin inductors, is read "
          "back from the sensed currents of one AC run")
    lines = ["sensed driver", ".param cap_scale=1.2 res_scale=1.0", ".subckt driver padp padn vss"]
    for pad, ohms, farads in (("padp", 48, 55e-15), ("padn", 52, 58e-15)):
        lines += [f"Rdrv_{pad} {pad}_bus vss {ohms}", f"Cdrv_{pad} {pad}_bus vss {farads:g}"]
    lines += ["Ccouple padp_bus padn_bus 3f"] + driver_netlist.pin_inductors() + [".ends driver",
              "Xdriver padp padn 0 driver", "Rload padp padn 100", "Cpad_p padp 0 150f", "Cpad_n padn 0 150f",
              "Iinj_p 0 padp dc 0 ac 0", "Iinj_n 0 padn dc 0 ac 0", ".control", "set wr_singlescale",
              "set wr_vecnames", "save padp padn xdriver.padp_bus xdriver.padn_bus l.xdriver.lpin_padp#branch "
              "l.xdriver.lpin_padn#branch"]
    names = ["v(xdriver.padp_bus)", "v(xdriver.padn_bus)", "driver_padp", "driver_padn"]
    for pin, source in (("padp", "iinj_p"), ("padn", "iinj_n")):
        lines += [f"alter @{source}[acmag] = 1", f"ac lin 3 10meg {driver_bench.BAND_HIGH:g}"]
        lines += [driver_bench.BUS_CURRENT.format(pad=pad) for pad in ("padp", "padn")]
        lines += [f"wrdata sensed_{pin}.txt " + " ".join(names), f"alter @{source}[acmag] = 0"]
    lines += ["rusage all", ".endc", ".end"]
    driver_bench.run_deck(tmp_path, "sensed", "\n".join(lines) + "\n", ["sensed_padp.txt", "sensed_padn.txt"],
                          run_environment(tmp_path))

    # the driver's own admittance, without the inductor's 4.8 fF at the bus
    sweeps = [driver_bench.read_sweep(tmp_path / f"sensed_{pin}.txt", names) for pin in ("padp", "padn")]
    frequency = sweeps[0][0]
    own = driver_bench.own_admittance([(vectors[names[0]], vectors[names[1]]) for _, vectors in sweeps],
                                      [(vectors[names[2]], vectors[names[3]]) for _, vectors in sweeps])
    omega = 2 * np.pi * frequency
    assert np.allclose(own[:, 0, 0], 1 / 48 + 1j * omega * 58e-15, rtol=1e-6)
    assert np.allclose(own[:, 1, 1], 1 / 52 + 1j * omega * 61e-15, rtol=1e-6)
    assert np.allclose(own[:, 0, 1], -1j * omega * 3e-15, rtol=1e-6)
    found = driver_bench.driver_capacitance(frequency, own)
    assert found == {"padp": pytest.approx(58e-15, rel=1e-6), "padn": pytest.approx(61e-15, rel=1e-6)}


# driver states

def sweep_frequencies():
    return np.linspace(driver_bench.IMPEDANCE_FREQUENCY, driver_bench.BAND_HIGH, driver_bench.SWEEP_POINTS)


def pin_state(ohms_p=50.0, ohms_n=50.0, driver_p=60e-15, driver_n=60e-15):
    """Pin admittance of a driver with the deck's pad on each pin, and the driver's own admittance, as
    driver_states forms them."""
    frequency = sweep_frequencies()
    admittance = np.zeros((frequency.size, 2, 2), dtype=complex)
    admittance[:, 0, 0] = pin_admittance(ohms_p, PAD + driver_p, frequency)
    admittance[:, 1, 1] = pin_admittance(ohms_n, PAD + driver_n, frequency)
    own = np.zeros_like(admittance)
    own[:, 0, 0] = pin_admittance(ohms_p, driver_p, frequency)
    own[:, 1, 1] = pin_admittance(ohms_n, driver_n, frequency)
    return {"frequency": frequency, "admittance": admittance, "own_admittance": own}


def test_sweep_holds_both_ends():
    print("126 points from 10 MHz hit 10 MHz and 12.5 GHz, and step by less than 100 MHz")
    frequency = sweep_frequencies()
    assert driver_bench.sweep_point(frequency, 10e6) == 0
    assert driver_bench.sweep_point(frequency, NYQUIST) == frequency.size - 1
    assert np.diff(frequency).max() < 100e6
    loss = np.linspace(12.0, 8.0, frequency.size)
    assert driver_bench.worst_in_band(frequency, loss) == (pytest.approx(8.0), pytest.approx(NYQUIST))


@pytest.mark.parametrize("frequency", [[0.1e9, 12.4e9], [], [10e6, float("nan")]])
def test_sweep_without_the_point_fails(frequency):
    print(f"sweep {frequency} has no usable 12.5 GHz point")
    with pytest.raises(measure.MeasureError):
        driver_bench.sweep_point(frequency, NYQUIST)


def test_pin_impedances_at_10_mhz():
    print("40 Ohm on padp and 60 Ohm on padn, each with its pad and 60 fF")
    state = pin_state(40.0, 60.0)
    found = driver_bench.pin_impedances(state["frequency"], state["admittance"])
    assert found == {"padp": pytest.approx(40.0, abs=1e-3), "padn": pytest.approx(60.0, abs=1e-3)}


def test_pin_impedances_need_the_10_mhz_point():
    print("a sweep that starts at 100 MHz gives no 10 MHz impedance")
    state = pin_state()
    with pytest.raises(measure.MeasureError):
        driver_bench.pin_impedances(state["frequency"] + 90e6, state["admittance"])


def test_driver_capacitance_on_its_side():
    print("60 fF on padp and 45 fF on padn on the driver's side of the pin inductors")
    state = pin_state(driver_p=60e-15, driver_n=45e-15)
    found = driver_bench.driver_capacitance(state["frequency"], state["own_admittance"])
    assert found["padp"] == pytest.approx(60e-15, rel=1e-9)
    assert found["padn"] == pytest.approx(45e-15, rel=1e-9)


def test_driver_capacitance_below_zero_fails():
    print("a driver that reads as an inductance was sensed with the wrong sign or branch and must fail")
    state = pin_state(driver_p=-20e-15)
    with pytest.raises(measure.MeasureError, match="driver's side"):
        driver_bench.driver_capacitance(state["frequency"], state["own_admittance"])


def test_driver_capacitance_rejects_a_garbled_admittance():
    print("a non-finite admittance at 12.5 GHz must fail")
    state = pin_state()
    state["own_admittance"][-1, 0, 0] = complex(float("nan"), 0)
    with pytest.raises(measure.MeasureError):
        driver_bench.driver_capacitance(state["frequency"], state["own_admittance"])


def test_own_admittance_of_a_coupled_pair():
    print("a coupled two-pin driver is recovered from its bus voltages and currents under two injections")
    frequency = sweep_frequencies()
    own = np.zeros((frequency.size, 2, 2), dtype=complex)
    own[:, 0, 0] = pin_admittance(48.0, 55e-15, frequency)
    own[:, 1, 1] = pin_admittance(52.0, 58e-15, frequency)
    own[:, 0, 1] = own[:, 1, 0] = -2j * np.pi * frequency * 3e-15
    voltages = np.stack([np.stack([np.full(frequency.size, 0.9), np.full(frequency.size, 0.2j)], axis=-1),
                         np.stack([np.full(frequency.size, 0.1), np.full(frequency.size, 1.1 + 0.3j)], axis=-1)],
                        axis=-2)
    currents = own @ voltages
    pairs = [(voltages[:, 0, column], voltages[:, 1, column]) for column in (0, 1)]
    flows = [(currents[:, 0, column], currents[:, 1, column]) for column in (0, 1)]
    assert np.allclose(driver_bench.own_admittance(pairs, flows), own, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("case", ["singular", "nan", "short"])
def test_own_admittance_rejects_bad_sweeps(case):
    print(f"bus voltages and currents that are {case} must fail")
    ones, zeros = np.ones(4, dtype=complex), np.zeros(4, dtype=complex)
    pairs, flows = [(ones, zeros), (zeros, ones)], [(ones, zeros), (zeros, ones)]
    if case == "singular":
        pairs = [(ones, ones), (ones, ones)]
    elif case == "nan":
        flows = [(ones, np.full(4, np.nan, dtype=complex)), (zeros, ones)]
    else:
        flows = [(ones[:3], zeros), (zeros, ones)]
    with pytest.raises(measure.MeasureError):
        driver_bench.own_admittance(pairs, flows)


def test_loaded_chords_of_both_legs():
    print("padp 0.53 V and padn 0.18 V into 100 Ohm: 3.5 mA, pull-up 0.17 V and pull-down 0.18 V across")
    point = {"v(vdd)": 0.7, "v(vss)": 0.0, "v(padp)": 0.53, "v(padn)": 0.18}
    chords = driver_bench.loaded_chords(point, "padp")
    assert chords["padp_pull_up"] == (pytest.approx(0.17 / 0.0035), pytest.approx(0.17))
    assert chords["padn_pull_down"] == (pytest.approx(0.18 / 0.0035), pytest.approx(0.18))
    mirrored = {"v(vdd)": 0.7, "v(vss)": 0.0, "v(padp)": 0.18, "v(padn)": 0.53}
    assert driver_bench.loaded_chords(mirrored, "padn")["padn_pull_up"][0] == pytest.approx(0.17 / 0.0035)


@pytest.mark.parametrize("high_pin", ["padn", "pad"])
def test_loaded_chords_reject_the_wrong_pin(high_pin):
    print(f"{high_pin} as the high pin when padp is high must fail")
    point = {"v(vdd)": 0.7, "v(vss)": 0.0, "v(padp)": 0.53, "v(padn)": 0.18}
    with pytest.raises(measure.MeasureError):
        driver_bench.loaded_chords(point, high_pin)


@pytest.mark.parametrize("values", [{"a": 61.0, "b": 45.0}, {"b": 45.0, "a": 61.0}])
def test_highest_in_both_orders(values):
    print(f"highest of {values}")
    assert driver_bench.highest(values) == ("a", 61.0)


@pytest.mark.parametrize("values", [{}, {"a": float("nan"), "b": 45.0}])
def test_highest_rejects_missing_values(values):
    with pytest.raises(measure.MeasureError):
        driver_bench.highest(values)


def test_state_settings_name_every_setting():
    print("FFE off, the chosen setting and pre 4 post 8")
    assert driver_bench.state_settings((2, 8)) == {"ffe_off": (0, 0), "ffe_chosen": (2, 8), "ffe_pre4_post8": (4, 8)}
    assert driver_bench.state_settings() == {"ffe_off": (0, 0), "ffe_pre4_post8": (4, 8)}
    with pytest.raises(ValueError):
        driver_bench.state_settings((5, 8))


@pytest.mark.parametrize("worse", ["ffe_off_data1", "ffe_chosen_data0"])
def test_state_figures_take_the_worst_state(worse):
    print(f"{worse} has 56 Ohm and 80 fF on padn, the others 50 Ohm and 60 fF")
    states = {name: pin_state() for name in ("ffe_off_data1", "ffe_chosen_data0")}
    states[worse] = pin_state(ohms_n=56.0, driver_n=80e-15)
    found = driver_bench.state_figures(states)
    assert found["zout_at"] == (worse, "padn")
    assert found["zout_ohm"] == pytest.approx(56.0, abs=1e-3)
    assert found["return_loss_state"] == worse
    assert found["return_loss_frequency_hz"] == pytest.approx(NYQUIST)
    capacitance = driver_bench.capacitance_figures(states)
    assert capacitance["pad_capacitance_at"] == (worse, "padn")
    assert capacitance["pad_capacitance_f"] == pytest.approx(80e-15, rel=1e-9)

    # the matched state against its closed form, 50 Ohm and 210 fF on each pin
    other = next(name for name in states if name != worse)
    product = 2j * np.pi * NYQUIST * (PAD + 60e-15) * 50
    expected = -20 * np.log10(abs(product / (2 + product)))
    assert found["return_loss_by_state"][other][0] == pytest.approx(expected, abs=1e-9)
    assert found["return_loss_by_state"][worse][0] < expected


def test_state_figures_need_a_state():
    with pytest.raises(measure.MeasureError):
        driver_bench.state_figures({})
    with pytest.raises(measure.MeasureError):
        driver_bench.capacitance_figures({})


def write_state(folder, name, network_state, point):
    """The files of one state as its deck writes them, from a driver's pin admittance. The pad buses
    stand on the pins, so the driver's currents are its own admittance times the pin voltages."""
    frequency = network_state["frequency"]
    network = loaded_network(network_state["admittance"][:, 0, 0], network_state["admittance"][:, 1, 1])
    names = ["v(padp)", "v(padn)", "v(xdriver.padp_bus)", "v(xdriver.padn_bus)", "driver_padp", "driver_padn"]
    for pin, column in zip(("padp", "padn"), network_columns(network)):
        own = network_state["own_admittance"]
        currents = (own[:, 0, 0] * column[0] + own[:, 0, 1] * column[1],
                    own[:, 1, 0] * column[0] + own[:, 1, 1] * column[1])
        vectors = list(column) + list(column) + list(currents)
        rows = [" frequency " + " ".join(f"{vector} {vector}" for vector in names)]
        rows += [f" {f:.10e} " + " ".join(f"{value.real:.12e} {value.imag:.12e}" for value in values)
                 for f, *values in zip(frequency, *vectors)]
        (folder / f"{name}_{pin}.txt").write_text("\n".join(rows) + "\n")
    (folder / f"{name}_op.txt").write_text(" padp v(vdd) v(vss) v(padp) v(padn)\n"
                                          f" {point[0]} 0.7 0.0 {point[0]} {point[1]}\n")


@pytest.fixture
def cell_files(tmp_path):
    """A corner header and a cells netlist that the driver states read into their key."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt sst_slice a b\n.ends\n")
    return header, netlist


def test_driver_states_run_each_setting_once(tmp_path, monkeypatch, cell_files):
    print("a chosen setting of pre 4 post 8 shares its runs, and each state reads back its own files")
    ran = []

    def fake_run(folder, name, title, header, netlist, env, setting, load, control, saved, outputs, driver):
        taps, pre, post, _, _ = setting
        ran.append((pre, post, taps["main"]))
        assert ".options keepopinfo" in load and "Rload padp padn 100" in load
        assert control.count(f"ac lin {driver_bench.SWEEP_POINTS} 1e+07 1.25e+10") == 2
        assert control.index("setplot op1") < control.index("alter @iinj_n[acmag] = 1")
        for pad in ("padp", "padn"):
            assert control.count(driver_bench.BUS_CURRENT.format(pad=pad)) == 2
            assert f"l.xdriver.lpin_{pad}#branch" in saved and f"xdriver.{pad}_bus" in saved
        high = 0.53 if taps["main"] else 0.18
        write_state(Path(folder), name, pin_state(ohms_p=50.0 + pre), (high, 0.71 - high))
        return 1.0

    monkeypatch.setattr(driver_bench, "run_state", fake_run)
    settings = driver_bench.state_settings((4, 8))
    header, netlist = cell_files
    measured = driver_bench.driver_states(tmp_path, header, netlist, {}, 49, 47, settings)
    assert sorted(ran) == [(0, 0, 0), (0, 0, 1), (4, 8, 0), (4, 8, 1)]
    assert measured["cpu_seconds"] == 4.0
    assert set(measured["states"]) == {f"{name}_{data}" for name in settings for data in ("data1", "data0")}
    assert measured["states"]["ffe_chosen_data1"] is measured["states"]["ffe_pre4_post8_data1"]
    assert measured["states"]["ffe_off_data0"]["point"]["v(padp)"] == pytest.approx(0.18)
    found = driver_bench.state_figures(measured["states"])
    assert found["zout_ohm"] == pytest.approx(54.0, abs=1e-3)
    capacitance = driver_bench.capacitance_figures(measured["states"])
    assert capacitance["pad_capacitance_f"] == pytest.approx(60e-15, rel=1e-6)


def test_driver_states_fail_on_a_garbled_sweep(tmp_path, monkeypatch, cell_files):
    print("a state whose second sweep has other frequencies must fail")
    header, netlist = cell_files

    def fake_run(folder, name, title, header, netlist, env, setting, load, control, saved, outputs, driver):
        write_state(Path(folder), name, pin_state(), (0.53, 0.18))
        path = Path(folder) / f"{name}_padn.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1]) + "\n")
        return 1.0

    monkeypatch.setattr(driver_bench, "run_state", fake_run)
    with pytest.raises(measure.MeasureError, match="other frequencies"):
        driver_bench.driver_states(tmp_path, header, netlist, {}, 49, 47, driver_bench.state_settings())


def test_driver_states_are_made_once_for_the_same_inputs(tmp_path, monkeypatch, cell_files):
    print("a second measurement of the same states with the same cells takes the first one's; changed cells run again")
    ran = []

    def fake_run(folder, name, title, header, netlist, env, setting, load, control, saved, outputs, driver):
        taps, pre, post, _, _ = setting
        ran.append((pre, post, taps["main"]))
        write_state(Path(folder), name, pin_state(ohms_p=50.0), (0.53 if taps["main"] else 0.18, 0.18))
        return 1.0

    monkeypatch.setattr(driver_bench, "run_state", fake_run)
    header, netlist = cell_files
    settings = {"ffe_off": (0, 0)}
    first = driver_bench.driver_states(tmp_path / "a", header, netlist, {}, 49, 47, settings)
    second = driver_bench.driver_states(tmp_path / "b", header, netlist, {}, 49, 47, settings)
    assert len(ran) == 2
    assert second["states"]["ffe_off_data1"]["point"] == first["states"]["ffe_off_data1"]["point"]
    netlist.write_text(".subckt sst_slice a c\n.ends\n")
    driver_bench.driver_states(tmp_path / "c", header, netlist, {}, 49, 47, settings)
    assert len(ran) == 4
