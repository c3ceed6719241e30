"""Driver impedance, return loss, capacitance, swing and boost"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import lane_deck, measure, spice_env
from model import slice_map
from spice.generate import driver as driver_netlist

DRIVER = spice_env.ROOT / "spice" / "driver.sp"
CHANNEL = spice_env.ROOT / "bench" / "channel.sp"

LINES = ("pre", "pre_b", "main", "main_b", "post", "post_b")
STATE_WORKERS = 1  # one state at a time, beside the blocks bench's training run
PINS = ("padp", "padn")
SOURCE_OHMS = 200  # bench source of every static input, as the lane drives its data
LOAD_OHMS = 100  # differential load of the specification's swing and return loss
PIN_REFERENCE_OHMS = 50  # each pin's half of the 100 Ohm differential reference
TARGET_OHMS = 50
RUN_TIMEOUT = 1800  # a state takes seconds; the limit only ends a hung run

# Small-signal impedance at 10 MHz, where the driver's 150 fF or so at each pin are about 100 kOhm.
# A phase beyond 5 degrees there means the run did not measure a resistance.
IMPEDANCE_FREQUENCY = 10e6
MAX_PHASE_DEGREES = 5.0

# Return-loss band in 100 MHz steps
BAND_LOW = 0.1e9
BAND_HIGH = 12.5e9
BAND_POINTS = 125

# One sweep a state gives the 10 MHz impedance and the band, in steps of 99.92 MHz, so that both
# ends fall on a point
SWEEP_POINTS = 126

# S-parameter ports of a driver state: the pins and the driver's pad buses, each behind a capacitor so
# that the operating point stays the bench's. One sp analysis solves one operating point for all four,
# where an AC current into each pin in turn took an operating point each.
PORTS = (("padp", "padp"), ("padn", "padn"), ("bus_p", "xdriver.padp_bus"), ("bus_n", "xdriver.padn_bus"))
PORT_FARADS = 1e-6
PORT_OHMS = 50
PORT_ADMITTANCES = [f"y_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]

# The impedance bench holds each pin through an inductor, a short at DC and an open at 10 MHz, so that its
# port sees the pin alone
HOLD_HENRIES = 1.0

# The capacitance of the pin inductor's substrate capacitor at each bus, as ngspice holds it, written
# beside the sweep; the driver's budget leaves it out
BUS_CAPACITANCE = "let cbus_{pad} = 0 * frequency + @c.xdriver.cpin_{pad}_bus[capacitance]"

BOOST_PRE = 4
BOOST_POST = 8

# Pad capacitors on the near-end pins of the channel subcircuit
CHANNEL_SUBCKT = re.compile(r"^\s*\.subckt\s+channel\s+(\S+)\s+(\S+)", re.I | re.M)
PAD_CAPACITOR = re.compile(r"^\s*(Cpad\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.I | re.M)
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12, "mil": 25.4e-6}

# Node voltages as wrnodev writes them
NODE_VOLTAGE = re.compile(r"^\s*\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I | re.M)


# Pure arithmetic

def spice_number(text):
    """Value of a SPICE number with its scale suffix (150f, 2.5meg, 1e-13)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    number, scale, _ = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def pad_capacitance(text):
    """Capacitance of each near-end pad of the channel subcircuit, in F.

    Each of the two pins must carry one Cpad line with a plain number. The pads never scale, so a
    parameter expression is rejected rather than evaluated.
    """
    subckt = CHANNEL_SUBCKT.search(text)
    if not subckt:
        raise ValueError("no .subckt channel line in the channel text")
    pins = [pin.lower() for pin in subckt.groups()]
    found = {}
    for name, first, second, value in PAD_CAPACITOR.findall(text):
        nodes = {first.lower(), second.lower()}
        for pin in pins:
            if pin in nodes:
                if pin in found:
                    raise ValueError(f"two Cpad lines on pin {pin}")
                try:
                    found[pin] = spice_number(value)
                except ValueError:
                    raise ValueError(f"{name} has no plain value: {value!r}") from None
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise ValueError(f"no Cpad line on near-end pin {', '.join(missing)}")
    values = [found[pin] for pin in pins]
    if values[0] != values[1]:
        raise ValueError(f"the near-end pads differ: {values[0]:g} F and {values[1]:g} F")
    if not 0 < values[0] < 1e-9:
        raise ValueError(f"pad capacitance {values[0]:g} F is out of range")
    return values[0]


def small_signal_impedance(volts, current):
    """Resistance of a pin from the AC voltage across it and the AC current into it."""
    volts, current = complex(volts), complex(current)
    if not (np.isfinite(volts) and np.isfinite(current)) or current == 0 or volts == 0:
        raise measure.MeasureError(f"no impedance from {volts} V and {current} A")
    impedance = volts / current
    if impedance.real <= 0:
        raise measure.MeasureError(f"impedance {impedance:.4g} Ohm has a negative real part, so the "
                                   "current's sign is wrong")
    if abs(math.degrees(math.atan2(impedance.imag, impedance.real))) > MAX_PHASE_DEGREES:
        raise measure.MeasureError(f"impedance {impedance:.4g} Ohm is not a resistance")
    return impedance.real


def chord_impedance(pad_volts, rail_volts, current):
    """Large-signal resistance of a leg from its rail to the pad, with current flowing into the pad
    from the bench (negative for a pull-up)."""
    values = (pad_volts, rail_volts, current)
    if not all(np.isfinite(values)) or current == 0:
        raise measure.MeasureError(f"no chord from pad {pad_volts} V, rail {rail_volts} V, {current} A")
    resistance = (pad_volts - rail_volts) / current
    if resistance <= 0:
        raise measure.MeasureError(f"chord {resistance:.4g} Ohm: the current flows against the voltage "
                                   "across the leg")
    return resistance


