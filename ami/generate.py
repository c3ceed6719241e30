"""IBIS-AMI export generator"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from ami import ami_file, check, eyes, ibis_file, ibis_half, ripple, runs, tables
from model import response

ROOT = runs.ROOT
FOLDER = ROOT / "ami"
IBIS_PATH = FOLDER / ibis_file.FILE_NAME
EXPORT = runs.RUNS / "export"
SAMPLE = 2.5e-12
COMMAND = "make ami (python3 -m ami.generate)"

# The IBIS package holds the pin inductor. Its resistance is in the I-V tables, which are taken at the
# pin, so R_pkg is 0.
PIN_INDUCTANCE = runs.PIN_INDUCTANCE
PIN_SUBSTRATE = runs.PIN_SUBSTRATE
RECONVOLUTION_LIMIT_PCT = response.RECONVOLUTION_LIMIT_PCT

# The worktree's commit when the generator starts, before it rewrites its own files
WRITTEN_AT = runs.commit()


# Transistor runs

def run_all(corners, count=None):
    """Every transistor run of the export, at most count ngspice at a time (runs.SLOTS unless given):
    the calibrations and the channel first, then each kind of run at every corner, the longest kind
    first."""
    slots = runs.Slots() if count is None else runs.Slots(count)
    kinds = ((1, lambda corner, codes: runs.independent(corner, codes, eyes.eye_opening)),
             (1, runs.reference), (1, runs.ramp), (1, runs.iv_sweep), (2, runs.capacitance))
    with ThreadPoolExecutor(max_workers=2 + len(kinds) * len(corners)) as pool:
        channel = pool.submit(slots.run, 1, runs.channel_ac)
        found = [pool.submit(slots.run, 2, partial(runs.calibration, corner)) for corner in corners]
        codes = dict(zip(corners, (job.result() for job in found)))
        jobs = [channel] + [pool.submit(slots.run, weight, partial(run, corner, codes[corner]))
                            for weight, run in kinds for corner in corners]
        failures = []
        for job in jobs:
            try:
                job.result()
            except Exception as failure:  # every run is waited for before the first failure is raised
                failures.append(failure)
    if failures:
        raise failures[0]


def reduce_again(corners):
    """Reduce the word-to-pad runs again from the waves in their folders, keeping their CPU seconds."""
    for corner in corners:
        codes = tuple(int(code) for code in runs.load(runs.RUNS / corner / "calibration_result")[0]["codes"])
        seconds = {name: runs.load(runs.RUNS / corner / f"{name}_result")[1]["cpu_seconds"]
                   for name in ("reference", "independent")}
        runs.reference(corner, codes, seconds["reference"])
        runs.independent(corner, codes, eyes.eye_opening, seconds["independent"])


# Export from the reduced results

def package_values():
    """R_pkg, L_pkg and C_pkg as typ, min and max values."""
    scales = [runs.corner_value(corner, "cap_scale") for corner in ibis_file.CORNERS]
    capacitance = sorted(PIN_SUBSTRATE * scale for scale in scales)
    return {"R_pkg": (0.0, 0.0, 0.0), "L_pkg": (PIN_INDUCTANCE,) * 3,
            "C_pkg": (PIN_SUBSTRATE * scales[0], capacitance[0], capacitance[-1])}


def corner_inputs(corner):
    """The reduced results of one corner's runs."""
    folder = runs.RUNS / corner
    return {name: runs.load(folder / f"{name}_result")
            for name in ("calibration", "iv", "capacitance", "ramp", "reference", "independent")}


def ramp_figures(arrays):
    """Rising and falling (volts, seconds) of the ramp run, which starts and ends settled."""
    return (ibis_file.ramp_rate(arrays["time"], arrays["rising"]), ibis_file.ramp_rate(arrays["time"], arrays["falling"]))


