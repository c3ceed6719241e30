"""Wire-load rerun tests"""

import json
import math

import pytest

from bench import lane_deck, measure, tap_path, wireload
from spice.generate import driver as driver_netlist

SPICE = wireload.spice_env.SPICE_DIR


def changed_lines(before, after):
    """(before, after) of every line that differs; the line counts must agree."""
    before, after = before.splitlines(), after.splitlines()
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


def wire_value(line):
    """Capacitance of a Cw_ line at cap_scale 1, in fF."""
    expression = wireload.WIRE.match(line).group(5)
    return eval(expression.replace("f*cap_scale", ""), {})


# Doubling writer

@pytest.mark.parametrize("name, nets", [
    ("ffe_mux.sp", wireload.DOUBLED["ffe_mux"]),
    ("driver.sp", wireload.DOUBLED["driver"]),
    ("transmitter.sp", wireload.DOUBLED["transmitter"]),
])
def test_doubles_exactly_the_named_wires(name, nets):
    print(f"doubling {len(nets)} wires of {name}")
    text = (SPICE / name).read_text()
    changed = changed_lines(text, wireload.double_wires(text, nets))
    assert sorted(wireload.WIRE.match(old).group(3) for old, _ in changed) == sorted(nets)
    for old, new in changed:
        assert wire_value(new) == pytest.approx(2 * wire_value(old))
        assert new.split()[:3] == old.split()[:3]


def test_named_nets_are_the_mux4_tap_line_driver_and_pad_nets():
    print("checking which nets are doubled")
    assert wireload.DOUBLED["ffe_mux"] == ["pre_mux", "pre_b_mux", "main_mux", "main_b_mux", "post_mux", "post_b_mux"]
    assert wireload.DOUBLED["transmitter"] == driver_netlist.segment_lines(0) + driver_netlist.segment_lines(1)
    driver_wires = [line.split()[1] for line in driver_netlist.wires() if line.startswith("Cw_")]
    assert sorted(wireload.DOUBLED["driver"]) == sorted(driver_wires)
    assert {"padp_bus", "padn_bus"} <= set(wireload.DOUBLED["driver"])


def test_leaves_the_clock_lane_and_latch_wires_alone():
    print("the phase, lane and latch wires of ffe_mux keep their values")
    text = (SPICE / "ffe_mux.sp").read_text()
    doubled = wireload.double_wires(text, wireload.DOUBLED["ffe_mux"])
    for line in ("Cw_cb0 cb0 vss {4.5f*cap_scale}", "Cw_lane0 lane0 vss {0.6f*cap_scale}",
                 "Cw_main_lane0 main_lane0 vss {0.9f*cap_scale}"):
        assert line in doubled


@pytest.mark.parametrize("pre, post", [(0, 0), (4, 8), (2, 5)])
def test_grouped_and_full_driver_get_the_same_doubling(pre, post):
    print(f"grouped driver at pre {pre} post {post} against the full driver")
    full = wireload.double_wires("\n".join(driver_netlist.full()), wireload.DOUBLED["driver"])
    grouped = wireload.double_wires("\n".join(driver_netlist.grouped(pre, post)), wireload.DOUBLED["driver"])
    wires = [line for line in full.splitlines() if line.startswith("Cw_")]
    assert wires and wires == [line for line in grouped.splitlines() if line.startswith("Cw_")]
    assert sum("{2*(" in line for line in wires) == len(wireload.DOUBLED["driver"]) == len(wires)


def test_missing_wire_fails():
    print("a named net without its wire must fail")
    text = (SPICE / "ffe_mux.sp").read_text().replace("Cw_main_b_mux main_b_mux vss {0.6f*cap_scale}\n", "")
    with pytest.raises(ValueError, match="main_b_mux"):
        wireload.double_wires(text, wireload.DOUBLED["ffe_mux"])


def test_repeated_wire_fails():
    print("a net with two wires must fail")
    text = "Cw_padp padp vss {12f*cap_scale}\nCw_padp padp vss {12f*cap_scale}\n"
    with pytest.raises(ValueError, match="more than one"):
        wireload.double_wires(text, ["padp"])


def test_wire_on_another_node_fails():
    print("a wire named for one net but placed on another must fail")
    with pytest.raises(ValueError, match="sits on"):
        wireload.double_wires("Cw_padp padn vss {12f*cap_scale}\n", ["padp"])


