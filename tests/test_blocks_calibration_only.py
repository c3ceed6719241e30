"""Calibration-only blocks run tests"""

import pytest

from bench import blocks, link_setup, measure


def test_calibration_only_stops_after_the_calibration(signoff_environment, monkeypatch, capsys):
    print("running the blocks bench with --calibration-only on a stand-in calibration")
    seen = []

    def shared_search(folder, corner, header, netlist, env):
        return {"codes": (49, 47)}

    def calibrate(folder, corner, header, netlist, env, found):
        seen.append((folder, corner, found["codes"]))
        return (49, 47), None, {"pu_code": 49, "pd_code": 47, "cal_vote_mismatches": 0}

    def not_reached(*arguments, **keywords):
        raise AssertionError("the word-to-pad runs must not start")

    monkeypatch.setattr(link_setup, "shared_search", shared_search)
    monkeypatch.setattr(link_setup, "held_calibration", calibrate)
    monkeypatch.setattr(link_setup, "prepare_link", not_reached)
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

    monkeypatch.setattr(link_setup, "shared_search", lambda *arguments: {"codes": (49, 47)})
    monkeypatch.setattr(link_setup, "held_calibration", calibrate)
    assert blocks.main(["--calibration-only"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert f"blocks tt failed: {failure}" in output.err


@pytest.mark.parametrize("chosen", [(1, 8), (2, 8)])
def test_run_at_the_expected_setting_is_kept_only_if_chosen(signoff_environment, monkeypatch, capsys, chosen):
    print(f"the model chooses pre {chosen[0]} post {chosen[1]}; the run at the expected pre 1 post 8 at tt "
          "must serve only if they agree")
    runs = []

    def word_to_pad(folder, corner, header, netlist, env, codes, setting):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "setting.txt").write_text(f"{setting}")
        runs.append((folder.name, tuple(setting)))
        return f"waves at {setting}", "edges", "words"

    seen = []

    def model_run(waves, edges, words, channel, setting, choose, label):
        seen.append(waves)
        raise measure.MeasureError("stop after the model's input")

    link = link_setup.Link((49, 47), None, None, chosen, None)
    monkeypatch.setattr(link_setup, "shared_search", lambda *arguments: {"codes": (49, 47)})
    monkeypatch.setattr(link_setup, "prepare_link", lambda *arguments: link)
    monkeypatch.setattr(link_setup, "word_to_pad", word_to_pad)
    monkeypatch.setattr(blocks, "model_run", model_run)
    assert blocks.main(["--model-only"]) == 1
    assert seen == [f"waves at {chosen}"]
    if chosen == (1, 8):
        assert runs == [("word_to_pad_chosen", (1, 8))]
    else:
        assert runs == [("word_to_pad_chosen", (1, 8)), ("word_to_pad_chosen", (2, 8))]
        assert (signoff_environment / "word_to_pad_pre1_post8_unused" / "setting.txt").read_text() == "(1, 8)"
        assert (signoff_environment / "word_to_pad_chosen" / "setting.txt").read_text() == "(2, 8)"