def farthest_from(values, target=TARGET_OHMS):
    """Name and value of the entry farthest from target."""
    if not values:
        raise measure.MeasureError("no values to pick from")
    if not all(np.isfinite(list(values.values()))):
        raise measure.MeasureError(f"a value is not finite: {values}")
    name = max(values, key=lambda key: abs(values[key] - target))
    return name, values[name]


def lowest(values):
    """Name and value of the lowest entry."""
    if not values:
        raise measure.MeasureError("no values to pick from")
    if not all(np.isfinite(list(values.values()))):
        raise measure.MeasureError(f"a value is not finite: {values}")
    name = min(values, key=values.get)
    return name, values[name]


def highest(values):
    """Name and value of the highest entry."""
    if not values:
        raise measure.MeasureError("no values to pick from")
    if not all(np.isfinite(list(values.values()))):
        raise measure.MeasureError(f"a value is not finite: {values}")
    name = max(values, key=values.get)
    return name, values[name]


def impedance_matrix(into_p, into_n):
    """Z matrix at each frequency from the pin voltages (padp, padn) with 1 A into padp, then into padn."""
    columns = [np.asarray(voltage, dtype=complex) for pair in (into_p, into_n) for voltage in pair]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or columns[0].size == 0:
        raise measure.MeasureError("the four pin voltages need one shape, a point at least")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise measure.MeasureError("a pin voltage is not finite")
    pad_p_first, pad_n_first, pad_p_second, pad_n_second = columns
    return np.stack([np.stack([pad_p_first, pad_p_second], axis=-1),
                     np.stack([pad_n_first, pad_n_second], axis=-1)], axis=-2)


def driver_admittance(network, load_ohms=LOAD_OHMS):
    """Admittance matrix of the pins with the differential load taken out."""
    network = np.asarray(network, dtype=complex)
    if np.any(np.abs(np.linalg.det(network)) == 0):
        raise measure.MeasureError("the impedance matrix is singular")
    load = np.array([[1, -1], [-1, 1]]) / load_ohms
    return np.linalg.inv(network) - load


def differential_reflection(admittance, reference_ohms=PIN_REFERENCE_OHMS):
    """Sdd11 of a two-pin admittance against reference_ohms on each pin (twice that differential)."""
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape[-2:] != (2, 2) or not np.all(np.isfinite(admittance)):
        raise measure.MeasureError("the admittance must be finite 2 x 2 matrices")
    identity = np.eye(2)
    scattering = (identity - reference_ohms * admittance) @ np.linalg.inv(identity + reference_ohms * admittance)
    return (scattering[..., 0, 0] - scattering[..., 0, 1] - scattering[..., 1, 0] + scattering[..., 1, 1]) / 2


def return_loss_db(reflection):
    magnitude = np.abs(np.asarray(reflection))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise measure.MeasureError("a reflection is zero, missing or not finite")
    return -20 * np.log10(magnitude)


def worst_in_band(frequency, loss, low=BAND_LOW, high=BAND_HIGH):
    """Lowest return loss from low to high and its frequency. The sweep must cover the band."""
    frequency, loss = np.asarray(frequency, dtype=float), np.asarray(loss, dtype=float)
    if frequency.shape != loss.shape or frequency.ndim != 1 or frequency.size < 2:
        raise measure.MeasureError("a sweep needs matching frequency and loss points, two at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loss))) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("a sweep holds a value that is not finite or a frequency that does not rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise measure.MeasureError(f"the sweep from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz does "
                                   f"not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    band = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    index = np.nonzero(band)[0][np.argmin(loss[band])]
    return float(loss[index]), float(frequency[index])


def sweep_point(frequency, wanted):
    """Index of the sweep point at the wanted frequency, which the sweep must hold."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0 or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError("a sweep needs a row of finite frequencies")
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] / wanted - 1) > 1e-6:
        raise measure.MeasureError(f"the sweep holds no point at {wanted / 1e9:g} GHz")
    return index


def pin_impedances(frequency, admittance, at=IMPEDANCE_FREQUENCY):
    """Small-signal impedance of each pin at the frequency at, from the pins' admittance with the load
    taken out."""
    point = np.asarray(admittance, dtype=complex)[sweep_point(frequency, at)]
    return {pin: small_signal_impedance(1.0, point[index, index]) for index, pin in enumerate(PINS)}


def driver_capacitance(frequency, admittance, at=BAND_HIGH):
    """The driver's own capacitance at each pin: the imaginary part of the admittance that the driver
    presents at its side of the pin inductor, over omega at the frequency at."""
    index = sweep_point(frequency, at)
    point = np.asarray(admittance, dtype=complex)[index]
    if not np.all(np.isfinite(point)):
        raise measure.MeasureError("an admittance is not finite")
    omega = 2 * math.pi * float(np.asarray(frequency)[index])
    found = {}
    for position, pin in enumerate(PINS):
        farads = point[position, position].imag / omega
        if farads <= 0:
            raise measure.MeasureError(f"{pin} reads {farads * 1e15:.1f} fF on the driver's side, so the bus port "
                                       "or the inductor taken out of it is wrong")
        found[pin] = float(farads)
    return found


def port_networks(frequency, admittance, bus_capacitance, port_farads=PORT_FARADS):
    """The pins' impedance matrix and the driver's own admittance at its pad buses, at each frequency,
    from the admittance matrix of the four ports (padp, padn and the two pad buses).

    Each port's series capacitor is taken out of the ports' impedance matrix first, which is exact. With
    the bus ports open, the pins' impedance matrix is the pad block of what is left. Its admittance
    matrix holds the pin inductor's admittance off the diagonal between each bus and its pad, and the
    driver, that inductor and the inductor's substrate capacitor at the bus on the bus diagonal, so the
    driver's own admittance is the bus block with the other two taken off.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    bus_capacitance = np.asarray(bus_capacitance, dtype=float)
    if admittance.shape != (frequency.size, 4, 4) or bus_capacitance.shape != (frequency.size, 2):
        raise measure.MeasureError("the ports need a 4 x 4 admittance and two bus capacitances at every frequency")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(bus_capacitance))):
        raise measure.MeasureError("a port admittance or bus capacitance is not finite")
    if np.any(np.abs(np.linalg.det(admittance)) == 0):
        raise measure.MeasureError("the ports' admittance matrix is singular")
    omega = 2 * math.pi * frequency[:, None, None]
    network = np.linalg.inv(admittance) - np.eye(4) / (1j * omega * port_farads)
    inner = np.linalg.inv(network)
    inductors = np.stack([np.diag(row) for row in inner[:, 2:, :2]])
    own = inner[:, 2:, 2:] + np.stack([np.diag(row) for row in inductors])
    own = own - 1j * omega * np.stack([np.diag(row) for row in bus_capacitance])
    return network[:, :2, :2], own


