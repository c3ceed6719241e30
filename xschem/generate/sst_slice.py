"""Generate the sst_slice schematic"""

import argparse
from pathlib import Path

from schematic import XSCHEM, Schematic, generator_note, inverter, nand2, nor2

# sub-leg weight, switches in series, pull-up switch fins, pull-down switch fins, resistor to the pad
# Both switches of a sub-leg drive one node into one resistor, so only the sub-legs that the active
# leg's code leaves off float, and each floating node loads the pad through its resistor. Few fins keep
# that load small. Every coded sub-leg gives its switch the same 30 % share, so the binary weights hold
# when switches and resistors move apart over the corners. Below one fin the low weights stack one-fin
# devices in series (2, 4 and 8 on weights 2, 1 and 0) rather than use one oversized fin. The pull-down
# switches are nmos_rvt because their resistance per fin is within 12 % of the pmos_slvt's (6.0 and
# 6.7 kOhm at tt), so one resistor gives both legs nearly the same weight. The base is always driven, so
# it keeps 20 fins.
LEGS = [("base", 1, 20, 20, "2190"), (6, 1, 8, 8, "1940"), (5, 1, 4, 4, "3880"), (4, 1, 2, 2, "7770"),
        (3, 1, 1, 1, "15.5k"), (2, 2, 1, 1, "31.2k"), (1, 4, 1, 1, "62.5k"), (0, 8, 1, 1, "124.5k")]

# predriver NAND p, NAND n, NOR p and NOR n fins of each coded sub-leg
# Up to half the switch that each gate drives. Together with the base inverters they put 68 gate fins
# on each drive node, the load that the data buffer and the tap timing are sized for.
PREDRIVER = {6: (4, 6, 6, 4), 5: (2, 3, 3, 2), 4: (1, 2, 2, 1), 3: (1, 1, 1, 1), 2: (1, 1, 1, 1), 1: (1, 1, 1, 1),
             0: (1, 1, 1, 1)}

# tap selector fins, the same on both pins: a NAND2 for each tap (tap gate next to the output, static
# enable at the rail), a combining gate with one pull-down stack for each tap, then the data buffer
SELECTOR = {"data_p": 3, "data_n": 5, "enable_p": 2, "enable_n": 10, "combine_p": 4, "combine_enable": 5,
            "combine_n": 10}
BUFFERS = [(4, 3), (17, 10)]

PORTS = (["pre", "pre_b", "main", "main_b", "post", "post_b", "sel1", "sel0"]
         + [f"pu_code{bit}" for bit in range(6, -1, -1)] + [f"pd_code{bit}" for bit in range(6, -1, -1)])


def selector(pin, taps, sizes):
    """A NAND2 for each tap, enabled by its static select at the rail, then one gate that passes the
    selected NAND2 inverted.

    The second gate pulls up through the pmos of any NAND2 output that is low, which only the selected
    one can be, and pulls down through the selected tap's stack alone. Every tap has its own stack,
    so the delay is the same whichever tap a slice takes. A NAND3 here put the taps at three stack
    positions, and at tt a post slice, lowest in the stack, lost 4.9 ps more of its one-UI pulse than
    a main slice at the top. In these stacks the static enable is next to the output: the NAND2
    outputs of unused taps sit high, and with them next to the output their stacks' inner nodes
    would load it.
    """
    devices = []
    for line, enable in taps:
        gated, middle = f"{pin}_{enable}_x", f"{pin}_{enable}_m"
        devices += [("pmos_lvt", sizes["data_p"], "vdd", line, gated),
                    ("pmos_lvt", sizes["enable_p"], "vdd", f"{enable}_on", gated),
                    ("nmos_lvt", sizes["data_n"], gated, line, middle),
                    ("nmos_lvt", sizes["enable_n"], middle, f"{enable}_on", "vss")]

    # combine the three NAND2 outputs
    for line, enable in taps:
        gated, middle = f"{pin}_{enable}_x", f"{pin}_{enable}_c"
        devices += [("pmos_lvt", sizes["combine_p"], "vdd", gated, f"{pin}_sel"),
                    ("nmos_lvt", sizes["combine_enable"], f"{pin}_sel", f"{enable}_on", middle),
                    ("nmos_lvt", sizes["combine_n"], middle, gated, "vss")]
    return devices


def data_buffer(pin, drive, buffers):
    """Inverters from the selector output to the predriver input, an even count so drive follows the tap."""
    devices, node = [], f"{pin}_sel"
    for stage, (pfins, nfins) in enumerate(buffers):
        out = drive if stage == len(buffers) - 1 else f"{pin}_buf{stage + 1}"
        devices += inverter(pfins, nfins, node, out, "lvt")
        node = out
    return devices


def predriver(pin, drive):
    devices = []
    for weight, *_ in LEGS:
        up, down = f"{pin}_pu_g{weight}", f"{pin}_pd_g{weight}"
        if weight == "base":
            devices += inverter(4, 4, drive, up, "lvt") + inverter(4, 4, drive, down, "lvt")
        else:
            nand_p, nand_n, nor_p, nor_n = PREDRIVER[weight]
            devices += nand2(nand_p, nand_n, drive, f"pu_code{weight}", up, f"{pin}_pu_m{weight}", "lvt")
            devices += nor2(nor_p, nor_n, drive, f"pd_code{weight}_b", down, f"{pin}_pd_m{weight}", "lvt")
    return devices


