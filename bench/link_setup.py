"""Calibration and training run"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import calibration, channel_check, lane_deck, measure, spice_env
from bench.logic import calibrate as logic_calibration
from bench.run_cost import cpu_seconds  # noqa: F401 (the benches take it from here)
from model import channel as channel_model
from model import slice_map
from model.calibration import R_MIDDLE, RREF, Replicas
from model.link import model_run

# Codes at which the level is held to the model once the logic has found its codes: both ends, each far
# from balance in replica A and in replica B, and one code below the found codes, at their operating
# points, and the found codes in a transient, where the comparisons lie nearest balance.
END_CODES = ((0, 127), (127, 0))
JUDGE_MARGIN = 0.3e-3

# Word-to-pad runs: the lane deck cut short. The model's latency search looks 120 UI past a symbol and
# needs 8 symbols at that lag, which 6 ns leaves at neither slow corner. 6.25 ns leaves 13 there and gave
# the figures of 7 ns within the spread of the record length (doc/runs/word_to_pad_stop.csv).
WORD_TO_PAD_STOP = 6.25e-9


def corner_parameter(corner, name):
    """A corner parameter, from signoff's environment when it runs us, else from the limits file."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is not None:
        return float(value)
    return float(spice_env.corners()[corner]["params"][name])


def replicas_from(corner, sweep, check, level):
    """The calibration model filled from the transistor sweep, comparator and level at this corner."""
    vdd = sweep["vdd"]
    fraction_a = calibration.FRACTION_HIGH + level["reference_error_mv"]["high"] * 1e-3 / vdd
    fraction_b = calibration.FRACTION_MID + level["reference_error_mv"]["mid"] * 1e-3 / vdd
    offsets = calibration.level_offsets(check)
    return Replicas(vdd=vdd, rref=RREF * corner_parameter(corner, "rref_scale"),
                    spread=corner_parameter(corner, "res_scale"),
                    r_upper=R_MIDDLE, r_lower=R_MIDDLE, fraction_a=fraction_a, fraction_b=fraction_b,
                    offset=offsets[0], offset_pulldown=offsets[1],
                    pu_table=sweep["pu_conductance"], pd_table=sweep["pd_conductance"])


def vote_check(level, replicas, margin=JUDGE_MARGIN):
    """Comparisons of one level run judged against the model: (judged, differ, unsettled).

    A comparison whose replica node lies within margin of its reference in the model is not judged,
    because the model and the transistors agree only to about 0.2 mV there. Only a transient's
    comparison can be unsettled; at an operating point the decision follows from the comparator's
    inputs and its measured offset.
    """
    if level["analysis"] not in ("transient", "operating point"):
        raise measure.MeasureError(f"a level run of unknown analysis {level['analysis']!r}")
    judged = differ = unsettled = 0
    pu_code, pd_code = level["pu_code"], level["pd_code"]
    for item in level["comparisons"]:
        if level["analysis"] == "transient" and not (item["held"] and item["resolved"]):
            unsettled += 1
            continue
        node, reference = replicas.nodes(pu_code, pd_code, item["pulldown"])
        if abs(node - reference) < margin:
            continue
        decision = replicas.decision(pu_code, pd_code, item["pulldown"], item["swap"])
        expected = int(decision) ^ int(item["swap"]) ^ int(item["pulldown"])
        judged += 1
        differ += int(expected != item["vote"])
    return judged, differ, unsettled


def search(folder, corner, header, netlist, env):
    """Replica sweep, comparator check, the level's operating point at the sweep's balance codes and the
    logic's search on the model they fill. Returns what the level checks and the figures need."""
    folder = Path(folder)

    # Sweep the replicas beside the comparator check, which share nothing
    with ThreadPoolExecutor(max_workers=2) as pool:
        swept = pool.submit(calibration.replica_sweep, folder / "replica_sweep", header, netlist, env)
        check = calibration.comparator_check(folder / "comparator", header, netlist, env)
        sweep = swept.result()

    # Take the references from the level's operating point at the sweep's balance codes
    balance = (sweep["pu_balance_code"], sweep["pd_balance_code"])
    level = calibration.level_points(folder / "level_balance", header, netlist, env, [balance], check)[balance]
    replicas = replicas_from(corner, sweep, check, level)

    # Run the logic's search on the filled model
    print(f"blocks {corner}: logic calibration on the transistor replicas in {folder / 'logic'}", flush=True)
    result = logic_calibration.run(folder / "logic", replicas)
    codes = (result["pu_code"], result["pd_code"])
    print(f"blocks {corner}: the logic found pu_code {codes[0]} and pd_code {codes[1]}, failure code "
          f"{result['failure_code']}, after {result['comparisons']} comparisons", flush=True)
    if result["failure_code"] != 0 or min(codes) < 0:
        raise measure.MeasureError(f"the calibration failed with code {result['failure_code']}")
    return {"sweep": sweep, "check": check, "balance": balance, "level": level, "replicas": replicas,
            "result": result, "codes": codes}


