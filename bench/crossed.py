"""Crossed-corner runs"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import calibration, driver_bench, link_setup, measure, serializer_check, spice_env, tap_path
from spice.generate import driver as driver_netlist

ROOT = spice_env.ROOT
RUNS = ROOT / "build" / "runs"
RECORD = ROOT / "doc" / "runs" / "crossed.csv"
PREFIX = "cross_"
JOBS = 2
FIGURES_FILE = "figures.json"
LOG_FILE = "crossed.log"
SOURCE = "transistors"
BENCHES = ("calibration", "replica_sweep", "driver", "serializer", "clock_buffer", "div2", "dlatch", "tap_path")

# The plan trims each leg in steps of at most 1.5 % of its conductance
MAX_STEP_PCT = 1.5

# The pin inductor's spread, run at every crossed corner
INDUCTOR_SPREAD = {"low": 0.9, "high": 1.1}

# Serializer words that must be checked before its bit count means anything
LEAST_WORDS = 4

# Small block decks and the scale of each measure. Their trig and targ measures print seconds,
# whatever the name says, while their param measures already print the unit of their name.
SMALL_DECKS = {
    "clock_buffer": ("clock_buffer_tb.sp", {"delay_rise_ps": 1e12, "delay_fall_ps": 1e12, "edge_rise_ps": 1e12,
                                            "edge_fall_ps": 1e12, "buffer_power_uw": 1.0}),
    "div2": ("div2_tb.sp", {"fast_q_rise_ps": 1.0, "fast_q_fall_ps": 1.0, "fast_qb_rise_ps": 1.0,
                            "fast_qb_fall_ps": 1.0, "slow_q_rise_ps": 1.0, "slow_q_fall_ps": 1.0,
                            "slow_qb_rise_ps": 1.0, "slow_qb_fall_ps": 1.0, "slow_edge_ps": 1e12,
                            "reset_q": 1.0, "reset_qb": 1.0, "divider_power_uw": 1.0}),
    "dlatch": ("dlatch_tb.sp", {"clk_to_q_ps": 1e12}),
}
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


# Rows and rules

@dataclass(frozen=True)
class Rule:
    """A bound on one figure of one bench, from a specification row or a rule of the plan."""
    bench: str
    figure: str
    low: float | None = None
    high: float | None = None
    strict: bool = False
    unit: str = ""
    origin: str = ""

    def passes(self, value):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise measure.MeasureError(f"{self.bench} {self.figure} is {value!r}, not a finite number")
        if self.low is not None and (value <= self.low if self.strict else value < self.low):
            return False
        if self.high is not None and (value >= self.high if self.strict else value > self.high):
            return False
        return True

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                return f"= {self.low:g}{unit}"
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"{'>' if self.strict else '>='} {self.low:g}{unit}"
        return f"{'<' if self.strict else '<='} {self.high:g}{unit}"


def spec_rule(bench, name, limits=spice_env.LIMITS):
    """The rule of a binding specification row, by the row's name."""
    with open(limits, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == name and not row.get("stretch")]
    if len(rows) != 1:
        raise KeyError(f"{len(rows)} binding rows named {name} in {limits}")
    row = rows[0]
    return Rule(bench, row["figure"].split(".", 1)[1], row.get("min"), row.get("max"), unit=row.get("unit", ""),
                origin=f"row {name}")


