"""Grouped against full driver"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import lane_deck, measure, spice_env
from bench.slice_dc_sweep import NEAREST_CODES

CORNER = "tt"
STOP_TIME = 2.5e-9
SETTINGS = {"ffe_off": (0, 0), "pre4_post8": (4, 8)}
LIMIT_MV = 0.01
WORKERS = 2
FOLDER = spice_env.ROOT / "build" / "runs" / "group_check"

# The truncation error tolerance has absolute floors (abstol, chgtol) that a mult instance does not
# scale, so under the lane's own step control the grouped run can take a shorter step near an edge than
# the full run, and the pads then differ by about 1 mV at tt. With --fixed-step the truncation error no
# longer picks the step, both runs step at the 2.5 ps limit and the source breakpoints, and what is
# left is the difference of the circuits.
FIXED_STEP_OPTIONS = ("trtol=1e6",)

# Both waveforms are interpolated linearly onto one 0.1 ps grid, since the two runs may not take the
# same time points. Where they do, the grid difference is never larger than the largest difference
# at those points.
GRID_STEP = 0.1e-12


def read_pad(path, stop_time=STOP_TIME):
    """Time and padp - padn of one run, which must start within a grid step of 0 and reach stop_time."""
    waves = measure.read_wrdata(path, ["v(padp)", "v(padn)"])
    time = waves["time"]

    # ngspice writes the first point of a uic run at 1 fs, not at 0.
    if time[0] > GRID_STEP:
        raise measure.MeasureError(f"{path} starts at {time[0] * 1e12:.3f} ps, not at 0")
    if time[-1] < stop_time * (1 - 1e-6):
        raise measure.MeasureError(f"{path} stops at {time[-1] * 1e9:.4f} ns of {stop_time * 1e9:g} ns")
    return time, waves["v(padp)"] - waves["v(padn)"]


def largest_difference(first, second, stop_time=STOP_TIME, step=GRID_STEP):
    """Largest absolute difference of two (time, value) waveforms on one grid from 0 to stop_time."""
    grid = np.linspace(0, stop_time, int(round(stop_time / step)) + 1)
    values = []
    for time, value in (first, second):
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if time.shape != value.shape or time.size < 2:
            raise measure.MeasureError("a waveform needs matching time and value points, two at least")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise measure.MeasureError("a waveform holds a value that is not finite")
        if np.any(np.diff(time) <= 0):
            raise measure.MeasureError("a waveform's time does not rise")
        if time[0] > step or time[-1] < stop_time * (1 - 1e-6):
            raise measure.MeasureError(f"a waveform spans {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns, "
                                       f"not 0 to {stop_time * 1e9:g} ns")
        values.append(np.interp(grid, time, value))
    return float(np.max(np.abs(values[0] - values[1])))


def verdict(differences, limit_mv=LIMIT_MV):
    """Settings whose difference in mV exceeds the limit or is missing."""
    return [name for name, value in differences.items()
            if value is None or not np.isfinite(value) or value > limit_mv]


def prepare(setting, grouped, base=FOLDER, options=()):
    """Run folder with its header, leaf cells, init file and lane deck for one setting and driver."""
    pre, post = SETTINGS[setting]
    folder = base / f"{setting}_{'grouped' if grouped else 'full'}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice_env.header(CORNER))
    netlist = folder / "cells.spice"
    netlist.write_text(spice_env.leaf_netlist())
    spice_env.write_spiceinit(folder)
    deck, _, _ = lane_deck.write_deck(folder, CORNER, header, netlist, pre, post, grouped, STOP_TIME,
                                      options=options, codes=NEAREST_CODES[CORNER])
    return deck


def run(setting, grouped, base=FOLDER, options=()):
    """Run one deck. Return its waveform and CPU seconds."""
    name = f"{setting} {'grouped' if grouped else 'full'}"
    deck = prepare(setting, grouped, base, options)
    print(f"group check: {name} started in {deck.parent}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent))
    _, cpu_seconds, _ = lane_deck.run_ngspice(deck, env)
    time, pad = read_pad(deck.parent / "lane.dat")
    print(f"group check: {name} finished, {cpu_seconds:.0f} CPU s, {time.size} time points", flush=True)
    return time, pad, cpu_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the grouped and the 30-slice driver over the "
                                                 "first 2.5 ns of the lane at tt.")
    parser.add_argument("--fixed-step", action="store_true",
                        help="take the step from the 2.5 ps limit and the breakpoints only (trtol=1e6)")
    args = parser.parse_args(argv)
    base = FOLDER.with_name(FOLDER.name + "_fixed_step") if args.fixed_step else FOLDER
    options = FIXED_STEP_OPTIONS if args.fixed_step else ()
    print(f"group check: {len(SETTINGS) * 2} runs of {STOP_TIME * 1e9:g} ns at {CORNER}, "
          f"{WORKERS} at a time, in {base}" + (", step fixed" if args.fixed_step else ""), flush=True)

    # Run full and grouped of each setting side by side
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for setting in SETTINGS:
            for grouped in (False, True):
                jobs[setting, grouped] = pool.submit(run, setting, grouped, base, options)
    results = {}
    for (setting, grouped), job in jobs.items():
        try:
            results[setting, grouped] = job.result()
        except (RuntimeError, OSError, ValueError, subprocess.SubprocessError) as failure:
            print(f"group check: {setting} {'grouped' if grouped else 'full'} failed: {failure}",
                  file=sys.stderr, flush=True)

    # Compare each pair
    differences = {}
    for setting in SETTINGS:
        full, grouped = results.get((setting, False)), results.get((setting, True))
        if full is None or grouped is None:
            differences[setting] = None
            continue
        same_points = full[0].size == grouped[0].size and np.array_equal(full[0], grouped[0])
        differences[setting] = largest_difference(full[:2], grouped[:2]) * 1e3
        print(f"group check: {setting}, largest padp - padn difference {differences[setting]:.6f} mV "
              f"(limit {LIMIT_MV} mV), time points {'the same' if same_points else 'not the same'}", flush=True)
        print(f"{setting}_difference_mv = {differences[setting]:.6g}", flush=True)
        print(f"{setting}_cpu_full_s = {full[2]:.1f}", flush=True)
        print(f"{setting}_cpu_grouped_s = {grouped[2]:.1f}", flush=True)
        print(f"{setting}_cpu_ratio = {grouped[2] / full[2]:.3f}", flush=True)

    failed = verdict(differences)
    if failed:
        print(f"group check failed: {', '.join(failed)}", file=sys.stderr, flush=True)
        return 1
    print("group check passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
