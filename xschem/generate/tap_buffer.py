"""Generate the tap buffer leaf cell"""

import argparse
from pathlib import Path

from schematic import XSCHEM, buffer_chain, generator_note, write_cell

# tap_buffer fins
SIZES = {"input_p": 9, "input_n": 7, "driver_p": 36, "driver_n": 28}


def tap_buffer(sizes):
    return buffer_chain(sizes, " lvt: half of the mux4 output load, fanout about four into the driver",
                        " lvt: one segment of 15 slice tap gates (8 fins each) and 4.5 fF of wire, about 12 fF at tt, "
                        "with 20-80 % edges near 8 ps at tt and 12 ps at ss_hot")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name, fins in SIZES.items():
        parser.add_argument("--" + name.replace("_", "-"), type=int, default=fins, help=f"fins (default {fins})")
    parser.add_argument("--output", type=Path, default=XSCHEM / "tap_buffer.sch", help="schematic to write")
    args = parser.parse_args()
    sizes = {name: getattr(args, name) for name in SIZES}
    write_cell(args.output, "tap_buffer: two-inverter chain, out follows in", generator_note(__file__),
               ["in"], ["out"], tap_buffer(sizes))


if __name__ == "__main__":
    main()
