"""Calibration and first word-to-pad run"""

import os
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bench import calibration, channel_check, lane_deck, measure, shared_runs, spice_env
from bench.logic import calibrate as logic_calibration
from model import channel as channel_model
from model import slice_map
from model.calibration import R_MIDDLE, RREF, Replicas
from model.link import model_run
from model.response import Pulse

# Codes at which the calibration level is run against the model once the logic has found its codes:
# both ends, each far from balance in replica A and in replica B, then the found codes and one below.
END_CODES = ((0, 127), (127, 0))
JUDGE_MARGIN = 0.3e-3

# Word-to-pad runs: the lane deck cut short. The model's latency search looks 120 UI past a symbol and
# needs 8 symbols at that lag, which 6 ns leaves at neither slow corner. 6.25 ns leaves 13 there and gave
# the figures of 7 ns within the spread of the record length (doc/runs/word_to_pad_stop.csv).
WORD_TO_PAD_STOP = 6.25e-9


@dataclass
class Link:
    """What the calibration and the first word-to-pad run found at one corner."""
    codes: tuple
    replicas: Replicas
    channel: channel_model.ChannelFit
    setting: tuple
    pulse: Pulse
    figures: dict = field(default_factory=dict)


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

    # Take the offset of each level, averaged over the swap states that the check measured
    offsets = {}
    for item in check["offsets"]:
        offsets.setdefault(item["fraction"], []).append(item["offset_mv"] * 1e-3)
    if set(offsets) != {calibration.FRACTION_HIGH, calibration.FRACTION_MID}:
        raise measure.MeasureError("the comparator check gave no offset at one of its levels")
    return Replicas(vdd=vdd, rref=RREF * corner_parameter(corner, "rref_scale"),
                    spread=corner_parameter(corner, "res_scale"),
                    r_upper=R_MIDDLE, r_lower=R_MIDDLE, fraction_a=fraction_a, fraction_b=fraction_b,
                    offset=float(np.mean(offsets[calibration.FRACTION_HIGH])),
                    offset_pulldown=float(np.mean(offsets[calibration.FRACTION_MID])),
                    pu_table=sweep["pu_conductance"], pd_table=sweep["pd_conductance"])


