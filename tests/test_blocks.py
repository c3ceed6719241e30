"""Blocks bench tests"""

import numpy as np
import pytest

from bench import blocks, calibration, lane_deck, link_setup, measure
from model import response
from model.calibration import CODES, Replicas

VDD = 0.7


def sweep(vdd=VDD, scale=1.0):
    base, lsb = 1 / 2500, (1 / 890 - 1 / 2500) / (CODES - 1)
    table = [scale * (base + code * lsb) for code in range(CODES)]
    return {"vdd": vdd, "pu_conductance": table, "pd_conductance": [1.02 * value for value in table]}


def check(high=(1.0, 3.0), mid=(-2.0, -4.0)):
    return {"offsets": [{"fraction": calibration.FRACTION_HIGH, "swap": 0, "offset_mv": high[0]},
                        {"fraction": calibration.FRACTION_HIGH, "swap": 1, "offset_mv": high[1]},
                        {"fraction": calibration.FRACTION_MID, "swap": 0, "offset_mv": mid[0]},
                        {"fraction": calibration.FRACTION_MID, "swap": 1, "offset_mv": mid[1]}]}


def level(high_mv=0.7, mid_mv=-0.35):
    return {"reference_error_mv": {"high": high_mv, "mid": mid_mv}}


def test_model_filled_from_the_transistor_runs(monkeypatch):
    print("filling the calibration model from a sweep, a comparator check and a level run at ss_hot")
    for name in ("SIGNOFF_RREF_SCALE", "SIGNOFF_RES_SCALE"):
        monkeypatch.delenv(name, raising=False)
    replicas = link_setup.replicas_from("ss_hot", sweep(0.665), check(), level())

    # Offsets averaged over the swap states of each level, references moved by their errors
    assert replicas.offset == pytest.approx(2.0e-3)
    assert replicas.offset_pulldown == pytest.approx(-3.0e-3)
    assert replicas.fraction_a == pytest.approx(0.75 + 0.7e-3 / 0.665)
    assert replicas.fraction_b == pytest.approx(0.5 - 0.35e-3 / 0.665)

    # The corner's reference and resistor spread, and the measured legs
    assert replicas.rref == pytest.approx(4500 * 1.01)
    assert replicas.spread == pytest.approx(1.2) and replicas.vdd == 0.665
    assert replicas.pu_conductance(100) == pytest.approx(sweep()["pu_conductance"][100])
    assert replicas.pd_conductance(100) == pytest.approx(sweep()["pd_conductance"][100])


def test_signoff_parameters_take_precedence(monkeypatch):
    print("reading a corner parameter from signoff's environment before the limits file")
    monkeypatch.setenv("SIGNOFF_RREF_SCALE", "0.99")
    assert link_setup.corner_parameter("tt", "rref_scale") == pytest.approx(0.99)
    monkeypatch.delenv("SIGNOFF_RREF_SCALE")
    assert link_setup.corner_parameter("ff_hot", "rref_scale") == pytest.approx(0.99)
    assert link_setup.corner_parameter("tt", "rref_scale") == pytest.approx(1.0)
    with pytest.raises(KeyError):
        link_setup.corner_parameter("nokit_tt", "rref_scale")


def test_missing_offset_level_fails():
    print("checking that a comparator check without the VDD/2 level is refused")
    partial = {"offsets": check()["offsets"][:2]}
    with pytest.raises(measure.MeasureError):
        link_setup.replicas_from("tt", sweep(), partial, level())


def comparisons(replicas, pu_code, pd_code, flip=None, unsettled=None, analysis="transient"):
    found = []
    for pulldown, swap in calibration.SEQUENCE:
        decision = replicas.decision(pu_code, pd_code, pulldown, swap)
        vote = decision ^ swap ^ pulldown
        if (pulldown, swap) == flip:
            vote ^= 1
        item = {"pulldown": pulldown, "swap": swap, "vote": vote}
        if analysis == "transient":
            item |= {"held": (pulldown, swap) != unsettled, "resolved": True}
        found.append(item)
    return {"pu_code": pu_code, "pd_code": pd_code, "analysis": analysis, "comparisons": found}


@pytest.mark.parametrize("analysis", ["transient", "operating point"])
@pytest.mark.parametrize("flip", [None, (0, 0), (0, 1), (1, 0), (1, 1)])
def test_vote_check_counts_votes_that_differ(flip, analysis):
    print(f"judging {analysis} votes against the model's at both ends, flipped {flip}")
    replicas = Replicas(offset=0.002)
    for codes in link_setup.END_CODES:
        level = comparisons(replicas, *codes, flip, analysis=analysis)
        assert link_setup.vote_check(level, replicas) == (4, int(flip is not None), 0)


def test_vote_check_refuses_a_level_of_unknown_analysis():
    print("a level run that does not say whether it is a transient or an operating point must fail")
    replicas = Replicas()
    level = comparisons(replicas, 0, 127)
    with pytest.raises(measure.MeasureError):
        link_setup.vote_check(level | {"analysis": "ac"}, replicas)
    del level["analysis"]
    with pytest.raises(KeyError):
        link_setup.vote_check(level, replicas)


