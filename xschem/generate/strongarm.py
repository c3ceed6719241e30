"""Generate the strongarm schematic"""

import math

from schematic import XSCHEM, Schematic, generator_note, inverter, nor2, sized_cell_main

# Each unit device has 10 mV sigma of threshold offset, so n units a side give 10 * sqrt(2 / n) mV for
# the pair. A run at tt with 10 mV on one device at a time moved the offset by 0.6 mV for an input unit
# and for a latch n unit and by 0.25 mV or less for every other device, about 4 mV sigma in all.
UNIT_SIGMA_MV = 10.0

SIZES = {"units": 16, "unit": 2, "tail": 16, "latch_units": 4, "latch_n": 1, "latch_p": 4, "reset": 2,
         "clock_p": 2, "clock_n": 2, "clock_driver_p": 6, "clock_driver_n": 4, "split_p": 1, "split_n": 1,
         "hold_p": 2, "hold_n": 1, "output_p": 2, "output_n": 2}
VT = "lvt"


def build(sizes, vt):
    sheet = Schematic("strongarm: q = 1 when inp > inn at the clk rise, held while clk is low",
                      generator_note(__file__))
    sheet.ports(["inp", "inn", "clk"], ["q"])
    units = sizes["units"]
    input_fins = units * sizes["unit"]
    pair_sigma = UNIT_SIGMA_MV * math.sqrt(2 / units)
    clock_load = sizes["tail"] + 4 * sizes["reset"]

    # local clock
    sheet.group(f"clock buffer, {sizes['clock_p']}/{sizes['clock_n']} then {sizes['clock_driver_p']}/"
                f"{sizes['clock_driver_n']} fins: a small load on the logic's wire and sharp edges on the "
                f"{clock_load} fins of tail and reset switches",
                inverter(sizes["clock_p"], sizes["clock_n"], "clk", "clk_b", vt)
                + inverter(sizes["clock_driver_p"], sizes["clock_driver_n"], "clk_b", "clk_local", vt))

    # input pair
    pair = []
    for _ in range(units):
        pair += [("nmos_slvt", sizes["unit"], "drain_p", "inp", "tail"),
                 ("nmos_slvt", sizes["unit"], "drain_n", "inn", "tail")]
    sheet.group(f"input pair, {units} units of {sizes['unit']} fins slvt a side: {units} units of "
                f"{UNIT_SIGMA_MV:g} mV sigma give {pair_sigma:.1f} mV sigma for the pair, inside the 5 mV of "
                "design review R4 with the latch added. n inputs, because at 3/4 VDD a p pair would keep 0.17 V "
                f"of gate drive at ss; slvt so that the {input_fins} fins still integrate fast at VDD/2 (0.33 V)",
                pair)

    # tail
    sheet.group(f"tail, {sizes['tail']} fins: a quarter of the input fins; 2 mV resolves within 61 ps at the "
                "slow corners, a tenth of the 640 ps cycle",
                [("nmos_" + vt, sizes["tail"], "tail", "clk_local", "vss")])

    # regenerative latch
    latch_units = sizes["latch_units"]
    latch = []
    for _ in range(latch_units):
        latch += [("nmos_" + vt, sizes["latch_n"], "out_n", "out_p", "drain_p"),
                  ("nmos_" + vt, sizes["latch_n"], "out_p", "out_n", "drain_n")]
    latch += [("pmos_" + vt, sizes["latch_p"], "vdd", "out_p", "out_n"),
              ("pmos_" + vt, sizes["latch_p"], "vdd", "out_n", "out_p")]
    sheet.group(f"cross-coupled latch, {latch_units} units of {sizes['latch_n']} fin n a side over the input drains, "
                f"{sizes['latch_p']} fins p: one 4-fin n device moved the offset by 2.5 mV for 10 mV, four units "
                f"move it by 0.6 mV each", latch)

    # reset switches
    sheet.group(f"reset switches, {sizes['reset']} fins: precharge both outputs and both input drains to VDD "
                "while clk is low, so no decision is carried into the next",
                [("pmos_" + vt, sizes["reset"], "vdd", "clk_local", node)
                 for node in ("out_n", "out_p", "drain_p", "drain_n")])

    # output latch
    sheet.group(f"output inverters, {sizes['split_p']}/{sizes['split_n']} fins: both sit low while the outputs "
                "are precharged, so the latch outputs see the same load whatever the last decision was. NAND "
                "latch inputs here loaded one output more than the other by the held state, and at tt the "
                "comparator repeated its last decision for inputs 5 mV the other way",
                inverter(sizes["split_p"], sizes["split_n"], "out_n", "set", vt)
                + inverter(sizes["split_p"], sizes["split_n"], "out_p", "reset", vt))
    sheet.group(f"SR latch, NOR2 {sizes['hold_p']}/{sizes['hold_n']} fins: set and reset are both low while clk "
                "is low, so it holds the decision",
                nor2(sizes["hold_p"], sizes["hold_n"], "reset", "hold_b", "hold", "hold", vt)
                + nor2(sizes["hold_p"], sizes["hold_n"], "set", "hold", "hold_b", "hold_b", vt))
    sheet.group(f"output inverter, {sizes['output_p']}/{sizes['output_n']} fins: drives the wire to the logic's "
                "synchronizer", inverter(sizes["output_p"], sizes["output_n"], "hold_b", "q", vt))

    sheet.wire_loads()
    return sheet


def main():
    sized_cell_main(__doc__, SIZES, VT, XSCHEM / "strongarm.sch", build)


if __name__ == "__main__":
    main()
