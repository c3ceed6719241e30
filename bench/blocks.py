"""Blocks bench"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import driver_bench, lane, link_setup, measure, run_cost, spice_env
from model import ffe, slice_map

def replica_differences(chords, replica_ohm, leg):
    """The driver's chord of one leg over the replica's, in %, on the pin farthest from it."""
    differences = {name: 100 * (ohms / replica_ohm - 1) for name, (ohms, _) in chords.items()
                   if name.endswith(leg)}
    if len(differences) != len(driver_bench.PINS):
        raise measure.MeasureError(f"the driver gave {len(differences)} {leg} chords, not one a pin")
    return driver_bench.farthest_from(differences, 0.0)


def driver_figures(folder, corner, header, netlist, env, codes, setting, calibration):
    """Impedance, return loss, capacitance, swing and boost of the full driver at the found codes and
    at every setting the lane uses, then the replicas against the driver."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = driver_bench.run_all(folder, corner, header, netlist, env, *codes, chosen=setting)

    # Compare each replica at its level operating point with the driver under its load
    for leg, name, label in (("pull_up", "replica_a_pu", "replica A into the reference resistor"),
                             ("pull_down", "replica_b_pd", "replica B at its own midpoint")):
        replica_ohm = calibration[f"{name}_ohm"]
        pin, difference = replica_differences(result["chords"], replica_ohm, leg)
        ohms, volts = result["chords"][pin]
        print(f"blocks {corner}: {leg.replace('_', '-')} chord, driver {pin.split('_')[0]} {ohms:.3f} Ohm with "
              f"{volts * 1e3:.1f} mV across the leg into {driver_bench.LOAD_OHMS} Ohm, {label} "
              f"{replica_ohm:.3f} Ohm (a leg over {slice_map.SLICES}) with "
              f"{calibration[f'{name}_leg_v'] * 1e3:.1f} mV across", flush=True)
        driver_bench.report(f"{name}_driver_difference_pct", difference)
    return result


def held_setting(corner):
    """The FFE setting that the lane holds for this corner."""
    if corner not in lane.SETTINGS:
        raise KeyError(f"the lane holds no FFE setting for corner {corner}")
    return lane.SETTINGS[corner]


def run_corner(folder, corner, header, netlist, env, model_only=False, calibration_only=False):
    """Every block measurement and the model at one corner. Returns the figures that are not yet printed."""
    folder = Path(folder)
    found = link_setup.search(folder / "calibration", corner, header, netlist, env)
    if calibration_only:
        return link_setup.calibrate(folder / "calibration", corner, header, netlist, env, True, found)[2]
    setting = held_setting(corner)
    channel, figures = link_setup.channel_fit(folder / "channel")

    # Make the training run while the level checks and the driver states run beside it
    with ThreadPoolExecutor(max_workers=1) as pool:
        training = pool.submit(link_setup.training, folder / "word_to_pad", corner, header, netlist, env,
                               found["codes"], setting, channel)
        driver = None
        if model_only:
            figures |= link_setup.calibrate(folder / "calibration", corner, header, netlist, env, False, found)[2]
        else:
            figures |= link_setup.calibrate(folder / "calibration", corner, header, netlist, env, True, found)[2]
            driver = driver_figures(folder / "driver", corner, header, netlist, env, found["codes"], setting,
                                    figures)
        report = training.result()

    # Judge the training run at its own setting, and the slices' pulse against the full driver's level
    figures |= link_setup.training_figures(report, setting, None if driver is None else driver["swing_vppd"])
    pulse = report.off_pulse
    figures |= {"model_boost_nyquist_db": ffe.nyquist_gain_db(pulse, driver_bench.BOOST_PRE, driver_bench.BOOST_POST),
                "model_ffe_off_nyquist_db": ffe.nyquist_gain_db(pulse)}
    print(f"blocks {corner}: trained at pre {setting[0]} post {setting[1]}, the model chooses pre "
          f"{report.choice.pre} post {report.choice.post} by superposition of the slices' pulse", flush=True)
    if driver is not None:
        print(f"blocks {corner}: slices' pulse level {report.off_level_vppd:.4f} Vppd from the training run, full "
              f"driver's static FFE-off swing {driver['swing_vppd']:.4f} Vppd", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the calibration, the driver and the model at a corner.")
    parser.add_argument("--corner", default="tt", help="corner name, or ss or ff for both of a kind")
    parser.add_argument("--model-only", action="store_true",
                        help="calibrate, then only the word-to-pad runs and the model")
    parser.add_argument("--calibration-only", action="store_true",
                        help="only the replica sweep, the comparator check, the logic's search and the level "
                             "held to the model")
    args = parser.parse_args(argv)

    # Under signoff the corner, header, netlist and folder come from the environment
    if os.environ.get("SIGNOFF_HEADER"):
        runs = [(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]))]
    else:
        runs = [(corner, spice_env.ROOT / "build" / "runs" / f"blocks_{corner}")
                for corner in spice_env.corner_list(args.corner)]

    for corner, folder in runs:
        with run_cost.metered("blocks", corner):
            try:
                if not os.environ.get("SIGNOFF_HEADER"):
                    os.environ["SIGNOFF_CORNER"] = corner
                header, netlist, _, env = spice_env.environment(folder)
                print(f"blocks {corner}: working in {folder}", flush=True)
                figures = run_corner(folder, corner, header, netlist, env, args.model_only, args.calibration_only)
            except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
                print(f"blocks {corner} failed: {failure}", file=sys.stderr, flush=True)
                return 1
            link_setup.print_figures(figures | {"cpu_seconds": link_setup.cpu_seconds()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