def held_admittance(frequency, ports, hold_henries=HOLD_HENRIES, port_farads=PORT_FARADS):
    """The driver's admittance matrix at its pins from the two ports' admittance, with each port's
    series capacitor and each hold inductor taken out, which is exact. A diagonal entry is the current
    into its pin for 1 V there with the other pin held, as a hold source at AC ground holds it."""
    ports = np.asarray(ports, dtype=complex)
    if ports.shape != (2, 2) or not np.all(np.isfinite(ports)) or not frequency > 0:
        raise measure.MeasureError("the ports need a finite 2 x 2 admittance at a positive frequency")
    if np.linalg.det(ports) == 0:
        raise measure.MeasureError("the ports' admittance matrix is singular")
    omega = 2 * math.pi * frequency
    network = np.linalg.inv(ports) - np.eye(2) / (1j * omega * port_farads)
    if np.linalg.det(network) == 0:
        raise measure.MeasureError("the pins' impedance matrix is singular")
    return np.linalg.inv(network) - np.eye(2) / (1j * omega * hold_henries)


def loaded_chords(point, high_pin, load_ohms=LOAD_OHMS):
    """Chord impedance and voltage of the pull-up on the high pin and of the pull-down on the low pin,
    with FFE off and the driver biased into the differential load alone."""
    if high_pin not in PINS:
        raise measure.MeasureError(f"no pin {high_pin!r}")
    low_pin = PINS[1 - PINS.index(high_pin)]
    high, low = point[f"v({high_pin})"], point[f"v({low_pin})"]
    current = (high - low) / load_ohms
    return {f"{high_pin}_pull_up": (chord_impedance(high, point["v(vdd)"], -current), point["v(vdd)"] - high),
            f"{low_pin}_pull_down": (chord_impedance(low, point["v(vss)"], current), low - point["v(vss)"])}


def swing_vppd(data_one, data_zero):
    """Differential swing from padp - padn with the data held at 1 and at 0."""
    if not (np.isfinite(data_one) and np.isfinite(data_zero)):
        raise measure.MeasureError("a pad level is not finite")
    if data_one <= 0 or data_zero >= 0:
        raise measure.MeasureError(f"padp - padn is {data_one:.4g} V at data 1 and {data_zero:.4g} V at data 0, "
                                   "so the pins are swapped or the data did not reach them")
    return data_one - data_zero


def boost_db(transition, steady):
    """Boost of the transition level over the steady level, both of one polarity."""
    if not (np.isfinite(transition) and np.isfinite(steady)) or transition <= 0 or steady <= 0:
        raise measure.MeasureError(f"levels {transition:.4g} V and {steady:.4g} V must both be positive")
    return 20 * math.log10(transition / steady)


def ideal_boost_db(pre, post, slices=slice_map.SLICES):
    """Boost of ideal linear slices: all slices over the main slices less the pre and post slices."""
    return 20 * math.log10(slices / (slices - 2 * (pre + post)))


# Run outputs

def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"result file {path} not found")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise measure.MeasureError(f"result file {path} holds no data row")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise measure.MeasureError(f"result file {path} is garbled") from None
    if data.ndim != 2 or data.shape[1] != len(rows[0]):
        raise measure.MeasureError(f"result file {path} has rows that do not match its {len(rows[0])} names")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"result file {path} holds a value that is not finite")
    return [name.lower() for name in rows[0]], data


def read_point(path, names):
    """Named values of one operating point written by wrdata."""
    header, data = read_rows(path)
    if data.shape[0] != 1:
        raise measure.MeasureError(f"result file {path} holds {data.shape[0]} rows, not one operating point")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise measure.MeasureError(f"result file {path} lacks {', '.join(missing)}")
    return {name: float(data[0, header.index(name.lower())]) for name in names}


