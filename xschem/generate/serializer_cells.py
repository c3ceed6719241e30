"""Generate the serializer leaf cells"""

import argparse

from schematic import XSCHEM, buffer_chain, clocked_inverter, generator_note, inverter, low_vt, nor2, write_cell

NOTE = generator_note(__file__)

# clock_buffer fins
BUFFER_SIZES = {"input_p": 9, "input_n": 7, "driver_p": 36, "driver_n": 28}

# div2 fins of the qb predriver and of the slave input
QB_PREDRIVER_P, QB_PREDRIVER_N = 3, 2
SLAVE_INPUT_P, SLAVE_INPUT_N = 5, 3


def clock_buffer(sizes):
    return buffer_chain(sizes, ": small load on the phase source, fanout about four into the driver",
                        ": a phase's six mux4 and seven latch clocks (312 gate fins) and 9 fF of wire, "
                        "with 20-80 % edges from 10.0 ps at ff_cold to 20.7 ps at ss_hot")


def div2():
    splitter = inverter(2, 2, "ck", "ckn") + [("nmos_rvt", 2, "ck", "vdd", "ckp"), ("pmos_rvt", 2, "ck", "vss", "ckp")]
    return [
        ("clock splitter, 2 fins: an inverter for ckn and an always-on pass gate for ckp with about the same "
         "delay, so sb rises and falls together",
         low_vt(splitter)),
        ("master input, 2 fins: samples sb while ck is low",
         low_vt(clocked_inverter(2, 2, "sb", "mb", "ckn", "ckp", "mi"))),
        ("master NOR, 3/2 fins: pulls m low during reset and drives the slave input",
         low_vt(nor2(3, 2, "mb", "reset", "m", "mr"))),
        ("master keeper, 1 fin: holds mb while ck is high, weak so the input wins",
         low_vt(clocked_inverter(1, 1, "m", "mb", "ckp", "ckn", "mk"))),
        (f"slave input, {SLAVE_INPUT_P}/{SLAVE_INPUT_N} fins: drives sb and both output chains, pull-up "
         "stronger so sb rises as fast as it falls",
         low_vt(clocked_inverter(SLAVE_INPUT_P, SLAVE_INPUT_N, "m", "sb", "ckp", "ckn", "si"))),
        ("slave NOR, 2 fins: pulls s low during reset, which forces sb high through the keeper",
         low_vt(nor2(2, 2, "sb", "reset", "s", "sr"))),
        ("slave keeper, 1 fin: holds sb while ck is low",
         low_vt(clocked_inverter(1, 1, "s", "sb", "ckn", "ckp", "sk"))),
        ("q predrivers, 2 then 6/5 fins: three inverting stages from sb with a taper of about three",
         low_vt(inverter(2, 2, "sb", "qa") + inverter(6, 5, "qa", "qc"))),
        ("q driver, 20/16 fins: about 20 fF of rank clock pins and wire with edges near 10 ps",
         low_vt(inverter(20, 16, "qc", "q"))),
        (f"qb predriver, {QB_PREDRIVER_P}/{QB_PREDRIVER_N} fins: two stages from sb with a steeper taper, "
         "so qb lands with q",
         low_vt(inverter(QB_PREDRIVER_P, QB_PREDRIVER_N, "sb", "qbd"))),
        ("qb driver, 20/16 fins: matches the q driver",
         low_vt(inverter(20, 16, "qbd", "qb"))),
    ]


def mux2():
    return [
        ("a branch, 3 fins lvt: clocked inverter enabled while ck is high, sized for a short select to y delay",
         low_vt(clocked_inverter(3, 3, "a", "x", "ck", "ckb", "a"))),
        ("b branch, 3 fins lvt: clocked inverter enabled while ck is low",
         low_vt(clocked_inverter(3, 3, "b", "x", "ckb", "ck", "b"))),
        ("output inverter, 4 fins lvt: drives a lane of about 2 fF or the next rank input",
         low_vt(inverter(4, 4, "x", "y"))),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name, fins in BUFFER_SIZES.items():
        parser.add_argument("--buffer-" + name.replace("_", "-"), type=int, default=fins,
                            help=f"clock_buffer fins (default {fins})")
    args = parser.parse_args()
    buffer_sizes = {name: getattr(args, "buffer_" + name) for name in BUFFER_SIZES}

    cells = [
        ("clock_buffer", "clock_buffer: two-inverter chain, out follows in",
         ["in"], ["out"], clock_buffer(buffer_sizes)),
        ("div2", "div2: toggle flop, q flips on each rising ck, reset forces q=0 qb=1",
         ["ck", "reset"], ["q", "qb"], div2()),
        ("mux2", "mux2: y = a while ck is high, y = b while ck is low",
         ["a", "b", "ck", "ckb"], ["y"], mux2()),
    ]

    # write each cell
    for name, title, inputs, outputs, groups in cells:
        write_cell(XSCHEM / f"{name}.sch", title, NOTE, inputs, outputs, groups)


if __name__ == "__main__":
    main()
