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



def test_ports_give_the_pins_and_the_driver_side_in_ngspice(tmp_path):
    print("a two-pin stand-in driver of 48 and 52 Ohm with 55 and 58 fF, behind the IP's pin inductors, is read "
          "back from one sp sweep at the pins and pad buses, and the pins match an AC current into each in turn")
    lines = ["stand-in driver", ".param cap_scale=1.2 res_scale=1.0", ".subckt driver padp padn vss"]
    for pad, ohms, farads in (("padp", 48, 55e-15), ("padn", 52, 58e-15)):
        lines += [f"Rdrv_{pad} {pad}_bus vss {ohms}", f"Cdrv_{pad} {pad}_bus vss {farads:g}"]
    lines += ["Ccouple padp_bus padn_bus 3f"] + driver_netlist.pin_inductors() + [".ends driver",
              "Xdriver padp padn 0 driver", "Rload padp padn 100", "Cpad_p padp 0 150f", "Cpad_n padn 0 150f"]

    # one sp sweep at the four ports
    ported = list(lines)
    for number, (port, node) in enumerate(driver_bench.PORTS, start=1):
        ported += [f"Cport_{port} {node} port_{port} {driver_bench.PORT_FARADS:g}",
                   f"Vport_{port} port_{port} 0 dc 0 ac 1 portnum {number} z0 {driver_bench.PORT_OHMS}"]
    buses = ["cbus_padp", "cbus_padn"]
    ported += [".control", "set wr_singlescale", "set wr_vecnames", f"sp lin 3 10meg {driver_bench.BAND_HIGH:g}"]
    ported += [driver_bench.BUS_CAPACITANCE.format(pad=pad) for pad in ("padp", "padn")]
    ported += ["wrdata ported_sp.txt " + " ".join(driver_bench.PORT_ADMITTANCES + buses), "rusage all", ".endc",
               ".end"]
    driver_bench.run_deck(tmp_path, "ported", "\n".join(ported) + "\n", ["ported_sp.txt"], run_environment(tmp_path))

    # an AC current into each pin in turn, as the bench once measured the pins
    injected = lines + ["Iinj_p 0 padp dc 0 ac 0", "Iinj_n 0 padn dc 0 ac 0", ".control", "set wr_singlescale",
                        "set wr_vecnames"]
    for pin, source in (("padp", "iinj_p"), ("padn", "iinj_n")):
        injected += [f"alter @{source}[acmag] = 1", f"ac lin 3 10meg {driver_bench.BAND_HIGH:g}",
                     f"wrdata injected_{pin}.txt v(padp) v(padn)", f"alter @{source}[acmag] = 0"]
    injected += ["rusage all", ".endc", ".end"]
    driver_bench.run_deck(tmp_path, "injected", "\n".join(injected) + "\n",
                          ["injected_padp.txt", "injected_padn.txt"], run_environment(tmp_path))

    # the driver's own admittance, without the inductor's 4.8 fF at the bus
    frequency, vectors = driver_bench.read_sweep(tmp_path / "ported_sp.txt", driver_bench.PORT_ADMITTANCES + buses)
    ports = np.stack([vectors[name] for name in driver_bench.PORT_ADMITTANCES], axis=-1).reshape(-1, 4, 4)
    network, own = driver_bench.port_networks(frequency, ports,
                                              np.stack([vectors[bus].real for bus in buses], axis=-1))
    omega = 2 * np.pi * frequency
    assert np.allclose(own[:, 0, 0], 1 / 48 + 1j * omega * 58e-15, rtol=1e-6)
    assert np.allclose(own[:, 1, 1], 1 / 52 + 1j * omega * 61e-15, rtol=1e-6)
    assert np.allclose(own[:, 0, 1], -1j * omega * 3e-15, rtol=1e-6)
    found = driver_bench.driver_capacitance(frequency, own)
    assert found == {"padp": pytest.approx(58e-15, rel=1e-6), "padn": pytest.approx(61e-15, rel=1e-6)}

    # the pins as the AC currents into each see them
    columns = []
    for pin in ("padp", "padn"):
        _, voltages = driver_bench.read_sweep(tmp_path / f"injected_{pin}.txt", ["v(padp)", "v(padn)"])
        columns.append((voltages["v(padp)"], voltages["v(padn)"]))
    assert np.allclose(network, driver_bench.impedance_matrix(*columns), rtol=1e-7)