def read_sweep(path, names):
    """Frequency and the named complex vectors of an AC sweep written by wrdata."""
    header, data = read_rows(path)
    if header[0] != "frequency" or len(header) % 2 != 1 or header[1::2] != header[2::2]:
        raise measure.MeasureError(f"result file {path} is not an AC table of complex vectors")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"result file {path} has a frequency that is not positive and rising")
    vectors = {}
    for name in names:
        if name.lower() not in header[1::2]:
            raise measure.MeasureError(f"result file {path} lacks {name}")
        column = 1 + 2 * header[1::2].index(name.lower())
        vectors[name] = data[:, column] + 1j * data[:, column + 1]
    return frequency, vectors


# Decks

def driver_ports(text, name):
    """Ports of a driver subcircuit in order."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise ValueError(f"no .subckt {name} line in the driver text")


def tap_state(main, pre, post):
    """Levels of the six tap lines, each complement line the inverse of its true line."""
    return {"pre": pre, "pre_b": 1 - pre, "main": main, "main_b": 1 - main, "post": post, "post_b": 1 - post}


DATA = {"data1": tap_state(1, 1, 1), "data0": tap_state(0, 0, 0)}


def static_inputs(taps, selects, pu_code, pd_code):
    """Tap lines, selects and codes, each from a bench source through its source resistance."""
    rails = {0: "low", 1: "high"}
    lines = ["* bench rails for the static inputs", "Vhigh high 0 {vdd}", "Vlow low 0 0", ""]

    # tap lines
    lines.append(f"* tap lines, one source a line, {SOURCE_OHMS} Ohm into each segment")
    for line in LINES:
        lines.append(f"Vtap_{line} tap_{line} 0 {'{vdd}' if taps[line] else '0'}")
        lines += [f"R{line}_s{segment} tap_{line} {line}_s{segment} {SOURCE_OHMS}"
                  for segment in range(slice_map.SEGMENTS)]

    # selects and codes
    lines += ["", "* slice selects"]
    for index, pair in enumerate(selects):
        lines += [f"Rsel{index}_{bit} sel{index}_{bit} {rails[level]} {SOURCE_OHMS}"
                  for bit, level in zip((1, 0), pair)]
    lines += ["", f"* pu_code {pu_code} and pd_code {pd_code}, MSB first"]
    for leg, code in (("pu", pu_code), ("pd", pd_code)):
        lines += [f"R{leg}_code{6 - index} {leg}_code{6 - index} {rails[bit]} {SOURCE_OHMS}"
                  for index, bit in enumerate(lane_deck.code_bits(code))]
    return lines


def bench_nets(selects):
    nets = {f"{line}_s{segment}" for line in LINES for segment in range(slice_map.SEGMENTS)}
    nets |= {f"sel{index}_{bit}" for index in range(len(selects)) for bit in (1, 0)}
    nets |= {f"{leg}_code{bit}" for leg in ("pu", "pd") for bit in range(lane_deck.CODE_BITS)}
    return nets | {"padp", "padn", "vdd", "vss"}


def deck_text(title, header, netlist, driver_file, driver_name, setting, load_lines, control_lines, saved,
              includes=(), options=()):
    """A deck with one driver instance, its static inputs, the pad load and the control lines.

    setting holds the tap state, the pre and post slice counts and the two codes.
    """
    taps, pre, post, pu_code, pd_code = setting
    selects = slice_map.tap_selects(pre, post)
    ports = driver_ports(Path(driver_file).read_text(), driver_name)
    if set(ports) != bench_nets(selects) or len(ports) != len(set(ports)):
        raise ValueError(f"the ports of {driver_name} are not the bench's tap lines, selects, codes, pads and rails")
    lines = [title, f".include {header}", f".include {netlist}", f".include {driver_file}"]
    lines += [f".include {path}" for path in includes] + [""]
    lines += ["* supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]
    lines += static_inputs(taps, selects, pu_code, pd_code) + [""]
    lines += [f"* {driver_name}", "Xdriver " + " ".join(ports) + f" {driver_name}", ""]
    lines += load_lines + [""]
    lines += [" ".join([".options klu", *options]), ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved)]
    lines += control_lines + ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def full_nodeset(text, groups, unset=()):
    """Nodeset lines for the full driver from the node voltages of the grouped one.

    text holds the .ic lines that wrnodev writes. Every node inside a group's instance is set on each
    slice of the group, and the other nodes as they are, but for the bench nodes named in unset.
    """
    slices = {f"xs{segment}_{tap}": range(first, first + count) for segment, tap, first, count in groups}
    lines, seen = [], set()
    for node, value in NODE_VOLTAGE.findall(text):
        if node.lower() in unset:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise measure.MeasureError(f"node {node} has no voltage: {value!r}") from None
        parts = node.lower().split(".", 2)
        if len(parts) == 3 and parts[0] == "xdriver":
            if parts[1] not in slices:
                raise measure.MeasureError(f"node {node} lies in no slice group")
            seen.add(parts[1])
            lines += [f".nodeset v(xdriver.xslice{index}.{parts[2]}) = {volts:.6g}" for index in slices[parts[1]]]
        else:
            lines.append(f".nodeset v({node.lower()}) = {volts:.6g}")
    missing = sorted(set(slices) - seen)
    if missing:
        raise measure.MeasureError(f"no node voltages for the slice groups {', '.join(missing)}")
    return lines


def run_deck(folder, name, text, outputs, env):
    """Write and run one deck in folder after clearing its old outputs. Return ngspice's CPU seconds."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    _, cpu_seconds, _ = lane_deck.run_ngspice(deck, env, RUN_TIMEOUT)
    for output in outputs:
        if not (folder / output).is_file():
            raise measure.MeasureError(f"{deck} wrote no {output}")
    return cpu_seconds