def rules():
    found = [Rule("calibration", "cal_failure_code", 0, 0, origin="failure code"),
             Rule("calibration", "cal_vote_mismatches", 0, 0, origin="level against model"),
             Rule("calibration", "comparator_differ", 0, 0, origin="comparator against model")]
    for leg in ("pu", "pd"):
        found += [Rule("replica_sweep", f"{leg}_weak_margin_pct", 0, strict=True, unit="%", origin="trim range"),
                  Rule("replica_sweep", f"{leg}_strong_margin_pct", 0, strict=True, unit="%", origin="trim range"),
                  Rule("replica_sweep", f"{leg}_largest_step_pct", high=MAX_STEP_PCT, unit="%", origin="trim step"),
                  Rule("replica_sweep", f"{leg}_smallest_step_pct", 0, strict=True, unit="%",
                       origin="votes rise with the code")]
    found += [spec_rule("driver", name) for name in ("zout", "return_loss", "swing", "boost")]
    found += [Rule("driver", f"return_loss_inductor_{label}_db", spec_rule("driver", "return_loss").low, unit="dB",
                   origin="row return_loss, pin inductor spread") for label in INDUCTOR_SPREAD]
    found += [Rule("tap_path", "pulse_min_ps", tap_path.MIN_PULSE_PS, unit="ps", origin="tap-line budget"),
              Rule("tap_path", "drive_skew_ps", high=tap_path.MAX_SKEW_PS, unit="ps", origin="tap-line budget"),
              Rule("tap_path", "window_spread_ps", high=tap_path.MAX_SPREAD_PS, unit="ps", origin="tap-line budget"),
              Rule("tap_path", "retime_setup_slack_ps", 0, strict=True, unit="ps", origin="retiming"),
              Rule("tap_path", "retime_hold_slack_ps", 0, strict=True, unit="ps", origin="retiming"),
              Rule("serializer", "bit_errors", 0, 0, origin="lane bits"),
              Rule("serializer", "words_checked", LEAST_WORDS, origin="lane bits")]
    return found


def judge(benches, rule):
    """Value of a rule's figure in one corner's bench results and whether it passes. A bench that
    failed is a miss with no value; a figure missing from a bench that ran is an error."""
    bench = benches.get(rule.bench)
    if bench is None:
        raise measure.MeasureError(f"no {rule.bench} results")
    if "failure" in bench:
        return None, False
    if rule.figure not in bench.get("figures", {}):
        raise measure.MeasureError(f"{rule.bench} results lack {rule.figure}")
    value = bench["figures"][rule.figure]
    return value, rule.passes(value)


def misses(benches, rule_list=None):
    """Text of every rule that the bench results miss and of every bench that failed."""
    found = [f"{name} failed: {bench['failure']}" for name, bench in benches.items() if "failure" in bench]
    for rule in rules() if rule_list is None else rule_list:
        if rule.bench not in benches or "failure" in benches[rule.bench]:
            continue
        value, passed = judge(benches, rule)
        if not passed:
            found.append(f"{rule.bench} {rule.figure} {value:.6g} misses {rule.text()} ({rule.origin})")
    return found


# Lane arrival

def serializer_arrival(lane_change, buffer_delay, estimate, period=tap_path.PHASE_PERIOD):
    """Lane change after the cb0 rise, from the serializer's change after the ck0 pin less the clock
    buffer's delay. The serializer reports its change modulo a clock period, so the value is taken
    in the period nearest the estimate."""
    values = (lane_change, buffer_delay, estimate)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasureError(f"no lane arrival from {values}")
    if not 0 < buffer_delay < period:
        raise measure.MeasureError(f"clock buffer delay {buffer_delay * 1e12:.1f} ps is out of range")
    raw = lane_change - buffer_delay
    return raw + round((estimate - raw) / period) * period


# Runs

def folder_of(corner):
    return RUNS / f"crossed_{corner.removeprefix(PREFIX)}"


def crossed_names():
    return [name for name in spice_env.crossed_corners() if name.startswith(PREFIX)]