def test_doubled_ip_copies_include_each_other(tmp_path):
    print("the transmitter copy includes the doubled ffe_mux and driver, and the rest from the IP")
    paths = wireload.write_doubled_ip(tmp_path)
    text = paths["transmitter"].read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [str(SPICE / "serializer.sp"), str(paths["ffe_mux"]), str(paths["driver"]),
                        str(SPICE / "calibration.sp")]
    assert text.count("{2*(1.5f*cap_scale)}") == 12
    assert (SPICE / "ffe_mux.sp").read_text().count("{2*(") == 0


def test_include_to_replace_must_exist():
    print("replacing an include that the text lacks must fail")
    with pytest.raises(ValueError, match="ffe_mux"):
        wireload.point_includes(".include spice/driver.sp\n", {"spice/ffe_mux.sp": "/copy/ffe_mux.sp"})


# Shift table

def figures(eye=100.0, errors=0, latency=37.0, pulse=39.0, skew=1.0, return_loss=8.5):
    lane_figures = {"lane_eye_height_mv": eye, "pad_eye_height_mv": 300.0, "bit_errors": errors,
                    "bits_compared": 196, "latency_ui": latency, "energy_pj_per_bit": 0.7,
                    "statistical_eye_height_mv": 80.0, "statistical_eye_width_ui": 0.5}
    tap_figures = {"pulse_min_ps": pulse, "drive_skew_ps": skew, "window_spread_ps": 0.5,
                   "retime_setup_slack_ps": 20.0, "retime_hold_slack_ps": 15.0}
    driver_figures = {"return_loss_db": return_loss, "return_loss_ffe_off_data1_db": return_loss + 0.1,
                      "return_loss_ffe_chosen_data1_db": return_loss}
    return lane_figures, tap_figures, driver_figures


@pytest.mark.parametrize("plain, doubled", [(100.0, 92.5), (92.5, 100.0)])
def test_shift_is_doubled_less_plain(plain, doubled):
    print(f"eye of {plain} mV plain and {doubled} mV doubled")
    table = wireload.shift_table(wireload.margin_values(*figures(eye=plain, pulse=39.0)),
                                 wireload.margin_values(*figures(eye=doubled, pulse=36.5)))
    rows = {name: rest for name, *rest in table}
    assert rows["receiver_eye_height_mv"] == [plain, doubled, pytest.approx(doubled - plain)]
    assert rows["tap_pulse_min_ps"][2] == pytest.approx(-2.5)
    assert [name for name, *_ in table] == [name for name, *_ in wireload.MARGINS]


def test_missing_figure_fails():
    print("a run without one of its figures must fail")
    lane_figures, tap_figures, driver_figures = figures()
    del tap_figures["drive_skew_ps"]
    with pytest.raises(measure.MeasureError, match="drive_skew_ps"):
        wireload.margin_values(lane_figures, tap_figures, driver_figures)


def test_figure_that_is_not_a_number_fails():
    print("a figure that is not finite must fail")
    lane_figures, tap_figures, driver_figures = figures()
    lane_figures["latency_ui"] = math.nan
    with pytest.raises(measure.MeasureError, match="latency_ui"):
        wireload.margin_values(lane_figures, tap_figures, driver_figures)


def test_missing_margin_in_the_table_fails():
    print("a shift table with one side short of a margin must fail")
    values = wireload.margin_values(*figures())
    short = dict(values)
    del short["bit_errors"]
    with pytest.raises(measure.MeasureError, match="doubled bit_errors"):
        wireload.shift_table(values, short)


# Rows

def test_misses_name_each_row_once():
    print("errors, a narrow pulse, a large skew and a low return loss are reported, each once")
    values = wireload.margin_values(*figures(errors=3, pulse=33.0, skew=2.4, return_loss=7.9))
    found = wireload.misses("tt", values)
    assert len(found) == 4
    assert any("return_loss_db 7.9" in text for text in found)
    assert any("bit_errors 3" in text for text in found)
    assert any("tap_pulse_min_ps 33" in text for text in found)
    assert any("tap_drive_skew_ps 2.4" in text for text in found)


@pytest.mark.parametrize("corner, missed", [("tt", False), ("ss_hot", True), ("ss_cold", True)])
def test_latency_row_holds_at_the_slow_corners(corner, missed):
    print(f"latency of 49 UI at {corner}")
    found = wireload.misses(corner, wireload.margin_values(*figures(latency=49.0)))
    assert any("latency_ui" in text for text in found) == missed