def deconvolution(corner, half, reference):
    """The normalised symbol response of the AMI filter, deconvolved from the reference run by the
    IBIS half, with its checks.

    The filter's step response is held at 1, so the half's I-V tables set the level. Left free, the
    level of the fit is set by the edge phases, whose transistor samples are not linear in the bits,
    and at ss_hot it came out 4.4 % above the run's own settled level.
    """
    arrays, figures = reference
    length = arrays["pulse"].size
    first = int(round(figures["pulse_start_s"] / SAMPLE))
    increments = ibis_half.reference_increments(half)
    window = ibis_half.edge_window(ibis_half.edge_middle(arrays["pulse"]))
    spans = ibis_half.straight_spans(length, window)
    symbol, offset, lam, fitted = ibis_half.deconvolve_run(arrays["bits"], arrays["rows"], arrays["observed"], first,
                                                           increments, length, level=1.0, spans=spans)
    normalised, _ = ibis_half.normalise(symbol)

    # Compare the levels: the run's own response at its median sampling phase against the half's
    run_level = float(np.median(arrays["pulse"].reshape(-1, ibis_half.SAMPLES_PER_UI).sum(axis=0)))
    half_level = float(np.sum(increments))

    # Reconvolve the run with the export as shipped: the IBIS half into the reference load, then the
    # normalised filter
    shipped = np.convolve(increments, normalised)[:length]
    exported = response.Pulse(figures["pulse_start_s"], response.STEP, shipped)
    error = response.reconvolution_error(exported, arrays["bits"], offset, arrays["rows"], arrays["observed"])
    print(f"ami {corner}: filter deconvolved by the IBIS half with lambda {lam:.3g}; the run settles at "
          f"{run_level * 1e3:.1f} mV and the half at {half_level * 1e3:.1f} mV; the export reconvolves the reference "
          f"run with {error:.2f} % error (limit {RECONVOLUTION_LIMIT_PCT:g} %), the run's own unconstrained response "
          f"with {figures['error_pct']:.2f} %", flush=True)
    response.check_reconvolution(error, RECONVOLUTION_LIMIT_PCT, f"ami {corner} export")

    # Check the filter as the tables will hold it
    found = ripple.check(f"ami {corner}", tables.impulse_response(normalised, SAMPLE), SAMPLE)
    edge_ps = tuple(sample * SAMPLE * 1e12 for sample in window)
    print(f"ami {corner}: the step response is held straight between UI points outside {edge_ps[0]:.1f} to "
          f"{edge_ps[1]:.1f} ps and between {ibis_half.EDGE_KNOT * SAMPLE * 1e12:g} ps points inside; it "
          f"ripples by {found['ripple'] * 100:.3f} % within the UI (limit {ripple.RIPPLE_LIMIT * 100:g} %); the "
          f"highest gain from 25 GHz up, at {found['highest_hz'] / 1e9:.2f} GHz, is {found['gain_rise']:.3f} times "
          f"the lowest just below, at {found['lowest_below_hz'] / 1e9:.2f} GHz", flush=True)
    return normalised, {"filter_lambda": lam, "run_level_mv": run_level * 1e3, "half_level_mv": half_level * 1e3,
                        "reconvolution_error_pct": error, "response_error_pct": figures["error_pct"],
                        "edge_window_ps": edge_ps, "ui_ripple_pct": found["ripple"] * 100,
                        "gain_rise": found["gain_rise"]}


def half_from_tables(voltages, tables, corner, vdd, model, package):
    """The linear IBIS half of a corner from its columns of the I-V tables, as a simulator reads them."""
    pulldown = tables["pulldown"][corner]
    pin = vdd - voltages[::-1]
    pullup = tables["pullup"][corner][::-1]
    low = max(voltages[0], pin[0])
    high = min(voltages[-1], pin[-1])
    grid = voltages[(voltages >= low) & (voltages <= high)]
    return ibis_half.linearise(grid, np.interp(grid, pin, pullup), np.interp(grid, voltages, pulldown), vdd,
                               model["ramp_rise"][corner], model["ramp_fall"][corner], model["c_comp"][corner],
                               package)


def provenance(inputs, channel, command=COMMAND):
    lines = [f"generated at commit {WRITTEN_AT} by {command}; do not edit",
             "from the transistor runs below (schematic, ASAP7 predictive models), kept reduced in build/ami_runs"]
    for corner, items in inputs.items():
        for name, (_, figures) in items.items():
            seconds = figures.get("cpu_seconds")
            cost = "" if seconds is None else f", {seconds:.0f} CPU s"
            lines.append(f"run {corner} {name}: {figures['folder']}, {figures.get('date', 'date not recorded')}, "
                         f"commit {figures.get('commit', 'not recorded')}{cost}")
    lines.append(f"run channel: {channel['folder']}, {channel.get('date', 'date not recorded')}, "
                 f"commit {channel.get('commit', 'not recorded')}, {channel['cpu_seconds']:.0f} CPU s")
    return lines


