"""Sweep the lane arrival time R of the ffe_mux testbench at one corner"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_ffe_mux as check  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "ffe_mux_tb.sp"
COLUMNS = ["pre", "main", "post", "lane0", "ilane0", "cb0", "icb0", "cb90", "icb90", "cb180", "icb180", "cb270", "icb270"]
FIRST_UI, LAST_UI = 20, 86


def start(corner, shift):
    # write the deck with its own R into a folder of its own
    folder = ROOT / "build" / "runs" / f"ffe_mux_tb_{corner}_r{shift:03d}"
    source = folder / "src" / DECK.name
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(re.sub(r"^\.param rshift=.*$", f".param rshift={shift}p", DECK.read_text(), flags=re.M))
    command = [sys.executable, "-m", "bench.run_deck", str(source), "--corner", corner, "--dir", str(folder)]
    return folder, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def judge(folder, log, vdd):
    # check the three taps and collect the figures of one run
    power = re.search(r"ffe_power_uw\s+=\s+(\S+)", log)
    data = np.loadtxt(folder / "ffe_mux_tb.txt")
    time = data[:, 0]
    bits = check.prbs7(LAST_UI + 8)
    result = {"power_uw": float(power.group(1)) if power else float("nan"), "errors": 0, "margin": 1.0}
    shift = None
    for name, offset in (("main", 0), ("pre", 1), ("post", -1)):
        voltage = data[:, 2 * COLUMNS.index(name) + 1]
        errors, shift, delay, margin = check.check_output(name, time, voltage, bits, offset, vdd, FIRST_UI, LAST_UI, shift)
        result["errors"] += errors
        result["margin"] = min(result["margin"], margin)
        result[f"{name}_delay_ps"] = delay * 1e12
    result["passed"] = result["errors"] == 0 and result["margin"] >= 0.1 * vdd
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--shifts", default=",".join(str(r) for r in range(0, 160, 10)), help="R values in ps")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--check-only", action="store_true", help="judge the runs already in build/runs")
    args = parser.parse_args()

    sys.path.insert(0, str(ROOT))
    from bench import spice_env
    vdd = spice_env.corners()[args.corner]["vdd"]
    shifts = [int(r) for r in args.shifts.split(",")]

    # run at most two decks at once
    pending, running, results = list(shifts), [], {}
    if args.check_only:
        for shift in pending:
            folder = ROOT / "build" / "runs" / f"ffe_mux_tb_{args.corner}_r{shift:03d}"
            print(f"R = {shift} ps:", flush=True)
            results[shift] = judge(folder, (folder / "ffe_mux_tb.log").read_text(errors="replace"), vdd)
        pending = []
    while pending or running:
        while pending and len(running) < args.jobs:
            shift = pending.pop(0)
            print(f"start R = {shift} ps at {args.corner}", flush=True)
            running.append((shift, *start(args.corner, shift)))
        shift, folder, process = running.pop(0)
        log, _ = process.communicate()
        if process.returncode != 0 or "failed" in log:
            print(log, flush=True)
            results[shift] = {"passed": False, "errors": -1}
            continue
        print(f"R = {shift} ps:", flush=True)
        results[shift] = judge(folder, log, vdd)

    # summarize
    print(f"\ncorner {args.corner}")
    print(f"{'R ps':>5} {'result':>6} {'margin mV':>9} {'pre ps':>7} {'main ps':>7} {'post ps':>7} {'power uW':>8}")
    for shift in shifts:
        item = results[shift]
        if item["errors"] < 0:
            print(f"{shift:>5} {'ERROR':>6}")
            continue
        print(f"{shift:>5} {'pass' if item['passed'] else 'FAIL':>6} {item['margin'] * 1e3:>9.0f} {item['pre_delay_ps']:>7.1f} "
              f"{item['main_delay_ps']:>7.1f} {item['post_delay_ps']:>7.1f} {item['power_uw']:>8.0f}")
    passed = [shift for shift in shifts if results[shift]["passed"]]
    print(f"passing R values (ps): {passed}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
