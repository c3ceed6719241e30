"""Calibration code drift over temperature"""

import argparse
import datetime
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import crossed, driver_bench, link_setup, measure, spice_env

ROOT = spice_env.ROOT
RUNS = ROOT / "build" / "runs"
RECORD = ROOT / "doc" / "runs" / "drift.csv"
FIGURES_FILE = "figures.json"
JOBS = 2

# Temperature ends of each process. The slow and fast ends are the locked corners, which hold the
# process's own supply and passives; the typical ends are the project's drift corners.
ENDS = {"tt": {"cold": "drift_tt_cold", "hot": "drift_tt_hot"},
        "ss": {"cold": "ss_cold", "hot": "ss_hot"},
        "ff": {"cold": "ff_cold", "hot": "ff_hot"}}
OTHER = {"cold": "hot", "hot": "cold"}


def folder_of(corner):
    return RUNS / f"drift_{corner.removeprefix('drift_')}"


def check_ends(process):
    """The two ends of a process must differ in temperature alone."""
    settings = {end: spice_env.find_corner(name) for end, name in ENDS[process].items()}
    cold, hot = settings["cold"], settings["hot"]
    for key in ("process", "vdd", "params"):
        if cold[key] != hot[key]:
            raise ValueError(f"the {process} ends differ in {key}: {cold[key]} and {hot[key]}")
    if not cold["temp"] < hot["temp"]:
        raise ValueError(f"the {process} cold end is not colder than its hot end")
    return settings


# Figures

def drift_table(zout):
    """Rows of the drift table from zout[measured_end][codes_end]: the code found at one end used at
    the other, beside its own end. Each row gives the change of zout, positive when it rises."""
    rows = []
    for found in ("cold", "hot"):
        used = OTHER[found]
        try:
            own, moved = zout[found][found], zout[used][found]
        except KeyError as missing:
            raise measure.MeasureError(f"no zout for {missing} in the drift results") from None
        for value in (own, moved):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise measure.MeasureError(f"zout {value!r} is not a finite number")
        rows.append({"found": found, "used": used, "zout_found_ohm": own, "zout_used_ohm": moved,
                     "change_ohm": moved - own})
    return rows


def largest_change(rows):
    """The row whose zout changes most, by size."""
    if not rows:
        raise measure.MeasureError("no drift rows to pick from")
    return max(rows, key=lambda row: abs(row["change_ohm"]))


# Runs

def calibrate_end(corner):
    folder = folder_of(corner) / "calibration"
    header, netlist, env = crossed.deck_environment(folder, corner)
    codes, _, figures = link_setup.calibrate(folder, corner, header, netlist, env)
    return tuple(codes), crossed.plain(figures)


def impedance(corner, codes, label):
    """Driver impedance at one end with the codes found at the end named label."""
    folder = folder_of(corner) / f"zout_codes_{label}"
    header, netlist, env = crossed.deck_environment(folder, corner)
    print(f"drift {corner}: zout with the {label} codes {codes[0]} and {codes[1]} in {folder}", flush=True)
    result = driver_bench.output_impedance(folder, header, netlist, env, *codes)
    figures = {"zout_ohm": result["zout_ohm"]}
    figures |= {f"{leg}_ohm": value for leg, value in result["small_signal_ohm"].items()}
    return crossed.plain(figures)


def run_process(process, jobs=JOBS):
    """Codes at both ends, then zout at each end with both ends' codes. Save each end's results."""
    settings = check_ends(process)
    ends = ENDS[process]
    crossed.corner_parameters(ends["cold"])
    began = link_setup.cpu_seconds()

    # codes at both ends
    print(f"drift {process}: calibrating at {ends['cold']} and {ends['hot']}", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(ends, pool.map(calibrate_end, ends.values())))
    codes = {end: found[end][0] for end in ends}
    for end in ends:
        print(f"drift {ends[end]}: found pu_code {codes[end][0]}, pd_code {codes[end][1]}", flush=True)

    # zout at each end with each end's codes
    pairs = [(measured, label) for measured in ends for label in ends]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        zout = list(pool.map(lambda pair: impedance(ends[pair[0]], codes[pair[1]], pair[1]), pairs))
    cpu_seconds = link_setup.cpu_seconds() - began

    # save each end
    date = datetime.date.today().isoformat()
    results = {}
    for end, corner in ends.items():
        results[end] = {"corner": corner, "process": process, "end": end, "temp": settings[end]["temp"],
                        "vdd": settings[end]["vdd"], "codes": list(codes[end]), "calibration": found[end][1],
                        "zout": {label: {"codes": list(codes[label]), **figures}
                                 for (measured, label), figures in zip(pairs, zout) if measured == end},
                        "cpu_seconds_both_ends": cpu_seconds, "folder": str(folder_of(corner).relative_to(ROOT)),
                        "date": date, "finished": date}
        folder_of(corner).mkdir(parents=True, exist_ok=True)
        (folder_of(corner) / FIGURES_FILE).write_text(json.dumps(results[end], indent=1) + "\n")
    print(f"drift {process}: done in {cpu_seconds:.0f} CPU s", flush=True)
    return results


