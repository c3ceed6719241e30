"""Generate the mux4 schematic"""

from schematic import XSCHEM, Schematic, generator_note, sized_cell_main

# fins of the window gates, the output stage on z and its two inverters, all lvt
SIZES = {"nand_p": 2, "nand_n": 7, "nor_p": 8, "nor_n": 2, "pull_p": 5, "pull_n": 5, "first_p": 3, "first_n": 2,
         "output_p": 10, "output_n": 6}
VT = "lvt"
CLOCKS = ["ck0", "ck90", "ck180", "ck270"]


def window_gates(window, sizes, vt):
    """uk falls while window k is open and dk is high; vk rises while it is open and dk is low.

    Window k is open while ck(90k) and the phase before it are high, that is while the two phases
    opposite them are low. In both gates the data is at the rail, the closing phase in the middle and
    the opening phase next to the output, so uk falls through the NAND's stack just as vk rises through
    the NOR's, a mirror of each other, and the floating inner nodes of a gate whose data is off only
    touch a node that its parallel device holds.
    """
    pfet, nfet, data = f"pmos_{vt}", f"nmos_{vt}", f"d{window}"
    opening, closing = CLOCKS[window], CLOCKS[window - 1]
    opening_b, closing_b = CLOCKS[(window + 2) % 4], CLOCKS[(window + 1) % 4]
    up, down = f"u{window}", f"v{window}"
    nand_p, nand_n, nor_p, nor_n = sizes["nand_p"], sizes["nand_n"], sizes["nor_p"], sizes["nor_n"]
    nand = [(pfet, nand_p, "vdd", data, up), (pfet, nand_p, "vdd", closing, up), (pfet, nand_p, "vdd", opening, up),
            (nfet, nand_n, up, opening, f"{up}n2"), (nfet, nand_n, f"{up}n2", closing, f"{up}n1"),
            (nfet, nand_n, f"{up}n1", data, "vss")]
    nor = [(pfet, nor_p, "vdd", data, f"{down}p1"), (pfet, nor_p, f"{down}p1", closing_b, f"{down}p2"),
           (pfet, nor_p, f"{down}p2", opening_b, down),
           (nfet, nor_n, down, opening_b, "vss"), (nfet, nor_n, down, closing_b, "vss"), (nfet, nor_n, down, data, "vss")]
    return nand + nor


def build(sizes, vt):
    sheet = Schematic("mux4: y follows d0 to d3 in turn, window k while ck(90k) and the phase before it are high",
                      generator_note(__file__))
    sheet.ports(["d0", "d1", "d2", "d3"] + CLOCKS, ["y"])
    pfet, nfet = f"pmos_{vt}", f"nmos_{vt}"

    # window gates
    for window in range(4):
        opening, closing = CLOCKS[window], CLOCKS[window - 1]
        text = f"window {window} gates: {opening} opens, {closing} closes"
        if window == 0:
            text = (f"{text}; NAND3 {sizes['nand_p']}/{sizes['nand_n']} and NOR3 {sizes['nor_p']}/{sizes['nor_n']} fins, "
                    "data at the rail and the opening phase next to the output; every window has the same gates, and "
                    "these fins match the rise and fall delay of y within 0.3 ps at tt, ss_hot and ss_cold")
        sheet.group(text, window_gates(window, sizes, vt))

    # output stage
    devices = []
    for window in range(4):
        devices += [(pfet, sizes["pull_p"], "vdd", f"u{window}", "z"), (nfet, sizes["pull_n"], "z", f"v{window}", "vss")]
    sheet.group(f"output stage, {sizes['pull_p']}/{sizes['pull_n']} fins: single devices on z, so z carries no stack "
                "and no floating inner node; the old window's pair turns off through a parallel device before the "
                "new one turns on through its stack", devices)

    # output inverters
    sheet.group(f"output inverters, {sizes['first_p']}/{sizes['first_n']} then {sizes['output_p']}/{sizes['output_n']} "
                "fins: a light load on z, then the two tap buffers of one line (32 fins) and 0.6 fF of wire",
                [(pfet, sizes["first_p"], "vdd", "z", "zb"), (nfet, sizes["first_n"], "zb", "z", "vss"),
                 (pfet, sizes["output_p"], "vdd", "zb", "y"), (nfet, sizes["output_n"], "y", "zb", "vss")])

    sheet.wire_loads(with_inputs=True)
    return sheet


def main():
    sized_cell_main(__doc__, SIZES, VT, XSCHEM / "mux4.sch", build)


if __name__ == "__main__":
    main()
