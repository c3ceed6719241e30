"""Calibration-only blocks run tests"""

import pytest

from bench import blocks, measure


def test_calibration_only_stops_after_the_calibration(signoff_environment, monkeypatch, capsys):
    print("running the blocks bench with --calibration-only on a stand-in calibration")
    seen = []

    def calibrate(folder, corner, header, netlist, env):
        seen.append((folder, corner))
        return (49, 47), None, {"pu_code": 49, "pd_code": 47, "cal_vote_mismatches": 0}

    def not_reached(*arguments, **keywords):
        raise AssertionError("the word-to-pad runs must not start")

    monkeypatch.setattr(blocks, "calibrate", calibrate)
    monkeypatch.setattr(blocks, "prepare_link", not_reached)
    monkeypatch.setattr(blocks, "driver_figures", not_reached)
    assert blocks.main(["--calibration-only"]) == 0

    # one calibration in the bench's own folder, its figures and the CPU time printed
    assert seen == [(signoff_environment / "calibration", "tt")]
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

    monkeypatch.setattr(blocks, "calibrate", calibrate)
    assert blocks.main(["--calibration-only"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert f"blocks tt failed: {failure}" in output.err
