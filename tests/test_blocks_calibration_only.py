"""Calibration-only blocks run tests"""

import pytest

from bench import blocks, link_setup, measure


def test_calibration_only_stops_after_the_calibration(signoff_environment, monkeypatch, capsys):
    print("running the blocks bench with --calibration-only on a stand-in calibration")
    seen = []

    def search(folder, corner, header, netlist, env):
        return {"codes": (49, 47)}

    def calibrate(folder, corner, header, netlist, env, hold_to_model, found):
        assert hold_to_model
        seen.append((folder, corner, found["codes"]))
        return (49, 47), None, {"pu_code": 49, "pd_code": 47, "cal_vote_mismatches": 0}

    def not_reached(*arguments, **keywords):
        raise AssertionError("the word-to-pad run must not start")

    monkeypatch.setattr(link_setup, "search", search)
    monkeypatch.setattr(link_setup, "calibrate", calibrate)
    monkeypatch.setattr(link_setup, "training", not_reached)
    monkeypatch.setattr(link_setup, "channel_fit", not_reached)
    monkeypatch.setattr(blocks, "driver_figures", not_reached)
    assert blocks.main(["--calibration-only"]) == 0

    # one calibration in the bench's own folder, its figures and the CPU time printed
    assert seen == [(signoff_environment / "calibration", "tt", (49, 47))]
    lines = capsys.readouterr().out.splitlines()
    assert "pu_code = 49" in lines and "pd_code = 47" in lines and "cal_vote_mismatches = 0" in lines
    assert any(line.startswith("cpu_seconds = ") for line in lines)


@pytest.mark.parametrize("failure", [
    measure.MeasureError("the transistor calibration disagrees with its model (2 votes differ)"),
    measure.MeasureError("the calibration failed with code 5"),
    RuntimeError("ngspice failed")])
def test_calibration_only_fails_with_its_message(signoff_environment, monkeypatch, capsys, failure):
    print(f"checking that a failed calibration ends the run with exit 1: {failure}")

    def calibrate(*arguments, **keywords):
        raise failure

    monkeypatch.setattr(link_setup, "search", lambda *arguments: {"codes": (49, 47)})
    monkeypatch.setattr(link_setup, "calibrate", calibrate)
    assert blocks.main(["--calibration-only"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert f"blocks tt failed: {failure}" in output.err