def test_held_admittance_of_a_coupled_pair():
    print("a coupled pair of pins held through 1 H and seen through 1 uF ports reads the driver's own admittance")
    omega = 2 * np.pi * driver_bench.IMPEDANCE_FREQUENCY
    own = np.array([[1 / 49.5 + 1j * omega * 60e-15, -1j * omega * 3e-15],
                    [-1j * omega * 3e-15, 1 / 50.5 + 1j * omega * 58e-15]])
    pins = own + np.eye(2) / (1j * omega * driver_bench.HOLD_HENRIES)
    ports = np.linalg.inv(np.linalg.inv(pins) + np.eye(2) / (1j * omega * driver_bench.PORT_FARADS))
    found = driver_bench.held_admittance(driver_bench.IMPEDANCE_FREQUENCY, ports)
    assert np.allclose(found, own, rtol=1e-9, atol=1e-15)
    assert driver_bench.small_signal_impedance(1.0, found[0, 0]) == pytest.approx(49.5, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        driver_bench.held_admittance(driver_bench.IMPEDANCE_FREQUENCY, np.zeros((2, 2)))


def test_held_ports_match_the_hold_sources_in_ngspice(tmp_path):
    print("a stand-in pair of pins read through the held ports of one sp point, and through each hold source "
          "as the AC probe in turn")
    lines = ["stand-in pins", "Vdd vdd 0 0.7", "Rup padp vdd 48", "Rdown padn 0 52", "Ccouple padp padn 3f",
             "Cp padp 0 60f", "Cn padn 0 58f"]
    ported = list(lines)
    for number, (pin, level) in enumerate((("padp", 0.525), ("padn", 0.175)), start=1):
        ported += [f"Vhold_{pin} hold_{pin} 0 dc {level}",
                   f"Lhold_{pin} hold_{pin} {pin} {driver_bench.HOLD_HENRIES:g}",
                   f"Cport_{pin} {pin} port_{pin} {driver_bench.PORT_FARADS:g}",
                   f"Vport_{pin} port_{pin} 0 dc 0 ac 1 portnum {number} z0 {driver_bench.PORT_OHMS}"]
    frequency = f"{driver_bench.IMPEDANCE_FREQUENCY:g}"
    ported += [".control", "set wr_singlescale", "set wr_vecnames", f"sp lin 1 {frequency} {frequency}",
               "wrdata held_sp.txt y_1_1 y_1_2 y_2_1 y_2_2", "rusage all", ".endc", ".end"]
    driver_bench.run_deck(tmp_path, "held", "\n".join(ported) + "\n", ["held_sp.txt"], run_environment(tmp_path))
    probed = lines + ["Vhold_padp padp 0 dc 0.525 ac 0", "Vhold_padn padn 0 dc 0.175 ac 0", ".control",
                      "set wr_singlescale", "set wr_vecnames"]
    for pin in ("padp", "padn"):
        probed += [f"alter @vhold_{pin}[acmag] = 1", f"ac lin 1 {frequency} {frequency}",
                   f"wrdata probed_{pin}.txt v({pin}) i(vhold_{pin})", f"alter @vhold_{pin}[acmag] = 0"]
    probed += ["rusage all", ".endc", ".end"]
    driver_bench.run_deck(tmp_path, "probed", "\n".join(probed) + "\n", ["probed_padp.txt", "probed_padn.txt"],
                          run_environment(tmp_path))

    names = ["y_1_1", "y_1_2", "y_2_1", "y_2_2"]
    sweep, vectors = driver_bench.read_sweep(tmp_path / "held_sp.txt", names)
    ports = np.array([[vectors[f"y_{row}_{column}"][0] for column in (1, 2)] for row in (1, 2)])
    held = driver_bench.held_admittance(sweep[0], ports)
    for index, pin in enumerate(("padp", "padn")):
        _, probe = driver_bench.read_sweep(tmp_path / f"probed_{pin}.txt", [f"v({pin})", f"i(vhold_{pin})"])
        expected = driver_bench.small_signal_impedance(probe[f"v({pin})"][0], -probe[f"i(vhold_{pin})"][0])
        assert driver_bench.small_signal_impedance(1.0, held[index, index]) == pytest.approx(expected, rel=1e-9)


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


def four_port(frequency, own, pads, inductor=1.0 / complex(1.57, 2 * np.pi * 200e-12), bus=4e-15):
    """Admittance matrix of the four ports (padp, padn, pad buses) behind their capacitors, from the
    driver's own admittance, the pads' admittance with the load, each pin inductor's admittance and the
    substrate capacitance at each bus."""
    omega = 2 * np.pi * np.asarray(frequency)[:, None, None]
    inductors = np.eye(2) * (np.real(inductor) + 1j * np.imag(inductor) / (omega / (2 * np.pi)))
    inner = np.zeros((len(frequency), 4, 4), dtype=complex)
    inner[:, :2, :2] = pads + inductors
    inner[:, :2, 2:] = inner[:, 2:, :2] = -inductors
    inner[:, 2:, 2:] = own + inductors + 1j * omega * bus * np.eye(2)
    ports = np.linalg.inv(inner) + np.eye(4) / (1j * omega * driver_bench.PORT_FARADS)
    return np.linalg.inv(ports), np.linalg.inv(inner)[:, :2, :2]


def test_port_networks_of_a_coupled_pair():
    print("a coupled two-pin driver behind pin inductors is recovered from the four ports' admittance")
    frequency = sweep_frequencies()
    omega = 2 * np.pi * frequency
    own = np.zeros((frequency.size, 2, 2), dtype=complex)
    own[:, 0, 0] = pin_admittance(48.0, 55e-15, frequency)
    own[:, 1, 1] = pin_admittance(52.0, 58e-15, frequency)
    own[:, 0, 1] = own[:, 1, 0] = -1j * omega * 3e-15
    pads = np.array([[1, -1], [-1, 1]]) / 100 + 1j * omega[:, None, None] * PAD * np.eye(2)
    ports, pins = four_port(frequency, own, pads)
    network, found = driver_bench.port_networks(frequency, ports, np.full((frequency.size, 2), 4e-15))
    assert np.allclose(found, own, rtol=1e-7, atol=1e-12)
    assert np.allclose(network, pins, rtol=1e-7, atol=1e-9)


@pytest.mark.parametrize("case", ["shape", "nan", "singular"])
def test_port_networks_reject_bad_sweeps(case):
    print(f"a port sweep that is {case} must fail")
    frequency = sweep_frequencies()[:4]
    ports = np.tile(np.eye(4, dtype=complex), (4, 1, 1))
    bus = np.full((4, 2), 4e-15)
    if case == "shape":
        ports = ports[:, :2, :2]
    elif case == "nan":
        bus[1, 0] = np.nan
    else:
        ports[2] = 0
    with pytest.raises(measure.MeasureError):
        driver_bench.port_networks(frequency, ports, bus)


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
    """The files of one state as its deck writes them, from a driver's pin admittance. The pin inductors
    are near shorts here, so the pins read the driver's own admittance with the pads."""
    frequency = network_state["frequency"]
    omega = 2 * np.pi * frequency[:, None, None]
    pads = np.array([[1, -1], [-1, 1]]) / 100 + 1j * omega * PAD * np.eye(2)
    ports, _ = four_port(frequency, network_state["own_admittance"], pads, inductor=1e6, bus=0.0)
    names = driver_bench.PORT_ADMITTANCES + ["cbus_padp", "cbus_padn"]
    vectors = [ports[:, row, column] for row in range(4) for column in range(4)] + [np.zeros(frequency.size)] * 2
    rows = [" frequency " + " ".join(f"{vector} {vector}" for vector in names)]
    rows += [f" {f:.10e} " + " ".join(f"{complex(value).real:.15e} {complex(value).imag:.15e}" for value in values)
             for f, *values in zip(frequency, *vectors)]
    (folder / f"{name}_sp.txt").write_text("\n".join(rows) + "\n")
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
        assert "Vport_bus_n port_bus_n 0 dc 0 ac 1 portnum 4 z0 50" in load
        assert "Cport_bus_p xdriver.padp_bus port_bus_p 1e-06" in load
        assert control[0] == f"sp lin {driver_bench.SWEEP_POINTS} 1e+07 1.25e+10"
        assert control.index("setplot op1") > 0 and saved == ["all"]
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
    print("a state whose sweep has a row cut short must fail")
    header, netlist = cell_files

    def fake_run(folder, name, title, header, netlist, env, setting, load, control, saved, outputs, driver):
        write_state(Path(folder), name, pin_state(), (0.53, 0.18))
        path = Path(folder) / f"{name}_sp.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 2)[0]]) + "\n")
        return 1.0

    monkeypatch.setattr(driver_bench, "run_state", fake_run)
    with pytest.raises(measure.MeasureError, match="garbled|do not match"):
        driver_bench.driver_states(tmp_path, header, netlist, {}, 49, 47, driver_bench.state_settings())


def test_driver_states_run_in_every_measurement(tmp_path, monkeypatch, cell_files):
    print("a second measurement of the same states with the same cells runs its own states, in its own folder")
    ran = []

    def fake_run(folder, name, title, header, netlist, env, setting, load, control, saved, outputs, driver):
        taps, pre, post, _, _ = setting
        ran.append((Path(folder).name, pre, post, taps["main"]))
        write_state(Path(folder), name, pin_state(ohms_p=50.0), (0.53 if taps["main"] else 0.18, 0.18))
        return 1.0

    monkeypatch.setattr(driver_bench, "run_state", fake_run)
    header, netlist = cell_files
    settings = {"ffe_off": (0, 0)}
    first = driver_bench.driver_states(tmp_path / "a", header, netlist, {}, 49, 47, settings)
    second = driver_bench.driver_states(tmp_path / "b", header, netlist, {}, 49, 47, settings)
    assert sorted(ran) == [("a", 0, 0, 0), ("a", 0, 0, 1), ("b", 0, 0, 0), ("b", 0, 0, 1)]
    assert second["states"]["ffe_off_data1"]["point"] == first["states"]["ffe_off_data1"]["point"]