# The grouped seed's operating point only starts the full driver's iteration, so it may take a shunt of
# 100 MOhm from every node to ground, about 7 nA at the supply against the legs' milliamperes. At slow
# devices and 0 C, at codes 77 and 74 (found at ss_cold), gmin and source stepping both failed on the
# grouped driver with no shunt, and at data 0 with 10 GOhm; with 100 MOhm both data states took under 4 s.
# The full driver then solves with no shunt.
SEED_OPTIONS = ("rshunt=1e8",)


def run_state(folder, name, title, header, netlist, env, setting, load_lines, control_lines, saved, outputs,
              driver=(DRIVER, "driver"), unset=()):
    """Run one static state on the full driver, seeded by the grouped driver. Return the CPU seconds.

    From zero the full driver's operating point takes about 500 Newton iterations of gmin stepping
    (17 s at tt). The grouped driver is the same circuit with two to four slice instances in place of
    30, so its node voltages, set on every slice of each group, let the full driver converge in a few
    iterations. The nodeset only starts the iteration and leaves the full driver's own solution.
    """
    folder = Path(folder)
    _, pre, post, _, _ = setting

    # solve the grouped driver
    grouped = folder / f"{name}_grouped.sp"
    grouped.write_text("\n".join(driver_netlist.grouped(pre, post)))
    seed = deck_text(f"{title}, grouped seed", header, netlist, grouped, "driver_grouped", setting, load_lines,
                     ["op", f"wrnodev {name}_seed.ic"], ["padp", "padn"], options=SEED_OPTIONS)
    cpu_seconds = run_deck(folder, f"{name}_seed", seed, [f"{name}_seed.ic"], env)

    # set its voltages on the full driver
    nodeset = folder / f"{name}_nodeset.sp"
    lines = full_nodeset((folder / f"{name}_seed.ic").read_text(), slice_map.groups(pre, post), unset)
    nodeset.write_text("\n".join(["* operating point of the grouped driver on every slice"] + lines) + "\n")

    # run the full driver
    text = deck_text(title, header, netlist, *driver, setting, load_lines, control_lines, saved, [nodeset])
    return cpu_seconds + run_deck(folder, name, text, outputs, env)


# Measurements

def output_impedance(folder, header, netlist, env, pu_code, pd_code, driver=(DRIVER, "driver")):
    """Small-signal and chord impedance of the pull-up and pull-down of both pins, FFE off.

    Each pin is held by a bench source at its operating point into 100 Ohm differential (3/4 VDD
    high, VDD/4 low). The figure is the small-signal impedance, because a reflection at the pad sees
    the slope of the leg's curve at that point. The chord (VDD/4 over the leg current) is what the
    replica legs are trimmed to and is reported beside it. driver holds the file and the subcircuit
    of the 30-slice driver, whose slice instances keep the IP's names.
    """
    folder = Path(folder)
    sources = {"padp": "vhold_p", "padn": "vhold_n"}
    high_pin = {"data1": "padp", "data0": "padn"}
    small, chord, points, cpu_seconds = {}, {}, {}, 0.0
    for state, taps in DATA.items():
        name = f"impedance_{state}"
        level = {pin: 0.75 if pin == high_pin[state] else 0.25 for pin in sources}
        load = [f"* pins held at their operating points through {HOLD_HENRIES:g} H, an open circuit at "
                f"{IMPEDANCE_FREQUENCY / 1e6:g} MHz, each with its S-parameter port behind its capacitor"]
        for number, (pin, source) in enumerate(sources.items(), start=1):
            load += [f"{source} hold_{pin} 0 dc {{{level[pin]}*vdd}}", f"Lhold_{pin} hold_{pin} {pin} {HOLD_HENRIES:g}",
                     f"Cport_{pin} {pin} port_{pin} {PORT_FARADS:g}",
                     f"Vport_{pin} port_{pin} 0 dc 0 ac 1 portnum {number} z0 {PORT_OHMS}"]
        load += ["* keep the sweep's operating point", ".options keepopinfo"]

        # Leave the hold inductors' nodes out of the seed's node voltages. KLU holds no diagonal term at
        # a node between a source and an inductor, where a nodeset stops the run, and a nodeset on an
        # inductor's node can leave the full driver at a wrong point (design notes). The hold sets the
        # pins exactly at DC.
        holds = [f"hold_{pin}" for pin in sources] + list(sources)

        # both ports in one sweep on one operating point, then the operating point
        admittances = ["y_1_1", "y_1_2", "y_2_1", "y_2_2"]
        control = [f"sp lin 1 {IMPEDANCE_FREQUENCY:g} {IMPEDANCE_FREQUENCY:g}",
                   f"wrdata {name}_sp.txt " + " ".join(admittances), "setplot op1",
                   f"wrdata {name}_op.txt v(vdd) v(vss) v(padp) v(padn) i(vhold_p) i(vhold_n)"]
        outputs = [f"{name}_sp.txt", f"{name}_op.txt"]
        cpu_seconds += run_state(folder, name, f"notch-relay driver impedance at {state}, pu_code {pu_code} "
                                 f"pd_code {pd_code}", header, netlist, env,
                                 (taps, 0, 0, pu_code, pd_code), load, control, ["all"], outputs, driver,
                                 holds)

        # The hold source's branch current flows from the pin into the source, so the current into
        # the pin is its negative.
        point = read_point(folder / f"{name}_op.txt",
                           ["v(vdd)", "v(vss)", "v(padp)", "v(padn)", "i(vhold_p)", "i(vhold_n)"])
        points[state] = point
        frequency, vectors = read_sweep(folder / f"{name}_sp.txt", admittances)
        if frequency.size != 1 or abs(frequency[0] / IMPEDANCE_FREQUENCY - 1) > 1e-6:
            raise measure.MeasureError(f"the {state} sweep is not one point at {IMPEDANCE_FREQUENCY:g} Hz")
        ports = np.array([[vectors[f"y_{row}_{column}"][0] for column in (1, 2)] for row in (1, 2)])
        held = held_admittance(frequency[0], ports)
        for index, (pin, source) in enumerate(sources.items()):
            leg = "pull_up" if pin == high_pin[state] else "pull_down"
            rail = point["v(vdd)"] if leg == "pull_up" else point["v(vss)"]
            chord[f"{pin}_{leg}"] = chord_impedance(point[f"v({pin})"], rail, -point[f"i({source})"])
            small[f"{pin}_{leg}"] = small_signal_impedance(1.0, held[index, index])

    worst, value = farthest_from(small)
    return {"zout_ohm": value, "worst": worst, "small_signal_ohm": small, "chord_ohm": chord,
            "operating_points": points, "cpu_seconds": cpu_seconds}


