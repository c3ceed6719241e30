"""Blocks bench"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import driver_bench, link_setup, measure, spice_env
from model import ffe, slice_map
from model.link import model_run

# The setting that the model chose at each corner on the final slice (the wire-load rerun's plain lanes
# at tt, ss_hot, ss_cold and ff_cold; ff_hot taken as tt). The run at that setting starts beside the
# FFE-off run and is kept only if the model chooses the same, so the figures never depend on this table.
EXPECTED_SETTINGS = {"tt": (1, 8), "ss_hot": (2, 8), "ss_cold": (2, 8), "ff_hot": (1, 8), "ff_cold": (1, 8)}


def replica_differences(chords, replica_ohm, leg):
    """The driver's chord of one leg over the replica's, in %, on the pin farthest from it."""
    differences = {name: 100 * (ohms / replica_ohm - 1) for name, (ohms, _) in chords.items()
                   if name.endswith(leg)}
    if len(differences) != len(driver_bench.PINS):
        raise measure.MeasureError(f"the driver gave {len(differences)} {leg} chords, not one a pin")
    return driver_bench.farthest_from(differences, 0.0)


def driver_figures(folder, corner, header, netlist, env, link):
    """Impedance, return loss, capacitance, swing and boost of the full driver at the found codes and
    at every setting the lane uses, then the replicas against the driver."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gains = {"model_boost_nyquist_db": ffe.nyquist_gain_db(link.pulse, driver_bench.BOOST_PRE,
                                                           driver_bench.BOOST_POST),
             "model_ffe_off_nyquist_db": ffe.nyquist_gain_db(link.pulse)}
    result = driver_bench.run_all(folder, corner, header, netlist, env, *link.codes, chosen=link.setting,
                                  model_gains=gains)

    # Compare each replica at its level operating point with the driver under its load
    for leg, name, label in (("pull_up", "replica_a_pu", "replica A into the reference resistor"),
                             ("pull_down", "replica_b_pd", "replica B at its own midpoint")):
        replica_ohm = link.figures[f"{name}_ohm"]
        pin, difference = replica_differences(result["chords"], replica_ohm, leg)
        ohms, volts = result["chords"][pin]
        print(f"blocks {corner}: {leg.replace('_', '-')} chord, driver {pin.split('_')[0]} {ohms:.3f} Ohm with "
              f"{volts * 1e3:.1f} mV across the leg into {driver_bench.LOAD_OHMS} Ohm, {label} "
              f"{replica_ohm:.3f} Ohm (a leg over {slice_map.SLICES}) with "
              f"{link.figures[f'{name}_leg_v'] * 1e3:.1f} mV across", flush=True)
        driver_bench.report(f"{name}_driver_difference_pct", difference)


def run_corner(folder, corner, header, netlist, env, model_only=False, calibration_only=False):
    """Every block measurement and the model at one corner. Returns the figures that are not yet printed."""
    folder = Path(folder)
    if calibration_only:
        found = link_setup.shared_search(folder / "calibration", corner, header, netlist, env)
        return link_setup.held_calibration(folder / "calibration", corner, header, netlist, env, found)[2]
    # The run at the chosen setting starts beside the FFE-off run, at the setting that the model is
    # expected to choose; if it chooses another, that run is set aside and the chosen one made after.
    found = link_setup.shared_search(folder / "calibration", corner, header, netlist, env)
    expected = EXPECTED_SETTINGS.get(corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        linked = pool.submit(link_setup.prepare_link, folder, corner, header, netlist, env, True, found)
        early = None if expected is None else pool.submit(link_setup.word_to_pad, folder / "word_to_pad_chosen",
                                                          corner, header, netlist, env, found["codes"], expected)
        link = linked.result()
        chosen = None if early is None else early.result()
    if expected is not None and link.setting != expected:
        unused = folder / f"word_to_pad_pre{expected[0]}_post{expected[1]}_unused"
        if (folder / "word_to_pad_chosen").exists():
            (folder / "word_to_pad_chosen").rename(unused)
        print(f"blocks {corner}: the model chose pre {link.setting[0]} post {link.setting[1]}, not the expected "
              f"pre {expected[0]} post {expected[1]}, whose run is set aside in {unused}", flush=True)
        chosen = None

    # Measure the driver while the run at the chosen setting, if still to be made, goes on beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        driver = None if model_only else pool.submit(driver_figures, folder / "driver", corner, header, netlist,
                                                     env, link)
        if chosen is None:
            chosen = pool.submit(link_setup.word_to_pad, folder / "word_to_pad_chosen", corner, header, netlist,
                                 env, link.codes, link.setting).result()
        waves, edges, words = chosen
        if driver is not None:
            driver.result()
    report = model_run(waves, edges, words, link.channel, link.setting, choose=False,
                       label=f"model {corner} pre {link.setting[0]} post {link.setting[1]}")
    return link.figures | {
        "reconvolution_error_pct": report.response.error_pct,
        "truncation_loss_pct": report.response.truncation_loss_pct,
        "far_end_rms_mv": report.far_end_rms * 1e3,
        "model_run_eye_error_pct": report.eye_error_pct,
        "eye_height_mv": report.statistical.height * 1e3,
        "eye_width_ui": report.statistical.width}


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