def switch_stack(model, fins, count, rail, gate, node, tag):
    """count devices in series from the rail to node, the one at node switched and the others held on.

    Off stacks whose every device switched left inner nodes tied only by leakage, and at the cold
    corners ngspice found no operating point for them. Held on, the inner nodes sit at the rail, and
    the stack has the same resistance when it conducts.
    """
    held_on = "vss" if model.startswith("pmos") else "vdd"
    nets = [rail] + [f"{tag}{index}" for index in range(1, count)] + [node]
    gates = [held_on] * (count - 1) + [gate]
    return [(model, fins, nets[index + 1], gates[index], nets[index]) for index in range(count)]


def legs(pin, pad=None):
    """Sub-legs of one pin, each through its resistor to pad (the pin itself unless given)."""
    pad = pad or pin
    devices = []
    for weight, count, pfins, nfins, value in LEGS:
        node = f"{pin}_n{weight}"
        devices += switch_stack("pmos_slvt", pfins, count, "vdd", f"{pin}_pu_g{weight}", node, f"{pin}_pu_s{weight}_")
        devices += switch_stack("nmos_rvt", nfins, count, "vss", f"{pin}_pd_g{weight}", node, f"{pin}_pd_s{weight}_")
        devices.append(("resistor", value, node, pad))
    return devices


def build(sizes, buffers):
    sheet = Schematic("sst_slice: one 1/30 segment of the SST driver, both pins", generator_note(__file__),
                      multiplier="mult")
    sheet.ports(PORTS, [], ["padp", "padn"])
    buffer_text = " then ".join(f"{p}/{n}" for p, n in buffers)

    # tap select decode
    decode = (inverter(1, 1, "sel0", "sel0_b") + inverter(1, 1, "sel1", "sel1_b")
              + nand2(1, 1, "sel0", "sel1_b", "pre_on_b", "dec_pre", "lvt") + inverter(1, 1, "pre_on_b", "pre_on")
              + nand2(1, 1, "sel1", "sel0_b", "post_on_b", "dec_post", "lvt") + inverter(1, 1, "post_on_b", "post_on")
              + nand2(1, 1, "pre_on_b", "post_on_b", "main_on_b", "dec_main", "lvt")
              + inverter(1, 1, "main_on_b", "main_on"))
    sheet.group("select decode, 1 fin: static after the FFE load, so minimum size", decode)

    # pull-down code complements
    complements = []
    for bit in range(7):
        complements += inverter(1, 1, f"pd_code{bit}", f"pd_code{bit}_b")
    sheet.group("pd code complements, 1 fin: static", complements)

    # tap selectors
    sheet.group(f"padp selector: NAND2 of {sizes['data_p']}/{sizes['data_n']}-fin tap gates next to the output over "
                f"{sizes['enable_n']}-fin static enables at the rail, for main, pre_b and post_b; then a gate of "
                f"{sizes['combine_p']}-fin pull-ups and a stack for each tap ({sizes['combine_enable']}-fin enable over "
                f"{sizes['combine_n']}-fin NAND2 output); only the tap gate loads each line, and an unused "
                "NAND2 holds its output high", selector("padp", [("main", "main"), ("pre_b", "pre"), ("post_b", "post")], sizes))
    sheet.group("padn selector, the same gates on main_b, pre or post, so both pins see one delay",
                selector("padn", [("main_b", "main"), ("pre", "pre"), ("post", "post")], sizes))

    # data buffers
    sheet.group(f"padp data buffer, {buffer_text} fins: taper of about three from the selector node into "
                "the 68 predriver gate fins of the pin; the wide pull-up of the last stage evens the rise and fall "
                "of the whole tap path", data_buffer("padp", "drive_p", buffers))
    sheet.group("padn data buffer, the same chain", data_buffer("padn", "drive_n", buffers))

    # both pins
    for pin, drive in (("padp", "drive_p"), ("padn", "drive_n")):
        sheet.group(f"{pin} predriver: NAND and NOR gate each sub-leg with its code bit, up to half the size of "
                    "the switch it drives", predriver(pin, drive))
        sheet.group(f"{pin} legs: base 400 uS and LSB 5.7 uS at tt, each sub-leg a pmos_slvt and nmos_rvt "
                    "switch pair into one node and one resistor to the pad, each switch 30 % of its sub-leg, "
                    "one-fin devices stacked below weight 3, only the one at the node switched", legs(pin))

    sheet.wire_loads(with_inputs=True)
    return sheet


def fins_pair(text):
    pfins, nfins = text.split("/")
    return int(pfins), int(nfins)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name, fins in SELECTOR.items():
        parser.add_argument("--" + name.replace("_", "-"), type=int, default=fins, help=f"selector fins (default {fins})")
    parser.add_argument("--buffers", default=",".join(f"{p}/{n}" for p, n in BUFFERS),
                        help="data buffer fins, p/n for each inverter, an even count")
    parser.add_argument("--output", type=Path, default=XSCHEM / "sst_slice.sch", help="schematic to write")
    args = parser.parse_args()
    buffers = [fins_pair(item) for item in args.buffers.split(",")]
    if len(buffers) % 2:
        parser.error("the data buffer needs an even count of inverters")
    build({name: getattr(args, name) for name in SELECTOR}, buffers).write(args.output)


if __name__ == "__main__":
    main()