def loaded_levels(folder, name, title, header, netlist, env, states, pre, post, pu_code, pd_code):
    """padp and padn of each tap state into 100 Ohm differential."""
    load = [f"* {LOAD_OHMS} Ohm differential load", f"Rload padp padn {LOAD_OHMS}"]
    levels, cpu_seconds = {}, 0.0
    for state, taps in states.items():
        output = f"{name}_{state}.txt"
        cpu_seconds += run_state(folder, f"{name}_{state}", f"{title} at {state}", header, netlist, env,
                                 (taps, pre, post, pu_code, pd_code), load,
                                 ["op", f"wrdata {output} v(padp) v(padn)"], ["padp", "padn"], [output])
        levels[state] = read_point(Path(folder) / output, ["v(padp)", "v(padn)"])
    return levels, cpu_seconds


def boost(folder, header, netlist, env, pu_code, pd_code, pre=BOOST_PRE, post=BOOST_POST, steady_v=None):
    """Pre and post boost into 100 Ohm: the transition level over the steady level at data 1.

    At the transition the pre and post lines are 0 against main 1, so every slice drives padp high.
    In the steady state all three lines are 1, and the pre and post slices pull against main. A
    steady level already measured at the same setting and codes can be given as steady_v.
    """
    states = {"transition": tap_state(1, 0, 0)}
    if steady_v is None:
        states["steady"] = tap_state(1, 1, 1)
    levels, cpu_seconds = loaded_levels(folder, "boost", f"notch-relay driver boost at pre {pre} post {post}, "
                                        f"pu_code {pu_code} pd_code {pd_code}", header, netlist, env, states,
                                        pre, post, pu_code, pd_code)
    differential = {state: level["v(padp)"] - level["v(padn)"] for state, level in levels.items()}
    transition = differential["transition"]
    steady = differential["steady"] if steady_v is None else steady_v
    return {"boost_db": boost_db(transition, steady), "transition_v": transition, "steady_v": steady,
            "ideal_db": ideal_boost_db(pre, post), "pads_v": levels, "cpu_seconds": cpu_seconds}


# Driver states

def state_settings(chosen=None):
    """FFE settings that the lane uses, by name: off, the model's choice when given, and the largest."""
    settings = {"ffe_off": (0, 0)}
    if chosen is not None:
        chosen = tuple(int(value) for value in chosen)
        slice_map.check_setting(*chosen)
        settings["ffe_chosen"] = chosen
    settings[f"ffe_pre{BOOST_PRE}_post{BOOST_POST}"] = (BOOST_PRE, BOOST_POST)
    return settings