def test_vote_check_leaves_out_comparisons_at_balance():
    print("checking that a comparison within the margin of balance is not judged, and unsettled ones count")
    replicas = Replicas()
    pu_code = round(replicas.balanced_pu_code())
    pd_code = round(replicas.balanced_pd_code(pu_code))
    near = Replicas(fraction_a=replicas.nodes(pu_code, pd_code, 0)[0] / replicas.vdd - 0.1e-3 / replicas.vdd,
                    fraction_b=replicas.nodes(pu_code, pd_code, 1)[0] / replicas.vdd + 0.1e-3 / replicas.vdd)
    assert link_setup.vote_check(comparisons(near, pu_code, pd_code, flip=(0, 0)), near) == (0, 0, 0)
    assert link_setup.vote_check(comparisons(near, pu_code, pd_code), near, margin=0.05e-3) == (4, 0, 0)
    assert link_setup.vote_check(comparisons(replicas, 0, 127, unsettled=(1, 0)), replicas) == (3, 0, 1)
    print("an operating point has no unsettled comparison, and a transient comparison without its timing fails")
    assert link_setup.vote_check(comparisons(replicas, 0, 127, analysis="operating point"), replicas) == (4, 0, 0)
    with pytest.raises(KeyError):
        link_setup.vote_check(comparisons(replicas, 0, 127, analysis="operating point") | {"analysis": "transient"},
                              replicas)


def test_end_codes_lie_far_from_balance():
    print("checking that the end runs put both replicas far from their references")
    replicas = Replicas()
    for pu_code, pd_code in link_setup.END_CODES:
        for pulldown in (0, 1):
            node, reference = replicas.nodes(pu_code, pd_code, pulldown)
            assert abs(node - reference) > 0.05


def test_word_to_pad_runs_leave_room_for_the_response():
    print("checking that a word-to-pad run is shorter than the lane and reaches past the model's latency search "
          "by 12 symbols from the estimated first launch, 8 and a margin for the slow corners' later launch")
    assert link_setup.WORD_TO_PAD_STOP < lane_deck.STOP_TIME
    reach = (link_setup.WORD_TO_PAD_STOP - lane_deck.launch_estimates()[0]) / measure.UI
    assert reach - response.MAX_LATENCY_UI >= 12


def test_figures_print_as_signoff_reads_them(capsys):
    print("printing whole numbers, flags and values")
    link_setup.print_figures({"pu_code": 47, "cal_ok": np.bool_(True), "zout_ohm": 49.912345678})
    assert capsys.readouterr().out.splitlines()[-3:] == ["pu_code = 47", "cal_ok = 1", "zout_ohm = 49.9123"]


def test_blocks_exits_non_zero_on_a_failed_step(signoff_environment, monkeypatch, capsys):
    print("checking that a failed calibration or run ends the bench with exit 1 and no figures")
    for failure in (measure.MeasureError("the calibration failed with code 5"), RuntimeError("ngspice failed"),
                    ValueError("garbled")):
        def fake(*arguments, failure=failure, **keywords):
            raise failure
        monkeypatch.setattr(blocks, "run_corner", fake)
        assert blocks.main([]) == 1
        assert " = " not in capsys.readouterr().out


def test_run_setting_from_the_grouped_driver(tmp_path):
    print("reading a run's FFE setting from its grouped driver, and failing without one")
    from bench import plot_eye
    from spice.generate import driver as driver_netlist

    (tmp_path / "driver_grouped.sp").write_text("\n".join(driver_netlist.grouped(3, 7)))
    assert plot_eye.run_setting(tmp_path) == (3, 7)
    (tmp_path / "driver_grouped.sp").write_text("* SST driver\n.subckt driver_grouped\n")
    with pytest.raises(measure.MeasureError):
        plot_eye.run_setting(tmp_path)
    with pytest.raises(measure.MeasureError):
        plot_eye.run_setting(tmp_path / "missing")


@pytest.mark.parametrize("order", [("padp_pull_up", "padn_pull_up"), ("padn_pull_up", "padp_pull_up")])
def test_replica_difference_takes_the_pin_farthest_from_the_replica(order):
    print(f"driver pull-ups 50.5 and 49.0 Ohm in order {order} against a 50 Ohm replica")
    values = dict(zip(order, (50.5, 49.0)))
    chords = {name: (ohms, 0.175) for name, ohms in values.items()}
    chords["padp_pull_down"] = (60.0, 0.175)
    pin, difference = blocks.replica_differences(chords, 50.0, "pull_up")
    assert pin == order[1] and difference == pytest.approx(-2.0)


def test_replica_difference_needs_both_pins():
    print("a chord missing on one pin must fail")
    with pytest.raises(measure.MeasureError):
        blocks.replica_differences({"padp_pull_up": (50.0, 0.175)}, 50.0, "pull_up")