def vote_check(level, replicas, margin=JUDGE_MARGIN):
    """Comparisons of one level run judged against the model: (judged, differ, unsettled).

    A comparison whose replica node lies within margin of its reference in the model is not judged,
    because the model and the transistors agree only to about 0.2 mV there.
    """
    judged = differ = unsettled = 0
    pu_code, pd_code = level["pu_code"], level["pd_code"]
    for item in level["comparisons"]:
        if not (item["held"] and item["resolved"]):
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
    """Replica sweep, comparator check, the level at the sweep's balance codes and the logic's search on
    the model they fill. Returns what the level checks and the figures need."""
    folder = Path(folder)
    sweep = calibration.replica_sweep(folder / "replica_sweep", header, netlist, env)
    check = calibration.comparator_check(folder / "comparator", header, netlist, env)

    # Take the references from the level at the sweep's balance codes
    balance = (sweep["pu_balance_code"], sweep["pd_balance_code"])
    level = calibration.calibration_at(folder / "level_balance", header, netlist, env, *balance)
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
    offset and the transistor level at both end codes, one code below and at the found codes, held
    against the model. Returns the found codes, the model and the figures."""
    folder = Path(folder)
    found = found or search(folder, corner, header, netlist, env)
    sweep, check, balance, level, replicas, result, codes = (
        found[name] for name in ("sweep", "check", "balance", "level", "replicas", "result", "codes"))

    # Check the transistor level against the model at both ends, at the found codes and one below
    judged = differ = unsettled = 0
    below = (max(codes[0] - 1, 0), max(codes[1] - 1, 0))
    checks = (("level_weak_up", END_CODES[0]), ("level_strong_up", END_CODES[1]), ("level_below", below),
              ("level_found", codes))
    if not hold_to_model:
        figures = {"pu_code": codes[0], "pd_code": codes[1], "cal_failure_code": result["failure_code"],
                   "pu_balance_code": result["pu_balance"], "pd_balance_code": result["pd_balance"]}
        return codes, replicas, figures | calibration.sweep_figures(sweep) | calibration.comparator_figures(check)
    def level_at(item):
        name, pair = item
        return level if pair == balance else calibration.calibration_at(folder / name, header, netlist, env, *pair)

    # Plant an offset in the comparator, which the swapped pair must cancel, beside the level runs
    with ThreadPoolExecutor(max_workers=calibration.WORKERS) as pool:
        offset = pool.submit(calibration.planted_check, folder / "planted", header, netlist, env)
        runs = list(pool.map(level_at, checks))
        planted = calibration.planted_figures(offset.result())
    if planted["planted_pairs_not_cancelled"]:
        print_figures(planted)
        raise measure.MeasureError(f"the swapped pair leaves a {planted['planted_offset_mv']:g} mV planted offset "
                                   f"at {planted['planted_pairs_not_cancelled']} of "
                                   f"{len(calibration.INPUT_LEVELS)} levels")
    for (_, pair), run in zip(checks, runs):
        if pair == codes:
            level = run
        counts = vote_check(run, replicas)
        judged, differ, unsettled = judged + counts[0], differ + counts[1], unsettled + counts[2]
    print(f"blocks {corner}: calibration level against the model, {judged} comparisons judged, {differ} differ, "
          f"{unsettled} unsettled", flush=True)
    if differ or unsettled or check["differ"] or judged < 8:
        raise measure.MeasureError(f"the transistor calibration disagrees with its model ({differ} votes differ, "
                                   f"{unsettled} comparisons unsettled, {check['differ']} comparator cases differ, "
                                   f"{judged} judged)")
    figures = {"pu_code": codes[0], "pd_code": codes[1], "cal_failure_code": result["failure_code"],
               "pu_balance_code": result["pu_balance"], "pd_balance_code": result["pd_balance"],
               "cal_votes_judged": judged, "cal_vote_mismatches": differ}
    figures |= calibration.sweep_figures(sweep) | calibration.comparator_figures(check) | planted
    figures["pu_node_error_mv"] = level["node_error_mv"]["pull_up"]
    figures["pd_node_error_mv"] = level["node_error_mv"]["pull_down"]
    figures["cal_disabled_current_ua"] = level["disabled_current_a"] * 1e6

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


# What the search reads besides the header and the cells: the benches, the model, the logic and the
# calibration part. The driver, mux and serializer parts are left out, so that a change there keeps it.
SEARCH_SOURCES = ("bench", "model", "rtl", "spice/calibration.sp")


def shared_step(step, folder, corner, header, netlist, compute, sources=shared_runs.SOURCES):
    """compute() for a step of this corner, made once for the blocks and lane benches (bench.shared_runs)."""
    texts = (corner, Path(header).read_text(errors="replace"), Path(netlist).read_text(errors="replace"))
    return shared_runs.once(f"{step}_{corner}", texts, folder, compute,
                            report=lambda line: print(f"blocks {corner}: {line}", flush=True), sources=sources)


def shared_search(folder, corner, header, netlist, env):
    """The search, run once a corner."""
    return shared_step("search", folder, corner, header, netlist,
                       lambda: search(folder, corner, header, netlist, env), SEARCH_SOURCES)


def held_calibration(folder, corner, header, netlist, env, found):
    """calibrate() with the level held to the model, run once a corner like the search it starts from."""
    return shared_step("held", folder, corner, header, netlist,
                       lambda: calibrate(folder, corner, header, netlist, env, True, found), SEARCH_SOURCES)


def first_run(folder, corner, header, netlist, env):
    """The search, the channel fit and the FFE-off word-to-pad run with the model's FFE choice."""
    folder = Path(folder)
    found = shared_search(folder / "calibration", corner, header, netlist, env)
    channel, channel_figures = channel_fit(folder / "channel")

    # Let the model choose the FFE setting from the run with FFE off
    waves, edges, words = word_to_pad(folder / "word_to_pad_ffe_off", corner, header, netlist, env,
                                      found["codes"], (0, 0))
    report = model_run(waves, edges, words, channel, (0, 0), choose=True, label=f"model {corner} ffe off")
    setting = (report.choice.pre, report.choice.post)
    figures = channel_figures | {
        "ffe_pre": setting[0], "ffe_post": setting[1],
        "ffe_off_reconvolution_error_pct": report.response.error_pct,
        "ffe_off_truncation_loss_pct": report.response.truncation_loss_pct,
        "ffe_off_far_end_rms_mv": report.far_end_rms * 1e3,
        "ffe_predicted_eye_height_mv": report.choice.height * 1e3}
    return {"found": found, "channel": channel, "setting": setting, "pulse": report.response.pulse,
            "figures": figures}


def prepare_link(folder, corner, header, netlist, env, hold_to_model=True, found=None):
    """Calibration, the channel fit and the FFE-off word-to-pad run with the model's FFE choice. The
    blocks and lane benches at one corner share the search and the first run (bench.shared_runs);
    with hold_to_model the level checks are then run here. found is the search's outcome, if the
    caller already has it."""
    folder = Path(folder)

    def first():
        return shared_step("first_run", folder, corner, header, netlist,
                           lambda: first_run(folder, corner, header, netlist, env))

    if not hold_to_model:
        run = first()
        codes, replicas, figures = calibrate(folder / "calibration", corner, header, netlist, env, False,
                                             run["found"])
    else:
        # the level checks go on beside the FFE-off run, both from the search's outcome
        found = found or shared_search(folder / "calibration", corner, header, netlist, env)
        with ThreadPoolExecutor(max_workers=2) as pool:
            started = pool.submit(first)
            held = pool.submit(held_calibration, folder / "calibration", corner, header, netlist, env, found)
            run = started.result()
            codes, replicas, figures = held.result()
    return Link(codes, replicas, run["channel"], run["setting"], run["pulse"], figures | run["figures"])


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            value = int(value)
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