def driver_states(folder, header, netlist, env, pu_code, pd_code, settings, driver=(DRIVER, "driver")):
    """Operating point, pin admittance and the driver's own admittance of every setting with the data
    held at 1 and at 0.

    Each state is biased into the 100 Ohm differential load with the channel's pad capacitor on each
    pin. One S-parameter sweep from 10 MHz to 12.5 GHz at the pins and the pad buses gives the pins'
    impedance matrix, and the load's admittance is taken out of its inverse, which is exact for the
    linearised circuit. The same sweep gives the driver's own admittance on its side of the pin
    inductors. Settings that repeat one another are run once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    capacitance = pad_capacitance(CHANNEL.read_text())
    load = [f"* {LOAD_OHMS} Ohm differential load and the channel's near-end pads, which never scale",
            f"Rload padp padn {LOAD_OHMS}", f"Cpad_p padp 0 {capacitance:g}", f"Cpad_n padn 0 {capacitance:g}",
            "* S-parameter ports, each behind its capacitor"]
    for number, (port, node) in enumerate(PORTS, start=1):
        load += [f"Cport_{port} {node} port_{port} {PORT_FARADS:g}",
                 f"Vport_{port} port_{port} 0 dc 0 ac 1 portnum {number} z0 {PORT_OHMS}"]
    load += ["* keep the sweep's operating point", ".options keepopinfo"]
    buses = [f"cbus_{pin}" for pin in PINS]

    # each distinct state once, STATE_WORKERS at a time
    names = {}
    for setting_name, (pre, post) in settings.items():
        for data in DATA:
            names.setdefault((pre, post, data), []).append(f"{setting_name}_{data}")

    def measure_state(key):
        pre, post, data = key
        name = f"state_pre{pre}_post{post}_{data}"

        # sweep the four ports, then write the operating point
        control = [f"sp lin {SWEEP_POINTS} {IMPEDANCE_FREQUENCY:g} {BAND_HIGH:g}"]
        control += [BUS_CAPACITANCE.format(pad=pin) for pin in PINS]
        control += [f"wrdata {name}_sp.txt " + " ".join(PORT_ADMITTANCES + buses),
                    "setplot op1", f"wrdata {name}_op.txt v(vdd) v(vss) v(padp) v(padn)"]
        outputs = [f"{name}_sp.txt", f"{name}_op.txt"]
        seconds = run_state(folder, name, f"notch-relay driver at pre {pre} post {post}, {data}, "
                            f"pu_code {pu_code} pd_code {pd_code}", header, netlist, env,
                            (DATA[data], pre, post, pu_code, pd_code), load, control, ["all"], outputs, driver)

        # form the pins' admittance and the driver's own from the ports
        frequency, vectors = read_sweep(folder / f"{name}_sp.txt", PORT_ADMITTANCES + buses)
        ports = np.stack([vectors[item] for item in PORT_ADMITTANCES], axis=-1).reshape(frequency.size, 4, 4)
        network, own = port_networks(frequency, ports, np.stack([vectors[bus].real for bus in buses], axis=-1))
        point = read_point(folder / f"{name}_op.txt", ["v(vdd)", "v(vss)", "v(padp)", "v(padn)"])
        return seconds, {"setting": (pre, post), "data": data, "point": point, "frequency": frequency,
                         "admittance": driver_admittance(network), "own_admittance": own}

    with ThreadPoolExecutor(max_workers=STATE_WORKERS) as pool:
        results = dict(zip(names, pool.map(measure_state, names)))
    states = {state: results[key][1] for key, labels in names.items() for state in labels}
    cpu_seconds = sum(seconds for seconds, _ in results.values())
    return {"states": states, "pad_capacitance_f": capacitance, "cpu_seconds": cpu_seconds}


def state_figures(states):
    """Impedance and return loss of every state, and the worst of each.

    zout is the small-signal impedance of each pin at 10 MHz, the worst the farthest from 50 Ohm.
    The return loss is the lowest from 0.1 to 12.5 GHz.
    """
    if not states:
        raise measure.MeasureError("no driver state to measure")
    zout, loss = {}, {}
    for state, item in states.items():
        zout[state] = pin_impedances(item["frequency"], item["admittance"])
        curve = return_loss_db(differential_reflection(item["admittance"]))
        loss[state] = worst_in_band(item["frequency"], curve)

    # worst of every state and pin
    zout_at, zout_value = farthest_from({(state, pin): value for state, pins in zout.items()
                                         for pin, value in pins.items()})
    loss_state, _ = lowest({state: value for state, (value, _) in loss.items()})
    return {"zout_ohm": zout_value, "zout_at": zout_at, "zout_by_state": zout,
            "return_loss_db": loss[loss_state][0], "return_loss_frequency_hz": loss[loss_state][1],
            "return_loss_state": loss_state, "return_loss_by_state": loss}


def capacitance_figures(states):
    """The driver's own capacitance at each pin of every state, and the highest."""
    if not states:
        raise measure.MeasureError("no driver state to measure")
    capacitance = {state: driver_capacitance(item["frequency"], item["own_admittance"])
                   for state, item in states.items()}
    capacitance_at, capacitance_value = highest({(state, pin): value for state, pins in capacitance.items()
                                                 for pin, value in pins.items()})
    return {"pad_capacitance_f": capacitance_value, "pad_capacitance_at": capacitance_at,
            "pad_capacitance_by_state": capacitance}


# Command line