def deck_environment(folder, corner):
    """Header, leaf netlist and ngspice environment of one corner in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice_env.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(spice_env.leaf_netlist())
    spice_env.write_spiceinit(folder)
    return header, netlist, dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def corner_parameters(corner):
    """Put the corner's parameters where the blocks bench reads them when sign-off runs it, because
    its own look-up knows only the locked corners."""
    for name, value in spice_env.find_corner(corner)["params"].items():
        os.environ[f"SIGNOFF_{name.upper()}"] = str(value)


def plain(figures):
    """Figures as plain numbers for the results file."""
    values = {}
    for name, value in figures.items():
        if isinstance(value, bool) or hasattr(value, "dtype") and value.dtype == bool:
            values[name] = int(value)
        elif isinstance(value, (int, float)) or hasattr(value, "dtype"):
            values[name] = value.item() if hasattr(value, "item") else value
    return values


def calibration_step(folder, corner):
    header, netlist, env = deck_environment(folder, corner)
    codes, _, figures = link_setup.calibrate(folder, corner, header, netlist, env)
    return {"figures": plain(figures), "codes": list(codes)}


def smallest_step_pct(conductance, target=1.0 / calibration.TARGET_OHM):
    """Smallest conductance step from one code to the next, in % of the target; not positive where
    the trim is not monotonic."""
    conductance = calibration.leg_table(conductance, "conductance")
    return float(np.min(np.diff(conductance)) / target * 100)


def sweep_step(folder, corner):
    """Figures of the calibration's replica sweep, read again from its run. They stand even when the
    calibration stops after the sweep, and the balance codes then stand in for the found ones."""
    columns = calibration.read_run(Path(folder) / "replica_sweep.dat", ["g_up", "g_down", "v(node_a)", "v(vdd)"],
                                   calibration.CODES * calibration.CODE_HOLD)
    time = columns["time"]
    up, down, node = (calibration.staircase(time, columns[name]) for name in ("g_up", "g_down", "v(node_a)"))
    figures = {}
    for leg, values in (("pu", up), ("pd", down)):
        weak, strong = calibration.range_margins(values)
        figures |= {f"{leg}_weak_margin_pct": weak, f"{leg}_strong_margin_pct": strong,
                    f"{leg}_largest_step_pct": calibration.largest_step_pct(values),
                    f"{leg}_smallest_step_pct": smallest_step_pct(values),
                    f"{leg}_falling_steps": int(np.count_nonzero(np.diff(values) <= 0))}
    codes = calibration.balance_codes(up, down, node, float(np.median(columns["v(vdd)"])))
    figures |= {"pu_balance_code": codes[0], "pd_balance_code": codes[1]}
    return {"figures": plain(figures), "codes": list(codes)}


def driver_step(folder, corner, codes):
    """The driver at every state of the lane but the model's choice, with the pin inductor spread."""
    header, netlist, env = deck_environment(folder, corner)
    result = driver_bench.run_all(folder, corner, header, netlist, env, *codes)
    figures = {"zout_ohm": result["zout_ohm"], "return_loss_db": result["return_loss_db"],
               "return_loss_frequency_ghz": result["return_loss_frequency_hz"] / 1e9,
               "pad_capacitance_ff": result["pad_capacitance_f"] * 1e15,
               "swing_vppd": result["swing_vppd"], "boost_db": result["boost_db"]}
    figures |= {f"return_loss_{state}_db": value for state, (value, _) in result["return_loss_by_state"].items()}
    print(f"crossed {corner}: zout {figures['zout_ohm']:.2f} Ohm, return loss {figures['return_loss_db']:.2f} dB, "
          f"swing {figures['swing_vppd']:.3f} Vppd, boost {figures['boost_db']:.2f} dB", flush=True)

    # return loss with the pin inductance 10 % low and high
    for label, scale in INDUCTOR_SPREAD.items():
        driver = Path(folder) / f"driver_inductor_{label}.sp"
        driver.write_text("\n".join(driver_netlist.full(driver_netlist.PIN_INDUCTANCE * scale)))
        measured = driver_bench.driver_states(Path(folder) / f"inductor_{label}", header, netlist, env, *codes,
                                              driver_bench.state_settings(), (driver, "driver"))
        spread = driver_bench.state_figures(measured["states"])
        figures[f"return_loss_inductor_{label}_db"] = spread["return_loss_db"]
        print(f"crossed {corner}: return loss {spread['return_loss_db']:.2f} dB with the pin inductance "
              f"{scale:.2f} times, lowest at {spread['return_loss_state']}", flush=True)
    return {"figures": plain(figures), "codes": list(codes)}


