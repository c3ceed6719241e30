"""Run one block testbench at one corner"""

import argparse
import os
import re
import sys
from pathlib import Path

from bench import spice_env


def main():
    parser = argparse.ArgumentParser(description="Run a testbench deck with the corner header, leaf cells and SPICE levels.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", choices=sorted(spice_env.corners()))
    parser.add_argument("--dir", type=Path, default=None)
    args = parser.parse_args()

    folder = args.dir or spice_env.ROOT / "build" / "runs" / f"{args.deck.stem}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_env.write_spiceinit(folder)
    header = spice_env.header(args.corner)
    body = args.deck.read_text()
    title, _, rest = body.partition("\n")

    # build the deck around the bench body
    deck = folder / args.deck.name
    deck.write_text("\n".join([title, header, spice_env.leaf_netlist(), rest]))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"running {args.deck} at {args.corner} in {folder}", flush=True)
    try:
        text = spice_env.run_ngspice(deck, env)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    for line in text.splitlines():
        if re.match(r"^\w+\s+=\s+\S", line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
