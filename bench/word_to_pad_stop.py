"""Word-to-pad stop time record"""

import argparse
import contextlib
import csv
import io
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from bench import channel_check, lane_deck, measure, prbs, spice_env
from model import channel as channel_model
from model.link import model_run
from model.response import ModelError

ROOT = spice_env.ROOT
RECORD = ROOT / "doc" / "runs" / "word_to_pad_stop.csv"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
WORKERS = 4
COLUMNS = ("corner", "stop_ns", "waves", "ffe_off_reconvolution_error_pct", "ffe_off_truncation_loss_pct",
           "ffe_pre", "ffe_post", "ffe_predicted_eye_height_mv", "reconvolution_error_pct", "truncation_loss_pct",
           "eye_height_mv", "eye_width_ui", "model_run_eye_error_pct", "note")


def cut(waves, stop):
    """The waves up to stop."""
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the waves end at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:g} ns")
    keep = waves["time"] <= stop * (1 + 1e-9)
    return {name: values[keep] for name, values in waves.items()}


def channel_from(folder):
    """The model's channel from the transfer that a blocks run saved, so that no deck is run again."""
    transfer = Path(folder) / "channel" / "channel_transfer.txt"
    if not transfer.is_file():
        raise measure.MeasureError(f"{transfer} not found")
    data = channel_check.read_table(transfer, 3)
    with contextlib.redirect_stdout(io.StringIO()):
        fit, _, _ = channel_model.fit_and_check(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return fit


def model_figures(waves, stop, channel, setting, choose, label):
    """The model's report on the waves up to stop."""
    estimates = lane_deck.launch_estimates(stop)
    shortened = cut(waves, stop)
    edges = lane_deck.launch_edges(shortened, estimates)
    with contextlib.redirect_stdout(io.StringIO()):
        return model_run(shortened, edges, prbs.words(estimates.size), channel, setting, choose=choose, label=label)


def corner_rows(folder, corner, stops, whole, waves_label, refusals=True):
    """One row for each stop from a blocks folder's two word-to-pad runs, each cut at the stop.

    whole is the length of those runs. The run at the chosen setting is modelled at the setting that
    the FFE-off run chooses at the same stop. With refusals, a stop that the model refuses is kept as
    a row with its reason, and without, it fails.
    """
    folder = Path(folder)
    channel = channel_from(folder)
    runs = {name: lane_deck.read_waves(folder / name / "lane.dat", whole)
            for name in ("word_to_pad_ffe_off", "word_to_pad_chosen")}
    rows = []
    for stop in stops:
        print(f"word-to-pad stop: {corner} at {stop * 1e9:g} ns from {folder}", flush=True)
        row = {"corner": corner, "stop_ns": f"{stop * 1e9:g}",
               "waves": waves_label if abs(stop - whole) < 1e-15 else f"{waves_label} cut"}

        # Keep a stop that the model refuses as a row with its reason
        try:
            off = model_figures(runs["word_to_pad_ffe_off"], stop, channel, (0, 0), True, f"{corner} ffe off")
            setting = (off.choice.pre, off.choice.post)
            chosen = model_figures(runs["word_to_pad_chosen"], stop, channel, setting, False, f"{corner} chosen")
        except ModelError as failure:
            if not refusals:
                raise
            print(f"word-to-pad stop: {corner} {row['stop_ns']} ns refused by the model: {failure}", flush=True)
            rows.append(row | {"note": f"the model refuses the run: {failure}"})
            continue
        rows.append(row | {"ffe_off_reconvolution_error_pct": off.response.error_pct,
                           "ffe_off_truncation_loss_pct": off.response.truncation_loss_pct,
                           "ffe_pre": setting[0], "ffe_post": setting[1],
                           "ffe_predicted_eye_height_mv": off.choice.height * 1e3,
                           "reconvolution_error_pct": chosen.response.error_pct,
                           "truncation_loss_pct": chosen.response.truncation_loss_pct,
                           "eye_height_mv": chosen.statistical.height * 1e3,
                           "eye_width_ui": chosen.statistical.width,
                           "model_run_eye_error_pct": chosen.eye_error_pct, "note": ""})
        row = rows[-1]
        print(f"word-to-pad stop: {corner} {row['stop_ns']} ns, pre {setting[0]} post {setting[1]}, reconvolution "
              f"{row['ffe_off_reconvolution_error_pct']:.2f} and {row['reconvolution_error_pct']:.2f} %, eye "
              f"{row['eye_height_mv']:.2f} mV and {row['eye_width_ui']:.4f} UI", flush=True)
    return rows


def run_name(text):
    """A path as the record names it: from its build folder on, relative to the clone that made the run,
    since the clone's own place on a machine says nothing of the run."""
    return re.sub(r"(?<![\w.-])/\S*?/(build/\S+)", r"\1", str(text))


def renamed(text):
    """A record's text with every run folder in its comment lines named relative to the clone."""
    lines = text.splitlines()
    comments = [index for index, line in enumerate(lines) if line.startswith("#")]
    if not comments:
        raise ValueError("the record has no comment lines that name its runs")
    for index in comments:
        lines[index] = run_name(lines[index])
    note = f"# run folders named relative to the clone by python3 -m bench.word_to_pad_stop --renamed"
    if note not in lines:
        lines.insert(comments[-1] + 1, note)
    return "\n".join(lines) + "\n"


def record_text(rows, command, notes):
    lines = [run_name(f"# generated by {command} from the runs named below; do not edit")]
    lines += [run_name(f"# {note}") for note in notes]
    out = io.StringIO()
    writer = csv.DictWriter(out, COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})
    return "\n".join(lines) + "\n" + out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model a sign-off run's word-to-pad waves cut at shorter stop times, "
                                                 "and a blocks run made at the new stop, and write the record.")
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["--renamed"]:
        path = Path(argv[1]) if len(argv) > 1 else RECORD
        path.write_text(renamed(path.read_text()))
        print(f"word-to-pad stop: named the runs of {path} relative to the clone", flush=True)
        return 0
    parser.add_argument("run", type=Path, help="sign-off run folder whose spec/blocks/CORNER folders hold the runs")
    parser.add_argument("--label", required=True, help="what the sign-off run was, for the record")
    parser.add_argument("--whole", type=float, required=True, help="stop time of the sign-off run's waves, in ns")
    parser.add_argument("--stops", required=True, help="stop times to cut the waves at, in ns, comma separated")
    parser.add_argument("--fault", type=Path, help="sign-off run folder of a planted fault, modelled at the corners "
                                                   "that it ran")
    parser.add_argument("--fault-label", help="which fault, for the record")
    parser.add_argument("--confirm", type=Path, help="blocks run folder made at the new stop")
    parser.add_argument("--confirm-stop", type=float, help="stop time of the confirming run, in ns")
    parser.add_argument("--confirm-corner", default="tt")
    parser.add_argument("--confirm-label", help="what the confirming run was, for the record")
    parser.add_argument("--output", type=Path, default=RECORD)
    args = parser.parse_args(argv)
    whole = args.whole * 1e-9
    stops = [float(text) * 1e-9 for text in args.stops.split(",")]

    rows, notes = [], [f"run: {args.label}, {args.whole:g} ns word-to-pad waves in {args.run}",
                       "A run stopped at T is the first T of a longer run but for the time step near its end, so the "
                       "rows marked cut are the longer waves cut at T.",
                       "Every figure is the model's, from transistor word-to-pad runs."]

    # every folder's rows in a process of its own, the model's FFE choice being the slow part
    tasks = [(args.run / "spec" / "blocks" / corner, corner, [whole] + stops, whole, "sign-off", True)
             for corner in CORNERS]
    if args.fault:
        notes.insert(1, f"fault: {args.fault_label or args.fault}, {args.whole:g} ns word-to-pad waves in "
                        f"{args.fault}")
        tasks += [(args.fault / "spec" / "blocks" / corner, corner, [whole] + stops, whole, "fault", True)
                  for corner in CORNERS if (args.fault / "spec" / "blocks" / corner).is_dir()]
    if args.confirm:
        if args.confirm_stop is None:
            parser.error("--confirm needs --confirm-stop")
        notes.insert(1, f"confirm: {args.confirm_label or args.confirm}, {args.confirm_stop:g} ns word-to-pad runs")
        stop = args.confirm_stop * 1e-9
        tasks.append((args.confirm, args.confirm_corner, [stop], stop, "confirming run", False))
    try:
        with ProcessPoolExecutor(max_workers=WORKERS) as pool:
            for found in pool.map(corner_rows, *zip(*tasks)):
                rows += found
    except (OSError, ValueError, RuntimeError) as failure:
        print(f"word-to-pad stop failed: {failure}", file=sys.stderr, flush=True)
        return 1

    command = "python3 -m bench.word_to_pad_stop " + " ".join(
        f'"{item}"' if " " in item else item for item in argv)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(record_text(rows, command, notes))
    print(f"word-to-pad stop: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