def bench_deck(folder, corner, name):
    """A bench deck with the corner header and leaf netlist after its title line, as run_deck builds it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_env.write_spiceinit(folder)
    title, _, rest = (ROOT / "bench" / name).read_text().partition("\n")
    deck = folder / name
    deck.write_text("\n".join([title, spice_env.header(corner), spice_env.leaf_netlist(), rest]))
    return deck, dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def measures(log, scales):
    """Measures of a run log, each scaled to the unit of its name; every one must be there once."""
    found = {}
    for name, text in MEASURE_LINE.findall(log):
        if name in scales:
            if name in found:
                raise measure.MeasureError(f"measure {name} is printed twice")
            try:
                found[name] = float(text) * scales[name]
            except ValueError:
                raise measure.MeasureError(f"measure {name} reads {text!r}") from None
    missing = [name for name in scales if name not in found]
    if missing:
        raise measure.MeasureError(f"the run printed no {', '.join(missing)}")
    return found


def small_deck_step(folder, corner, bench):
    name, scales = SMALL_DECKS[bench]
    deck, env = bench_deck(folder, corner, name)
    log = spice_env.run_ngspice(deck, env)
    return {"figures": measures(log, scales)}


def serializer_step(folder, corner):
    deck, env = bench_deck(folder, corner, "serializer_tb.sp")
    (Path(folder) / "serializer_tb.data").unlink(missing_ok=True)
    spice_env.run_ngspice(deck, env)
    results, _ = serializer_check.check(Path(folder))
    return {"figures": plain(results)}


def tap_path_step(folder, corner, codes, arrival, buffer_delay):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    latches, muxes = tap_path.ffe_structure(tap_path.FFE_MUX.read_text())
    vectors = tap_path.probes(latches, muxes)
    vdd = spice_env.find_corner(corner)["vdd"]

    # write the deck
    header, netlist, env = deck_environment(folder, corner)
    driver = folder / "driver_grouped.sp"
    driver.write_text("\n".join(driver_netlist.grouped(tap_path.PRE_SLICES, tap_path.POST_SLICES)))
    waveform = folder / "tap_path.dat"
    waveform.unlink(missing_ok=True)
    deck = folder / "tap_path.sp"
    deck.write_text(tap_path.deck_text(corner, header, netlist, driver, vectors, arrival, codes=tuple(codes),
                                       buffer_delay=buffer_delay))
    print(f"crossed {corner}: tap path with codes {codes[0]} and {codes[1]}, lanes {arrival * 1e12:.1f} ps "
          f"after cb0, in {folder}", flush=True)

    # run and measure
    spice_env.run_ngspice(deck, env, timeout_s=tap_path.RUN_TIMEOUT)
    figures = tap_path.measure_run(tap_path.read_waves(waveform, vectors), corner, latches, muxes, vdd, arrival,
                                   buffer_delay)
    figures["lane_arrival_set_ps"] = arrival * 1e12
    figures["clock_buffer_delay_set_ps"] = buffer_delay * 1e12
    return {"figures": plain(figures), "codes": list(codes)}


def save(folder, results):
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / FIGURES_FILE).write_text(json.dumps(results, indent=1) + "\n")


def step(results, name, folder, work, *args):
    """Run one bench, keep its figures or its failure, its CPU seconds and date, and save them."""
    began = link_setup.cpu_seconds()
    print(f"crossed {results['corner']}: {name} in {folder}", flush=True)
    try:
        outcome = work(folder, results["corner"], *args)
    except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
        outcome = {"failure": str(failure)}
        print(f"crossed {results['corner']}: {name} failed: {failure}", flush=True)
    outcome["cpu_seconds"] = link_setup.cpu_seconds() - began
    outcome["folder"] = str(Path(folder).relative_to(ROOT))
    outcome["date"] = datetime.date.today().isoformat()
    results["benches"][name] = outcome
    save(folder_of(results["corner"]), results)
    print(f"crossed {results['corner']}: {name} done in {outcome['cpu_seconds']:.0f} CPU s", flush=True)
    return outcome


def run_corner(corner):
    """Every short bench at one crossed corner, in order, each result saved as it comes."""
    settings = spice_env.crossed_corners()[corner]
    folder = folder_of(corner)
    results = {"corner": corner, "process": settings["process"], "vdd": settings["vdd"], "temp": settings["temp"],
               "params": settings["params"], "benches": {}}
    corner_parameters(corner)

    # calibration, then the driver at the found codes, or at the sweep's balance codes when the
    # calibration stops
    found = step(results, "calibration", folder / "calibration", calibration_step)
    sweep = step(results, "replica_sweep", folder / "calibration" / "replica_sweep", sweep_step)
    codes = found.get("codes") or sweep.get("codes")
    results["codes_from"] = "calibration" if found.get("codes") else "replica sweep balance" if codes else "none"
    if codes and not found.get("codes"):
        print(f"crossed {corner}: the sweep's balance codes {codes[0]} and {codes[1]} stand in for the "
              "calibration's", flush=True)
    if codes:
        step(results, "driver", folder / "driver", driver_step, codes)

    # clocking and serializer
    for bench in SMALL_DECKS:
        step(results, bench, folder / bench, small_deck_step, bench)
    serializer = step(results, "serializer", folder / "serializer", serializer_step)

    # tap path on the lane arrival that the serializer and clock buffer give here
    process = settings["process"]
    estimate = tap_path.LANE_ARRIVAL[process]
    buffer_delay = tap_path.CLOCK_BUFFER_DELAY[process]
    arrival = estimate
    buffer = results["benches"]["clock_buffer"]
    if "failure" not in serializer and "failure" not in buffer:
        buffer_delay = buffer["figures"]["delay_rise_ps"] * 1e-12
        arrival = serializer_arrival(serializer["figures"]["lane_change_R_ps"] * 1e-12, buffer_delay, estimate)
    else:
        print(f"crossed {corner}: the {process} estimates of the lane arrival stand in for the serializer's",
              flush=True)
    if codes:
        step(results, "tap_path", folder / "tap_path", tap_path_step, codes, arrival, buffer_delay)
    results["lane_arrival_estimate_ps"] = estimate * 1e12
    results["finished"] = datetime.date.today().isoformat()
    save(folder, results)
    return results


# Reports

def load_results(corner, folder=None):
    path = Path(folder or folder_of(corner)) / FIGURES_FILE
    if not path.is_file():
        raise FileNotFoundError(f"no results of {corner} in {path}")
    results = json.loads(path.read_text())
    if results.get("corner") != corner or not isinstance(results.get("benches"), dict):
        raise measure.MeasureError(f"{path} holds no results of {corner}")
    if not results.get("finished"):
        raise measure.MeasureError(f"the run in {path.parent} did not finish")
    return results


def print_table(results):
    corner = results["corner"]
    benches = results["benches"]
    print(f"crossed {corner}: figures against their rows and rules", flush=True)
    for name in BENCHES:
        if name not in benches:
            print(f"  {name:13s} not run", flush=True)
        elif "failure" in benches[name]:
            print(f"  {name:13s} MISS  failed: {benches[name]['failure']}", flush=True)
    if "codes" in benches.get("driver", {}):
        print(f"  {'driver':13s} {'codes from ' + results.get('codes_from', 'calibration'):28s} "
              f"{benches['driver']['codes']}", flush=True)
    for rule in rules():
        if rule.bench not in benches or "failure" in benches[rule.bench]:
            continue
        value, passed = judge(benches, rule)
        print(f"  {rule.bench:13s} {rule.figure:28s} {value:10.4g}  {rule.text():16s} "
              f"{'ok' if passed else 'MISS'}", flush=True)
    found = misses(benches)
    for miss in found:
        print(f"crossed {corner}: MISS {miss}", flush=True)
    return found


def record_rows(results, bench_names=BENCHES):
    """Rows bench, corner, figure, value, source of one corner's results; a failed bench gives one row
    with its failure text."""
    rows = []
    for name in bench_names:
        bench = results["benches"].get(name)
        if bench is None:
            continue
        if "failure" in bench:
            rows.append((name, results["corner"], "failure", bench["failure"], SOURCE))
            continue
        if "codes" in bench:
            rows += [(name, results["corner"], "codes_used_pu", bench["codes"][0], SOURCE),
                     (name, results["corner"], "codes_used_pd", bench["codes"][1], SOURCE)]
        for figure, value in bench["figures"].items():
            rows.append((name, results["corner"], figure, f"{value:.6g}" if isinstance(value, float) else value,
                         SOURCE))
    return rows


def run_comments(results):
    """One comment of each bench run: corner, folder, date and CPU seconds."""
    comments = [f"# run {results['corner']} {name}: {bench['folder']}, {bench['date']}, "
                f"{bench['cpu_seconds']:.0f} CPU s" for name, bench in results["benches"].items()]
    if results.get("codes_from", "calibration") != "calibration":
        comments.append(f"# {results['corner']}: the driver and tap path ran at the {results['codes_from']} codes, "
                        "because the calibration failed")
    return comments


def write_record(path, module, comments, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python3 -m bench.{module} --record from the runs named below; do not edit\n")
        handle.writelines(f"{line}\n" for line in comments)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("bench", "corner", "figure", "value", "source"))
        writer.writerows(rows)
    print(f"{module}: wrote {len(rows)} rows to {path}", flush=True)


def record(corners, path=RECORD):
    comments, rows = [], []
    for corner in corners:
        results = load_results(corner)
        comments += run_comments(results)
        rows += record_rows(results)
    write_record(path, "crossed", comments, rows)


def run_children(corners, jobs=JOBS):
    """Run each corner in its own process, jobs at a time, each logging into its folder, since the
    corner's parameters are set in the process environment."""
    waiting, running, failed = list(corners), {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            folder = folder_of(corner)
            folder.mkdir(parents=True, exist_ok=True)
            log = open(folder / LOG_FILE, "w")
            running[corner] = (subprocess.Popen([sys.executable, "-m", "bench.crossed", "--corner", corner, "--child"],
                                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
            print(f"crossed: started {corner}, log in {folder / LOG_FILE}", flush=True)
        pid, status = os.wait()
        for corner, (process, log) in list(running.items()):
            if process.pid == pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                del running[corner]
                print(f"crossed: finished {corner} with exit {process.returncode}", flush=True)
                if process.returncode != 0:
                    failed.append(corner)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossed corners.")
    parser.add_argument("--corner", default="all", help="crossed corner name, or all")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--record", action="store_true", help="rewrite the record from the run folders")
    parser.add_argument("--child", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    known = crossed_names()
    corners = known if args.corner == "all" else [args.corner]
    for corner in corners:
        if corner not in known:
            raise SystemExit(f"unknown crossed corner {corner}; choose from {', '.join(known)} or all")

    if args.record:
        record(known)
        return 0

    # One corner runs in this process and several in children. A child exits 0 once its corner has
    # run to the end, misses or not, so that a crash stands apart.
    if len(corners) == 1 and not args.child:
        found = print_table(run_corner(corners[0]))
        return 1 if found else 0
    if args.child:
        print_table(run_corner(corners[0]))
        return 0
    crashed = run_children(corners, args.jobs)
    found = []
    for corner in corners:
        if corner in crashed:
            print(f"crossed {corner}: the run ended early; see {folder_of(corner) / LOG_FILE}", flush=True)
            continue
        found += print_table(load_results(corner))
    return 1 if found or crashed else 0


if __name__ == "__main__":
    sys.exit(main())