def calibrate(folder, corner, header, netlist, env, hold_to_model=True, found=None):
    """The search (or found, its outcome from another bench), then with hold_to_model the planted
    offset, the level's operating points at both end codes, one code below and at the found codes, and
    the level's transient at the found codes, held against the model. Returns the found codes, the
    model and the figures."""
    folder = Path(folder)
    found = found or search(folder, corner, header, netlist, env)
    sweep, check, replicas, result, codes = (found[name] for name in ("sweep", "check", "replicas", "result", "codes"))
    figures = {"pu_code": codes[0], "pd_code": codes[1], "cal_failure_code": result["failure_code"],
               "pu_balance_code": result["pu_balance"], "pd_balance_code": result["pd_balance"]}
    if not hold_to_model:
        return codes, replicas, figures | calibration.sweep_figures(sweep) | calibration.comparator_figures(check)

    # Run the level at the found codes beside the planted offset, which the swapped pair must cancel, and
    # solve it at both ends, one code below and at the found codes
    pairs = END_CODES + ((max(codes[0] - 1, 0), max(codes[1] - 1, 0)),)
    with ThreadPoolExecutor(max_workers=calibration.WORKERS) as pool:
        offset = pool.submit(calibration.planted_check, folder / "planted", header, netlist, env)
        level = pool.submit(calibration.calibration_at, folder / "level_found", header, netlist, env, *codes)
        solved = pool.submit(calibration.level_points, folder / "level_points", header, netlist, env,
                             pairs + (codes,), check)
        planted, level, solved = calibration.planted_figures(offset.result()), level.result(), solved.result()
    if planted["planted_pairs_not_cancelled"]:
        print_figures(planted)
        raise measure.MeasureError(f"the swapped pair leaves a {planted['planted_offset_mv']:g} mV planted offset "
                                   f"at {planted['planted_pairs_not_cancelled']} of "
                                   f"{len(calibration.INPUT_LEVELS)} levels")

    # Check the level against the model
    judged = differ = unsettled = 0
    for run in [solved[pair] for pair in pairs] + [level]:
        counts = vote_check(run, replicas)
        judged, differ, unsettled = judged + counts[0], differ + counts[1], unsettled + counts[2]
    print(f"blocks {corner}: calibration level against the model, {judged} comparisons judged, {differ} differ, "
          f"{unsettled} unsettled (operating points at {', '.join(str(pair) for pair in pairs)}, "
          f"a transient at {codes})", flush=True)
    if differ or unsettled or check["differ"] or judged < 8:
        raise measure.MeasureError(f"the transistor calibration disagrees with its model ({differ} votes differ, "
                                   f"{unsettled} comparisons unsettled, {check['differ']} comparator cases differ, "
                                   f"{judged} judged)")
    figures |= {"cal_votes_judged": judged, "cal_vote_mismatches": differ}
    figures |= calibration.sweep_figures(sweep) | calibration.comparator_figures(check) | planted
    figures["pu_node_error_mv"] = level["node_error_mv"]["pull_up"]
    figures["pd_node_error_mv"] = level["node_error_mv"]["pull_down"]
    figures["cal_disabled_current_ua"] = level["disabled_current_a"] * 1e6
    figures["cal_found_settling_mv"] = calibration.settling_mv(level, solved[codes])

    # Replica impedance at the found codes, one leg of 30: from the sweep with VDD/4 across each leg,
    # and from the level with replica A into the reference resistor and replica B at its own midpoint
    figures["replica_pu_ohm"] = 1 / (slice_map.SLICES * sweep["pu_conductance"][codes[0]])
    figures["replica_pd_ohm"] = 1 / (slice_map.SLICES * sweep["pd_conductance"][codes[1]])
    chords = calibration.replica_chords(level, RREF * corner_parameter(corner, "rref_scale"),
                                        R_MIDDLE * corner_parameter(corner, "res_scale"))
    for leg, name in (("replica_a_pull_up", "replica_a_pu"), ("replica_b_pull_down", "replica_b_pd")):
        figures[f"{name}_ohm"] = chords[leg][0] / slice_map.SLICES
        figures[f"{name}_leg_v"] = chords[leg][1]
    return codes, replicas, figures


