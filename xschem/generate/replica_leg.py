"""Generate the replica_leg schematic"""

import argparse
from pathlib import Path

from schematic import XSCHEM, Schematic, generator_note, inverter
from sst_slice import LEGS, legs, predriver

PORTS = ([f"pu_code{bit}" for bit in range(6, -1, -1)] + [f"pd_code{bit}" for bit in range(6, -1, -1)]
         + ["pu_on", "pd_on"])
PIN = "out"
LEGS_NODE = "legs"

# 30 times the driver's pin inductor resistance, which lies outside the slices (spice/generate/driver.py)
PIN_RESISTANCE = "47.1"

# pd_on inverter fins, the one gate that the slice lacks
ENABLE_P, ENABLE_N = 4, 4


def of_leg(devices, leg):
    """The devices of a predriver that belong to one leg, pu or pd, found by their own nets."""
    prefix = f"{PIN}_{leg}_"
    return [device for device in devices if device[2].startswith(prefix) or device[4].startswith(prefix)]


def build():
    sheet = Schematic("replica_leg: one slice's pull-up and pull-down legs, each enabled on its own",
                      generator_note(__file__))
    sheet.ports(PORTS, [], [PIN])
    weights = ", ".join(str(weight) for weight, *_ in LEGS)

    # The slice drives both predrivers from one data node. Here the pull-up follows pu_on and the
    # pull-down the complement of pd_on, so the same NAND and NOR gates enable each leg apart.
    pull_up = of_leg(predriver(PIN, "pu_on"), "pu")
    pull_down = of_leg(predriver(PIN, "pd_on_b"), "pd")
    enable_load = sum(fins for _, fins, _, gate, _ in pull_down if gate == "pd_on_b")

    # check that every sub-leg's gate has its driver
    for leg, devices in (("pu", pull_up), ("pd", pull_down)):
        driven = {device[2] for device in devices} | {device[4] for device in devices}
        missing = [str(weight) for weight, *_ in LEGS if f"{PIN}_{leg}_g{weight}" not in driven]
        if missing:
            raise SystemExit(f"the slice's predriver has no {leg} gate for sub-legs {', '.join(missing)}")

    # enable and code complements
    complements = inverter(ENABLE_P, ENABLE_N, "pd_on", "pd_on_b", "lvt")
    for bit in range(7):
        complements += inverter(1, 1, f"pd_code{bit}", f"pd_code{bit}_b")
    sheet.group(f"pd_on inverter, {ENABLE_P}/{ENABLE_N} fins lvt: drives the {enable_load} gate fins of the "
                "pull-down predriver, static while a code settles for 10 ns; pd code complements, 1 fin as in "
                "the slice", complements)

    # predrivers
    sheet.group(f"pull-up predriver: the slice's gates of sub-legs {weights} on pu_on, same fins", pull_up)
    sheet.group("pull-down predriver: the slice's NOR gates on pd_on_b, same fins", pull_down)

    # legs
    sheet.group("legs: the slice's sub-legs, switch fins and resistors, pull-up and pull-down on out "
                f"through {PIN_RESISTANCE} Ohm, 30 times the pin inductor's resistance, so that calibration "
                "trims the inductor out with the legs",
                legs(PIN, LEGS_NODE) + [("resistor", PIN_RESISTANCE, LEGS_NODE, PIN)])

    sheet.wire_loads()
    return sheet


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=XSCHEM / "replica_leg.sch", help="schematic to write")
    args = parser.parse_args()
    build().write(args.output)


if __name__ == "__main__":
    main()
