"""sst_slice leg codes at every corner"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import spice_env  # noqa: E402

DECK = spice_env.ROOT / "bench" / "slice_dc_tb.sp"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
TARGET_OHM = 1500.0
SLICES = 30
CODE_WINDOW_S = 1e-9

# Codes nearest 1.5 kOhm that this sweep found at each corner. The tap-path testbench and the group
# check run on them, since their timing hardly depends on the code. The lane and the blocks bench run
# on the codes that the logic's calibration finds.
NEAREST_CODES = {"tt": (48, 46), "ss_hot": (79, 74), "ss_cold": (72, 69), "ff_hot": (26, 25), "ff_cold": (24, 22)}


def run_corner(corner, base):
    folder = base / f"slice_dc_tb_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_env.write_spiceinit(folder)
    title, _, body = DECK.read_text().partition("\n")
    deck = folder / DECK.name
    deck.write_text("\n".join([title, spice_env.header(corner), spice_env.leaf_netlist(), body]))
    env = dict(spice_env.os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"running {corner} in {folder}", flush=True)
    spice_env.run_ngspice(deck, env)
    table = np.loadtxt(folder / "slice_dc.txt")

    # sample every code just before the next one starts
    times = (np.arange(128) + 0.99) * CODE_WINDOW_S
    pull_up = np.interp(times, table[:, 0], table[:, 1])
    pull_down = np.interp(times, table[:, 0], table[:, 3])
    print(f"done {corner}", flush=True)
    return corner, pull_up, pull_down


def nearest_code(resistance):
    """Code whose leg resistance lies nearest the target."""
    return int(np.argmin(np.abs(resistance - TARGET_OHM)))


def largest_step_pct(resistance):
    return float(np.max(np.diff(1.0 / resistance)) * TARGET_OHM * 100)


def main():
    parser = argparse.ArgumentParser(description="Sweep one slice's legs over all codes at every corner.")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--dir", type=Path, default=spice_env.ROOT / "build" / "runs")
    args = parser.parse_args()

    # run two corners at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict((corner, (up, down)) for corner, up, down in
                       pool.map(lambda corner: run_corner(corner, args.dir), args.corners))

    # pick the codes nearest the target at each corner (NEAREST_CODES)
    for corner, (up, down) in results.items():
        print(f"pu_code_{corner} = {nearest_code(up)}")
        print(f"pd_code_{corner} = {nearest_code(down)}")

    # the tt codes, against which every corner's impedance is reported
    up_tt, down_tt = results.get("tt", next(iter(results.values())))
    pu_code, pd_code = nearest_code(up_tt), nearest_code(down_tt)

    # report each corner
    weak_margin, strong_margin = [], []
    for corner, (up, down) in results.items():
        for leg, values, code in (("pu", up, pu_code), ("pd", down, pd_code)):
            print(f"{leg}_weak_ohm_{corner} = {values[0]:.1f}")
            print(f"{leg}_strong_ohm_{corner} = {values[127]:.1f}")
            print(f"{leg}_largest_step_pct_{corner} = {largest_step_pct(values):.3f}")
            print(f"{leg}_zout_tt_code_ohm_{corner} = {values[code] / SLICES:.2f}")
            weak_margin.append((values[0] / TARGET_OHM - 1) * 100)
            strong_margin.append((1 - values[127] / TARGET_OHM) * 100)

    # worst margins over corners and legs
    print(f"weak_end_margin_pct = {min(weak_margin):.1f}")
    print(f"strong_end_margin_pct = {min(strong_margin):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