def channel_fit(folder):
    """The model's channel from the channel deck's AC run, with its checks."""
    frequency, transfer = channel_check.run_transfer(folder)
    fit, deviation, pulse = channel_model.fit_and_check(frequency, transfer)
    return fit, {"channel_fit_error_db": deviation, "channel_pulse_error_pct": pulse["peak_error_pct"]}


def word_to_pad(folder, corner, header, netlist, env, codes, setting):
    """One word-to-pad run into the channel deck. Returns the waves, the launch edges and the words."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pre, post = setting
    deck, estimates, words = lane_deck.write_deck(folder, corner, header, netlist, pre, post,
                                                  stop_time=WORD_TO_PAD_STOP, codes=codes)
    print(f"blocks {corner}: word-to-pad run at pre {pre} post {post}, {WORD_TO_PAD_STOP * 1e9:g} ns, in {folder}",
          flush=True)
    _, cpu_seconds, _ = lane_deck.run_ngspice(deck, env)
    waves = lane_deck.read_waves(folder / "lane.dat", WORD_TO_PAD_STOP)
    edges = lane_deck.launch_edges(waves, estimates)
    print(f"blocks {corner}: word-to-pad run done, {cpu_seconds:.0f} CPU s, {edges.size} words launched", flush=True)
    return waves, edges, words


def training(folder, corner, header, netlist, env, codes, setting, channel):
    """The one word-to-pad run of a corner, at the lane's FFE setting, through the model: the response
    and eye at that setting, one slice's pulse by superposition and the model's own choice from it."""
    waves, edges, words = word_to_pad(folder, corner, header, netlist, env, codes, setting)
    return model_run(waves, edges, words, channel, setting, choose=True,
                     label=f"model {corner} pre {setting[0]} post {setting[1]}")


def training_figures(report, setting, static_vppd=None):
    """Figures of the training run: the eye at its setting, the model's choice against that setting and,
    given the full driver's static FFE-off swing, the level of the slices' pulse against it."""
    choice = (report.choice.pre, report.choice.post)
    figures = {"ffe_pre": setting[0], "ffe_post": setting[1],
               "ffe_choice_pre": choice[0], "ffe_choice_post": choice[1],
               "ffe_choice_differs": int(choice != tuple(setting)),
               "ffe_choice_eye_height_mv": report.choice.height * 1e3,
               "reconvolution_error_pct": report.response.error_pct,
               "truncation_loss_pct": report.response.truncation_loss_pct,
               "far_end_rms_mv": report.far_end_rms * 1e3,
               "model_run_eye_error_pct": report.eye_error_pct,
               "eye_height_mv": report.statistical.height * 1e3,
               "eye_width_ui": report.statistical.width,
               "truncated_eye_height_mv": report.truncated_statistical.height * 1e3,
               "pulse_level_vppd": report.off_level_vppd}
    if static_vppd is not None:
        figures["pulse_level_ratio"] = pulse_level_ratio(report.off_level_vppd, static_vppd)
    return figures


def pulse_level_ratio(pulse_vppd, static_vppd):
    """The slices' pulse level from the training run over the full driver's static FFE-off swing."""
    if not (np.isfinite(static_vppd) and static_vppd > 0):
        raise measure.MeasureError(f"the full driver's static swing {static_vppd!r} V gives no level to compare with")
    if not np.isfinite(pulse_vppd):
        raise measure.MeasureError("the training run's pulse level is not finite")
    return float(pulse_vppd / static_vppd)


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}", flush=True)
