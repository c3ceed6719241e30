"""Generate the retime_latch schematic"""

from schematic import XSCHEM, Schematic, clocked_inverter, generator_note, inverter, sized_cell_main, transmission_gate

SIZES = {"clock_p": 2, "clock_n": 2, "data_p": 3, "data_n": 2, "pass_p": 2, "pass_n": 2, "input_p": 5, "input_n": 3,
         "keeper": 1, "output_p": 9, "output_n": 6}
VT = "lvt"


def build(sizes, vt):
    sheet = Schematic("retime_latch: q follows d and qb its complement while ck is high", generator_note(__file__))
    sheet.ports(["d", "ck"], ["q", "qb"])

    # local clock and data splits
    sheet.group(f"clock split, {sizes['clock_p']}/{sizes['clock_n']} fins: an inverter for ckn and an always-on pass "
                "gate of the same fins for ckp with about the same delay, so the latch needs no buffered complement phase",
                inverter(sizes["clock_p"], sizes["clock_n"], "ck", "ckn", vt)
                + transmission_gate(sizes["clock_n"], sizes["clock_p"], "ck", "ckp", "vdd", "vss", vt))
    sheet.group(f"data split, a {sizes['data_p']}/{sizes['data_n']}-fin inverter for dn and a "
                f"{sizes['pass_p']}/{sizes['pass_n']}-fin always-on pass gate for dp, so m and mb move together when d "
                "arrives while the latch is open",
                inverter(sizes["data_p"], sizes["data_n"], "d", "dn", vt)
                + transmission_gate(sizes["pass_n"], sizes["pass_p"], "d", "dp", "vdd", "vss", vt))

    # input stages
    sheet.group(f"input stages, {sizes['input_p']}/{sizes['input_n']} fins: clocked inverters onto both storage "
                "nodes, clock next to the node; the wider pull-up lets one node rise as the other falls",
                clocked_inverter(sizes["input_p"], sizes["input_n"], "dp", "mb", "ckp", "ckn", "ia", vt)
                + clocked_inverter(sizes["input_p"], sizes["input_n"], "dn", "m", "ckp", "ckn", "ib", vt))

    # keepers
    keeper = sizes["keeper"]
    sheet.group(f"keepers, {keeper} fin: cross-coupled clocked inverters that hold m and mb while ck is low, "
                "off while the inputs drive",
                clocked_inverter(keeper, keeper, "m", "mb", "ckn", "ckp", "ka", vt)
                + clocked_inverter(keeper, keeper, "mb", "m", "ckn", "ckp", "kb", vt))

    # outputs
    sheet.group(f"outputs, {sizes['output_p']}/{sizes['output_n']} fins: one mux4 data input (19 fins), the next "
                "latch and about 1 fF of wire; q and qb are the same inverter on the two storage nodes",
                inverter(sizes["output_p"], sizes["output_n"], "mb", "q", vt)
                + inverter(sizes["output_p"], sizes["output_n"], "m", "qb", vt))

    sheet.wire_loads(with_inputs=True)
    return sheet


def main():
    sized_cell_main(__doc__, SIZES, VT, XSCHEM / "retime_latch.sch", build)


if __name__ == "__main__":
    main()