def test_margins_within_every_row_miss_nothing():
    print("margins inside every row")
    assert wireload.misses("ss_hot", wireload.margin_values(*figures())) == []


# Record

def save_corner(corner, plain_eye=100.0, doubled_eye=95.0, benches=("lane", "tap", "driver")):
    wireload.save(wireload.run_folder(corner, "link"), corner, "link", 700.0, {}, codes=(48, 46), setting=(4, 8))
    for variant, eye, loss in (("plain", plain_eye, 8.5), ("doubled", doubled_eye, 8.1)):
        lane_figures, tap_figures, driver_figures = figures(eye=eye, return_loss=loss)
        if "lane" in benches:
            wireload.save(wireload.run_folder(corner, f"lane_{variant}"), corner, f"lane_{variant}", 1250.0,
                          lane_figures, codes=(48, 46), setting=(4, 8))
        if "tap" in benches:
            wireload.save(wireload.run_folder(corner, f"tap_{variant}"), corner, f"tap_{variant}", 280.0,
                          tap_figures)
        wireload.save(wireload.run_folder(corner, f"driver_{variant}"), corner, f"driver_{variant}", 15.0,
                      driver_figures, codes=(48, 46), setting=(4, 8), worst_state="ffe_chosen_data1")


@pytest.fixture
def runs(tmp_path, monkeypatch):
    tmp_path = tmp_path.resolve()
    monkeypatch.setattr(wireload, "ROOT", tmp_path)
    monkeypatch.setattr(wireload, "RUNS", tmp_path / "build" / "runs")
    monkeypatch.setattr(wireload, "RECORD", tmp_path / "doc" / "runs" / "wireload.csv")
    for corner in wireload.CORNERS:
        for run in ("link", "lane_plain", "lane_doubled", "tap_plain", "tap_doubled", "driver_plain", "driver_doubled"):
            wireload.run_folder(corner, run).mkdir(parents=True)
    return tmp_path


def test_record_from_the_run_folders(runs, capsys):
    print("rewriting the record from saved runs")
    save_corner("tt", 100.0, 95.0)
    assert wireload.main(["--record", "--corner", "tt"]) == 0
    lines = (runs / "doc" / "runs" / "wireload.csv").read_text().splitlines()
    assert lines[0] == wireload.RECORD_TITLE
    assert any(line.startswith("# run tt lane_doubled: build/runs/wireload_tt/lane_doubled, ") for line in lines)
    assert any(line.startswith("# run tt link: ") and line.endswith(", codes 48 and 46, pre 4 post 8")
               for line in lines)
    assert "bench,corner,figure,value,source" in lines
    assert "wireload,tt,receiver_eye_height_mv_shift,-5,transistors" in lines
    assert "wireload,tt,estimated_eye_height_mv_plain,80,model" in lines
    assert any(line.startswith("# run tt driver_doubled: ") and line.endswith(", return loss lowest at ffe_chosen_data1")
               for line in lines)
    printed = capsys.readouterr().out
    assert "receiver_eye_height_mv_shift = -5" in printed
    assert "return loss doubled lowest at ffe_chosen_data1, 8.10 dB" in printed


def test_record_stays_readable_by_the_datasheet(runs):
    print("the record with its driver comment lines reads back through the datasheet's reader")
    from doc.generate import datasheet

    save_corner("tt")
    assert wireload.main(["--record", "--corner", "tt"]) == 0
    record = datasheet.read_record(runs / "doc" / "runs" / "wireload.csv")
    assert ("wireload", "tt", "return_loss_db_shift", pytest.approx(-0.4), "transistors") in record.rows
    assert any("return loss lowest at ffe_chosen_data1" in run for run in record.runs)


def test_record_fails_on_a_missing_run(runs, capsys):
    print("a corner without its doubled tap path must fail and leave no record")
    save_corner("tt")
    (wireload.run_folder("tt", "tap_doubled") / wireload.RESULT).unlink()
    assert wireload.main(["--record", "--corner", "tt"]) == 1
    assert not (runs / "doc" / "runs" / "wireload.csv").exists()
    with pytest.raises(measure.MeasureError, match="tap_doubled"):
        wireload.corner_results("tt")


