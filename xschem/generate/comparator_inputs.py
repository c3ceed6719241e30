"""Generate the comparator input cells"""

import argparse

from schematic import XSCHEM, generator_note, inverter, transmission_gate, write_cell

NOTE = generator_note(__file__)

# transmission gate fins, the same in both cells so that both comparator inputs see one path
GATE_N, GATE_P = 2, 2

# divider enable switch fins
FOOT_FINS = 48


def pair_select(gate_n, gate_p, when_low, when_high, outputs, control):
    """Transmission gates that pass the pair when_low onto outputs while control is low, and the pair
    when_high while it is high."""
    gates = []
    for sources, n_gate, p_gate in ((when_low, f"{control}_b", control), (when_high, control, f"{control}_b")):
        for source, output in zip(sources, outputs):
            gates += transmission_gate(gate_n, gate_p, source, output, n_gate, p_gate)
    return gates


def input_swap(gate_n, gate_p):
    gates = pair_select(gate_n, gate_p, ("a", "b"), ("b", "a"), ("inp", "inn"), "swap")
    return [
        ("swap inverter, 1 fin: static while a comparison settles", inverter(1, 1, "swap", "swap_b")),
        (f"transmission gates, {gate_n}/{gate_p} fins lvt: carry only the gate charge of the comparator "
         "inputs, and the n and p halves together pass both input levels, VDD/2 and 3/4 VDD", gates),
    ]


def calibration_select(gate_n, gate_p, foot_fins):
    gates = pair_select(gate_n, gate_p, ("node_a", "ref_high"), ("node_b", "ref_mid"), ("a", "b"), "pulldown")
    return [
        ("pulldown inverter, 1 fin: static while a leg is calibrated", inverter(1, 1, "pulldown", "pulldown_b")),
        (f"selection gates, {gate_n}/{gate_p} fins lvt: the same gates as input_swap, so a and b see equal "
         "paths from their sources", gates),
        (f"divider enable, {foot_fins} fins lvt: about 110 Ohm at tt, under 1 % of the divider's bottom unit, "
         "which is cut by that much. The switch moves over the corners up to 17 % more than res_scale does, "
         "which leaves the references within 0.12 mV of their fractions of VDD",
         [("nmos_lvt", foot_fins, "foot", "enable", "vss")]),
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gate-n", type=int, default=GATE_N, help=f"transmission gate n fins (default {GATE_N})")
    parser.add_argument("--gate-p", type=int, default=GATE_P, help=f"transmission gate p fins (default {GATE_P})")
    parser.add_argument("--foot", type=int, default=FOOT_FINS, help=f"divider enable fins (default {FOOT_FINS})")
    args = parser.parse_args()

    # write each cell
    write_cell(XSCHEM / "input_swap.sch", "input_swap: inp = a and inn = b while swap is low, crossed while high",
               NOTE, ["a", "b", "swap"], ["inp", "inn"], input_swap(args.gate_n, args.gate_p))
    write_cell(XSCHEM / "calibration_select.sch",
               "calibration_select: replica node and its reference onto a and b, divider enable",
               NOTE, ["node_a", "ref_high", "node_b", "ref_mid", "pulldown", "enable"], ["a", "b"],
               calibration_select(args.gate_n, args.gate_p, args.foot), inouts=["foot"])


if __name__ == "__main__":
    main()
