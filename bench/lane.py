"""Transmit lane run"""

import argparse
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from bench import cores, lane_deck, link_setup, measure, run_cost, spice_env
from model import eye, slice_map
from model.link import model_run

# FFE setting held for each corner, pre and post slices. The blocks bench trains at the same setting and
# holds its model's own choice to it (row ffe_choice), so a change that moves the choice shows there.
SETTINGS = {"tt": (2, 8), "ss_hot": (3, 8), "ss_cold": (2, 8), "ff_hot": (2, 8), "ff_cold": (2, 8)}

FIGURES = ("bit_errors", "bits_compared", "latency_ui", "latency_last_ui", "energy_pj_per_bit",
           "lane_eye_height_mv", "pad_eye_height_mv", "pad_crossing_offset_ps", "simulated_ui",
           "eye_height_error_pct", "model_eye_height_mv", "reconvolution_error_pct", "truncation_loss_pct",
           "far_end_rms_mv", "pu_code", "pd_code", "ffe_pre", "ffe_post", "cpu_seconds", "bench_cpu_seconds")


def measure_run(path, estimates, words):
    waves = lane_deck.read_waves(path)
    supply = waves["supply"]
    return measure.measure_lane(
        waves["time"], waves["pad_p"] - waves["pad_n"], waves["receiver_p"] - waves["receiver_n"],
        waves["clock"], supply * -waves["current"], np.median(supply) / 2, estimates, lane_deck.LAUNCH_MARGIN, words)


def model_agreement(folder, estimates, words, figures, channel, setting, corner):
    """The model's noiseless far-end eye over the lane's compared bits, from the response that it
    deconvolves from this same run, against the lane's own eye. A closed lane eye leaves the agreement
    unmeasured, so its row fails, while the lane's bit errors are still printed."""
    waves = lane_deck.read_waves(Path(folder) / "lane.dat")
    edges = lane_deck.launch_edges(waves, estimates)
    report = model_run(waves, edges, words, channel, setting, choose=False, label=f"model {corner} lane")
    bits = np.asarray(words[:edges.size]).ravel()
    height, _ = eye.noiseless_eye(report.receiver_pulse, bits, figures["first_bit"], figures["last_bit"])
    lane_height = figures["lane_eye_height_mv"] * 1e-3
    if lane_height <= 0:
        print(f"lane {corner}: the far-end eye is closed ({lane_height * 1e3:.1f} mV) and the model's is "
              f"{height * 1e3:.1f} mV, so the model has no eye to agree with: eye_height_error_pct is not "
              "measured", flush=True)
        return {"model_eye_height_mv": height * 1e3,
                "reconvolution_error_pct": report.response.error_pct,
                "truncation_loss_pct": report.response.truncation_loss_pct,
                "far_end_rms_mv": report.far_end_rms * 1e3}
    print(f"lane {corner}: noiseless far-end eye over bits {figures['first_bit']} to {figures['last_bit']}, "
          f"model {height * 1e3:.1f} mV, lane {lane_height * 1e3:.1f} mV", flush=True)
    return {"model_eye_height_mv": height * 1e3,
            "eye_height_error_pct": 100 * abs(height / lane_height - 1),
            "reconvolution_error_pct": report.response.error_pct,
            "truncation_loss_pct": report.response.truncation_loss_pct,
            "far_end_rms_mv": report.far_end_rms * 1e3}


def run_corner(folder, corner, header, netlist, env, parts=lane_deck.PARTS):
    """Calibrate, then write, run and measure the lane at the found codes and the corner's held FFE
    setting. Return its figures."""
    folder = Path(folder)
    for part in parts:
        if not Path(part).is_file():
            raise FileNotFoundError(f"{part} not found")
    if corner not in SETTINGS:
        raise KeyError(f"the lane holds no FFE setting for corner {corner}")
    started = link_setup.cpu_seconds()
    pre, post = SETTINGS[corner]

    # Calibrate on the transistor replicas; the level checks are the blocks bench's own
    found = link_setup.search(folder / "calibration", corner, header, netlist, env)
    codes, _, calibration = link_setup.calibrate(folder / "calibration", corner, header, netlist, env, False, found)
    channel, channel_figures = link_setup.channel_fit(folder / "channel")

    # Write the lane at the found codes and the held taps
    deck, estimates, words = lane_deck.write_deck(folder, corner, header, netlist, pre, post, parts=parts,
                                                  codes=codes)
    groups = ", ".join(f"{count} {tap} on segment {segment}" for segment, tap, _, count in slice_map.groups(pre, post))
    print(f"lane {corner}: deck {deck}, {lane_deck.STOP_TIME * 1e9:g} ns at {lane_deck.MAX_STEP * 1e12:g} ps step, "
          f"pre {pre} post {post}, codes {codes[0]} and {codes[1]}", flush=True)
    print(f"lane {corner}: grouped driver with {groups}", flush=True)

    # Run ngspice
    start = clock.monotonic()
    _, cpu_seconds, analysis = lane_deck.run_ngspice(deck, env)
    print(f"lane {corner}: ngspice finished in {clock.monotonic() - start:.0f} s, {cpu_seconds:.0f} CPU s "
          f"({analysis:.0f} s of analysis by its own clock)", flush=True)

    # Measure
    figures = measure_run(folder / "lane.dat", estimates, words)
    figures["cpu_seconds"] = round(cpu_seconds, 1)
    print(f"lane {corner}: {figures['launch_edges']} words launched, the first at "
          f"{figures['first_launch_ns']:.3f} ns against {estimates[0] * 1e9:.3f} ns estimated", flush=True)
    print(f"lane {corner}: bits sampled {figures['pad_delay_ui']:.2f} UI after launch at the pad and "
          f"{figures['receiver_delay_ui']:.2f} UI at the receiver", flush=True)

    # Compare the model with the lane
    figures |= model_agreement(folder, estimates, words, figures, channel, (pre, post), corner)
    figures |= {"pu_code": codes[0], "pd_code": codes[1], "ffe_pre": pre, "ffe_post": post}
    figures["bench_cpu_seconds"] = round(link_setup.cpu_seconds() - started, 1)
    return figures | {f"blocks_{name}": value for name, value in (calibration | channel_figures).items()
                      if name not in ("pu_code", "pd_code")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the transmit lane through the channel and measure it.")
    parser.add_argument("--corner", default="tt", help="corner name, or ss or ff for both of a kind")
    args = parser.parse_args(argv)

    # The lane's chain is the longest of the benches, so its runs take a core before the others' do
    cores.set_urgent()

    # Under signoff the corner, header, netlist and folder come from the environment.
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        runs = [(os.environ["SIGNOFF_CORNER"], folder)]
    else:
        runs = [(corner, spice_env.ROOT / "build" / "runs" / f"lane_{corner}")
                for corner in spice_env.corner_list(args.corner)]

    for corner, folder in runs:
        with run_cost.metered("lane", corner):
            try:
                if not os.environ.get("SIGNOFF_HEADER"):
                    os.environ["SIGNOFF_CORNER"] = corner
                header, netlist, _, env = spice_env.environment(folder)
                figures = run_corner(folder, corner, header, netlist, env)
            except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
                print(f"lane {corner} failed: {failure}", file=sys.stderr, flush=True)
                return 1
        if len(runs) > 1:
            print(f"lane {corner}: figures", flush=True)
        names = list(FIGURES) + sorted(name for name in figures if name.startswith("blocks_"))
        for name in names:
            if name not in figures:
                print(f"lane {corner}: {name} not measured", flush=True)
                continue
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