def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_all(folder, corner, header, netlist, env, pu_code, pd_code, chosen=None, model_gains=None):
    """Every driver state the lane uses, then the boost, printing progress and figures.

    chosen is the model's FFE setting (pre, post), and model_gains holds the model's figures to print
    beside the boost. Returns the figures, the FFE-off chords and the total CPU seconds.
    """
    prefix = f"driver {corner}"
    settings = state_settings(chosen)
    named = ", ".join(f"{name} (pre {pre} post {post})" for name, (pre, post) in settings.items())
    print(f"{prefix}: full 30-slice driver, pu_code {pu_code}, pd_code {pd_code}, in {folder}", flush=True)
    print(f"{prefix}: states {named}, each at data 1 and data 0 into {LOAD_OHMS} Ohm", flush=True)
    if chosen is None:
        print(f"{prefix}: no chosen FFE setting was given, so it is not measured", flush=True)

    # every state into the load
    measured = driver_states(folder, header, netlist, env, pu_code, pd_code, settings)
    states, pad = measured["states"], measured["pad_capacitance_f"]
    figures = state_figures(states)
    print(f"{prefix}: {len(states)} states done in {measured['cpu_seconds']:.1f} CPU s", flush=True)

    # the driver's side of the pin inductors, at FFE off
    figures |= capacitance_figures({name: state for name, state in states.items() if name.startswith("ffe_off_")})

    # impedance
    state, pin = figures["zout_at"]
    print(f"{prefix}: small-signal zout at {IMPEDANCE_FREQUENCY / 1e6:g} MHz, farthest from {TARGET_OHMS} Ohm at "
          f"{state} on {pin}", flush=True)
    report("zout_ohm", figures["zout_ohm"])
    for state, pins in figures["zout_by_state"].items():
        report(f"zout_{state}_ohm", farthest_from(pins)[1])
        for pin, value in pins.items():
            report(f"zout_{state}_{pin}_ohm", value)

    # chords of the legs at FFE off
    chords = {}
    for data, high_pin in (("data1", "padp"), ("data0", "padn")):
        chords |= loaded_chords(states[f"ffe_off_{data}"]["point"], high_pin)
    print(f"{prefix}: chord of each leg at FFE off into {LOAD_OHMS} Ohm, with the voltage across the leg", flush=True)
    for leg, (ohms, volts) in chords.items():
        report(f"zout_chord_{leg}_ohm", ohms)
        report(f"zout_chord_{leg}_v", volts)

    # return loss
    print(f"{prefix}: return loss lowest at {figures['return_loss_state']}, "
          f"{figures['return_loss_frequency_hz'] / 1e9:g} GHz, with {pad * 1e15:g} fF pads", flush=True)
    report("return_loss_db", figures["return_loss_db"])
    report("return_loss_frequency_ghz", figures["return_loss_frequency_hz"] / 1e9)
    for state, (value, _) in figures["return_loss_by_state"].items():
        report(f"return_loss_{state}_db", value)

    # the driver's own capacitance
    state, pin = figures["pad_capacitance_at"]
    print(f"{prefix}: driver capacitance at {BAND_HIGH / 1e9:g} GHz on the driver's side of the pin inductor, "
          f"beside the {pad * 1e15:g} fF pad, highest at {state} on {pin}", flush=True)
    report("pad_capacitance_ff", figures["pad_capacitance_f"] * 1e15)
    for state, pins in figures["pad_capacitance_by_state"].items():
        for pin, value in pins.items():
            report(f"pad_capacitance_{state}_{pin}_ff", value * 1e15)

    # swing from the FFE-off states
    levels = {data: states[f"ffe_off_{data}"]["point"] for data in DATA}
    differential = {data: level["v(padp)"] - level["v(padn)"] for data, level in levels.items()}
    swing = swing_vppd(differential["data1"], differential["data0"])
    report("swing_vppd", swing)
    for data, level in levels.items():
        report(f"swing_{data}_padp_v", level["v(padp)"])
        report(f"swing_{data}_padn_v", level["v(padn)"])

    # boost, its steady level from the pre 4 post 8 state at data 1
    steady = states[f"ffe_pre{BOOST_PRE}_post{BOOST_POST}_data1"]["point"]
    result = boost(folder, header, netlist, env, pu_code, pd_code, steady_v=steady["v(padp)"] - steady["v(padn)"])
    print(f"{prefix}: boost at pre {BOOST_PRE} post {BOOST_POST} done in {result['cpu_seconds']:.1f} CPU s; "
          f"boost_db is the transition level (pre and post lines 0, main 1) over the steady level (all lines 1), "
          f"both static into {LOAD_OHMS} Ohm, {result['ideal_db']:.2f} dB for ideal slices", flush=True)
    report("boost_db", result["boost_db"])
    report("boost_transition_v", result["transition_v"])
    report("boost_steady_v", result["steady_v"])
    if model_gains:
        print(f"{prefix}: the model's Nyquist-over-DC gain of the pad response, built from the FFE-off "
              "word-to-pad run and taken against a flat one-UI pulse, so an ideal driver reads the taps' gain",
              flush=True)
        for name, value in model_gains.items():
            report(name, value)

    cpu_seconds = measured["cpu_seconds"] + result["cpu_seconds"]
    return figures | {"chords": chords, "swing_vppd": swing, "boost_db": result["boost_db"],
                      "cpu_seconds": cpu_seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the full driver's impedance, return loss, capacitance, "
                                                 "swing and boost.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice_env.corners()))
    parser.add_argument("--pu-code", type=int, required=True, help="pull-up code, 0 to 127")
    parser.add_argument("--pd-code", type=int, required=True, help="pull-down code, 0 to 127")
    parser.add_argument("--pre", type=int, help="pre slices of the chosen FFE setting, with --post")
    parser.add_argument("--post", type=int, help="post slices of the chosen FFE setting, with --pre")
    args = parser.parse_args(argv)
    for code in (args.pu_code, args.pd_code):
        if not 0 <= code < 2 ** lane_deck.CODE_BITS:
            parser.error(f"code {code} does not fit in {lane_deck.CODE_BITS} bits")
    if (args.pre is None) != (args.post is None):
        parser.error("give --pre and --post together")
    chosen = None if args.pre is None else (args.pre, args.post)
    if chosen is not None:
        try:
            slice_map.check_setting(*chosen)
        except ValueError as failure:
            parser.error(str(failure))

    # Under signoff the corner and folder come from the environment
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = os.environ["SIGNOFF_CORNER"] if under_signoff else args.corner
    if under_signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = spice_env.ROOT / "build" / "runs" / f"driver_{corner}_pu{args.pu_code}_pd{args.pd_code}"

        # spice_env.environment writes its header for the corner in SIGNOFF_CORNER
        os.environ["SIGNOFF_CORNER"] = corner

    # run every state and the boost
    try:
        header, netlist, _, env = spice_env.environment(folder)
        result = run_all(folder, corner, header, netlist, env, args.pu_code, args.pd_code, chosen)
    except (RuntimeError, OSError, ValueError, subprocess.SubprocessError) as failure:
        print(f"driver {corner} failed: {failure}", file=sys.stderr, flush=True)
        return 1
    report("cpu_seconds", result["cpu_seconds"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