def test_lanes_at_other_codes_than_their_link_fail(runs):
    print("a lane run at codes other than its link's must fail")
    save_corner("ss_hot")
    path = wireload.run_folder("ss_hot", "lane_doubled") / wireload.RESULT
    result = json.loads(path.read_text())
    result["codes"] = [49, 46]
    path.write_text(json.dumps(result))
    with pytest.raises(measure.MeasureError, match="other codes"):
        wireload.corner_results("ss_hot")


def test_driver_at_other_taps_than_its_link_fails(runs):
    print("a driver run at another FFE setting than its link's must fail")
    save_corner("tt")
    path = wireload.run_folder("tt", "driver_plain") / wireload.RESULT
    result = json.loads(path.read_text())
    result["setting"] = [2, 8]
    path.write_text(json.dumps(result))
    with pytest.raises(measure.MeasureError, match="other codes or taps"):
        wireload.corner_results("tt")


def test_driver_without_its_worst_state_fails(runs):
    print("a driver run that names no worst state must fail")
    save_corner("tt")
    path = wireload.run_folder("tt", "driver_doubled") / wireload.RESULT
    result = json.loads(path.read_text())
    del result["worst_state"]
    path.write_text(json.dumps(result))
    with pytest.raises(measure.MeasureError, match="worst state"):
        wireload.corner_results("tt")


def test_return_loss_table_of_every_state(runs):
    print("return loss by state, plain and doubled, the worst first")
    save_corner("ff_cold", benches=("driver",))
    rows = wireload.return_loss_table(wireload.load_runs("ff_cold", ("driver",)))
    assert [row[0] for row in rows] == ["worst", "ffe_off_data1", "ffe_chosen_data1"]
    assert rows[0][1:] == (8.5, 8.1, pytest.approx(-0.4))
    assert rows[1][1:] == (pytest.approx(8.6), pytest.approx(8.2), pytest.approx(-0.4))


def test_return_loss_table_needs_the_states_of_both_runs(runs):
    print("a doubled run short of a state must fail")
    save_corner("ff_cold", benches=("driver",))
    path = wireload.run_folder("ff_cold", "driver_doubled") / wireload.RESULT
    result = json.loads(path.read_text())
    del result["figures"]["return_loss_ffe_off_data1_db"]
    path.write_text(json.dumps(result))
    with pytest.raises(measure.MeasureError, match="return_loss_ffe_off_data1_db"):
        wireload.return_loss_table(wireload.load_runs("ff_cold", ("driver",)))


def test_return_loss_report_prints_each_state(runs, capsys):
    print("the return-loss report prints every state and the worst of each variant")
    save_corner("ff_cold", benches=("driver",))
    wireload.print_return_loss("ff_cold", wireload.load_runs("ff_cold", ("driver",)), "")
    printed = capsys.readouterr().out
    assert "return_loss_ffe_chosen_data1_db_doubled = 8.1" in printed
    assert "return_loss_db_shift = -0.4" in printed
    assert "return loss plain lowest at ffe_chosen_data1, 8.50 dB" in printed


def test_corner_names():
    print("corner names and groups")
    assert wireload.corner_list("all") == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert wireload.corner_list("ff_cold") == ["ff_cold"]
    assert wireload.corner_list("ss") == ["ss_hot", "ss_cold"]
    with pytest.raises(SystemExit):
        wireload.corner_list("ff_hot")


def test_tap_path_deck_takes_another_ffe_mux(tmp_path):
    print("the tap path includes the ffe_mux it is given, and the IP's by default")
    latches, muxes = tap_path.ffe_structure(tap_path.FFE_MUX.read_text())
    vectors = tap_path.probes(latches, muxes)
    copy = tmp_path / "ffe_mux.sp"
    text = tap_path.deck_text("tt", "header.spice", "cells.spice", "driver.sp", vectors, ffe_mux=copy)
    assert f".include {copy}" in text and f".include {tap_path.FFE_MUX}" not in text
    assert f".include {tap_path.FFE_MUX}" in tap_path.deck_text("tt", "header.spice", "cells.spice", "driver.sp",
                                                                vectors)
    assert lane_deck.SEGMENT_LINES == wireload.SEGMENT_LINES


def test_corner_list_takes_several_corners():
    assert wireload.corner_list("tt,ss_cold") == ["tt", "ss_cold"]
    assert wireload.corner_list("ss,ss_hot") == ["ss_hot", "ss_cold"]
    with pytest.raises(SystemExit):
        wireload.corner_list("tt,nokit")