def build(corners=ibis_file.CORNERS):
    """IBIS model, AMI symbol responses and the export's figures from the reduced results."""
    inputs = {corner: corner_inputs(corner) for corner in corners}
    _, channel = runs.load(runs.RUNS / "channel_result")

    # IBIS figures of each corner
    sweeps, supplies, model = {}, {}, {"c_comp": {}, "ramp_rise": {}, "ramp_fall": {}, "vdd": {}, "temperature": {}}
    for corner, items in inputs.items():
        arrays, figures = items["iv"]
        sweeps[corner] = (arrays["voltage"], arrays["pullup_current"], arrays["pulldown_current"])
        supplies[corner] = figures["vdd"]
        model["vdd"][corner] = figures["vdd"]
        model["temperature"][corner] = runs.corner_value(corner, "temp")
        model["c_comp"][corner] = (items["capacitance"][1]["mean_f"]
                                   + PIN_SUBSTRATE * runs.corner_value(corner, "cap_scale"))
        rise, fall = ramp_figures(items["ramp"][0])
        model["ramp_rise"][corner], model["ramp_fall"][corner] = rise, fall
    voltages, tables = ibis_file.iv_tables(sweeps, supplies)
    package = package_values()
    model |= {"voltages": voltages, "tables": tables, "package": package, "ramp_load": runs.RAMP_LOAD_OHMS}

    # Linearise each corner's half and deconvolve its reference run by it
    export = {}
    for corner, items in inputs.items():
        column = ibis_file.CORNERS.index(corner)
        half, points = half_from_tables(voltages, tables, corner, supplies[corner], model,
                                        [package[name][column] for name in ("R_pkg", "L_pkg", "C_pkg")])
        print(f"ami {corner}: IBIS half {half.r:.2f} Ohm, Thevenin swing {half.swing * 1e3:.1f} mV a pin, edge "
              f"{half.rise * 1e12:.1f} ps, C_comp {half.c_comp * 1e15:.2f} fF, pins at {points['high_v']:.4f} and "
              f"{points['low_v']:.4f} V into the termination", flush=True)
        symbol, figures = deconvolution(corner, half, items["reference"])
        export[corner] = {"half": half, "symbol": symbol, "points": points, "figures": figures}
    return inputs, channel, model, export


def write_files(inputs, channel, model, export, command=COMMAND):
    """The IBIS file, the AMI file and the response tables."""
    lines = provenance(inputs, channel, command)
    ibis_file.write_ibis(IBIS_PATH, model, lines)
    symbols = {corner: item["symbol"] for corner, item in export.items()}
    defaults = {"pre": int(runs.DEFAULT_SETTING[0]), "post": int(runs.DEFAULT_SETTING[1])}
    EXPORT.mkdir(parents=True, exist_ok=True)
    np.savez(EXPORT / "symbols.npz", **symbols)
    tables.write_tables(FOLDER, symbols, SAMPLE, defaults, lines)
    ami_file.write_ami(FOLDER / ibis_file.AMI_FILE, defaults, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the export's transistor runs and write the IBIS-AMI files.")
    parser.add_argument("--from-runs", action="store_true",
                        help="write the files from the reduced results in build/ami_runs, without new runs")
    parser.add_argument("--runs-only", action="store_true", help="make the transistor runs and stop")
    parser.add_argument("--reduce", action="store_true",
                        help="with --from-runs, reduce the word-to-pad runs again from the waves in their folders")
    parser.add_argument("--no-check", action="store_true", help="skip the export's check (make ami-check runs it)")
    parser.add_argument("--slots", type=int, default=runs.SLOTS,
                        help=f"ngspice runs at a time, each on one thread (default {runs.SLOTS})")
    args = parser.parse_args(argv)
    if args.slots < 2:
        parser.error("--slots needs at least 2, because a calibration runs two decks side by side")

    try:
        if not args.from_runs:
            print(f"ami: transistor runs at {', '.join(ibis_file.CORNERS)} in {runs.RUNS.relative_to(ROOT)}, "
                  f"{args.slots} ngspice at a time", flush=True)
            run_all(ibis_file.CORNERS, args.slots)
        elif args.reduce:
            reduce_again(ibis_file.CORNERS)
        if args.runs_only:
            return 0
        inputs, channel, model, export = build()
        command = COMMAND if args.slots == runs.SLOTS else f"python3 -m ami.generate --slots {args.slots}"
        if args.from_runs:
            command = ("python3 -m ami.generate --from-runs" + (" --reduce" if args.reduce else "")
                       + ", from earlier runs of python3 -m ami.generate")
        write_files(inputs, channel, model, export, command)
        if not args.no_check:
            return check.main([])
    except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
        print(f"ami failed: {failure}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