def load_end(corner):
    path = folder_of(corner) / FIGURES_FILE
    if not path.is_file():
        raise FileNotFoundError(f"no drift results of {corner} in {path}")
    results = json.loads(path.read_text())
    if results.get("corner") != corner or not results.get("finished"):
        raise measure.MeasureError(f"{path} holds no finished drift run of {corner}")
    return results


def zout_by_end(results):
    """zout[measured_end][codes_end] from the results of both ends."""
    return {end: {label: item["zout_ohm"] for label, item in result["zout"].items()}
            for end, result in results.items()}


def print_table(process, results):
    zout_row = crossed.spec_rule("drift", "zout")
    rows = drift_table(zout_by_end(results))
    print(f"drift {process}: zout with the codes found at one end, at that end and at the other", flush=True)
    print(f"  {'found at':10s} {'pu, pd':10s} {'zout there':>11s} {'used at':>9s} {'zout there':>11s} "
          f"{'change':>8s}", flush=True)
    found = []
    for row in rows:
        codes = results[row["found"]]["codes"]
        temp_found = f"{results[row['found']]['temp']} C"
        temp_used = f"{results[row['used']]['temp']} C"
        marks = [value for value in (row["zout_found_ohm"], row["zout_used_ohm"]) if not zout_row.passes(value)]
        mark = f"MISS {zout_row.text()}" if marks else ""
        print(f"  {temp_found:10s} {f'{codes[0]}, {codes[1]}':10s} {row['zout_found_ohm']:11.2f} {temp_used:>9s} "
              f"{row['zout_used_ohm']:11.2f} {row['change_ohm']:+8.2f}  {mark}", flush=True)
        if marks:
            found.append(f"{process} codes found at {temp_found} give {marks[0]:.2f} Ohm")
    worst = largest_change(rows)
    print(f"drift {process}: largest change {worst['change_ohm']:+.2f} Ohm, codes found {worst['found']} "
          f"used {worst['used']}", flush=True)
    return found


def record_rows(result):
    corner = result["corner"]
    rows = [("drift", corner, "pu_code_found", result["codes"][0], crossed.SOURCE),
            ("drift", corner, "pd_code_found", result["codes"][1], crossed.SOURCE)]
    for label, item in result["zout"].items():
        rows += [("drift", corner, f"zout_codes_{label}_pu_code", item["codes"][0], crossed.SOURCE),
                 ("drift", corner, f"zout_codes_{label}_pd_code", item["codes"][1], crossed.SOURCE)]
        rows += [("drift", corner, f"zout_codes_{label}_{name}", f"{value:.6g}", crossed.SOURCE)
                 for name, value in item.items() if name != "codes"]
    return rows


def record(processes, path=RECORD):
    comments, rows = [], []
    for process in processes:
        for end, corner in ENDS[process].items():
            result = load_end(corner)
            comments.append(f"# run {corner} ({process} {end}): {result['folder']}, {result['date']}, "
                            f"{result['cpu_seconds_both_ends']:.0f} CPU s for both {process} ends")
            rows += record_rows(result)
    crossed.write_record(path, "drift", comments, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the codes at 0 and 105 C and measure zout with each at "
                                                 "the other temperature.")
    parser.add_argument("--process", default="all", choices=sorted(ENDS) + ["all"])
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2), help="ngspice runs at a time")
    parser.add_argument("--record", action="store_true", help="rewrite the record from the run folders")
    args = parser.parse_args(argv)
    processes = list(ENDS) if args.process == "all" else [args.process]
    if args.record:
        record(list(ENDS))
        return 0

    found = []
    for process in processes:
        try:
            results = run_process(process, args.jobs)
        except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
            print(f"drift {process} failed: {failure}", file=sys.stderr, flush=True)
            return 1
        found += print_table(process, results)
    for miss in found:
        print(f"drift: MISS {miss}", flush=True)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
