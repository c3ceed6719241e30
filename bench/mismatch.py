"""Mismatch bench"""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path
from time import monotonic

import numpy as np

from bench import calibration, driver_bench, lane_deck, link_setup, measure, run_cost, spice_env, tap_path
from bench.logic import REPEATS, reference
from bench.logic import calibrate as logic_calibration
from model import slice_map
from model.calibration import CODES, R_MIDDLE, RREF, Replicas
from spice.generate import driver as driver_netlist

ROOT = spice_env.ROOT
CALIBRATION_LEVEL = ROOT / "spice" / "calibration.sp"
RECORD = ROOT / "doc" / "runs" / "mismatch.csv"
ROW = "zout_mismatch"

# Threshold offset of every FinFET, one draw a device
SIGMA_V = 10e-3

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
WORKERS = 2  # seeds run side by side

# Each corner draws its own offsets from its own stream
CORNER_STREAMS = {"tt": 7301, "ss_hot": 7302, "ss_cold": 7303, "ff_hot": 7304, "ff_cold": 7305}

# Comparator offset by successive approximation: the first decision is taken at a - b = 0, and each
# decision moves a - b against itself by half the step before, from OFFSET_SPAN_MV / 2. Eight
# decisions reach +-31.75 mV, more than 6 sigma of the offset that the input pair is sized for, and
# leave the threshold between two inputs 0.25 mV apart.
OFFSET_SPAN_MV = 32.0
OFFSET_CLOCKS = 8
OFFSET_PERIOD = calibration.CYCLE
OFFSET_START = calibration.CYCLE
UPDATE_WINDOW = (0.6, 0.75)
SUM_FARADS = 1e-12
SUM_AMPS_PER_VOLT = 1e-3

# The clock carries 1 ps points through the latch's regeneration after each rise, because the run stops
# on a time step at the edge without them, and a 2 ps grid flipped a decision near the threshold for
# three of eight seeds at ff_cold. The latch resolves within 83 ps of the rise at every corner, so the
# points stop at 100 ps rather than the level's 150 ps.
OFFSET_FINE_WINDOW = 100e-12

# Replica staircase through the level, each code held 0.25 ns and read 10 ps before the next code's
# edge begins. The run starts from the operating point, so the references hold their DC values
# throughout, and are read over the last 4 ns of the first run.
CODE_HOLD = 0.25e-9
CODE_SAMPLE = 0.94
CODE_EDGE = 10e-12
REFERENCE_WINDOW = 4e-9

# Codes of the staircase. The first run holds both ends and every code that the search tries in its
# first four steps (8k + 7), which places each edge within eight codes. From the first run's legs,
# filled in between, the search in Python predicts its edges, and the second run holds every code that
# a search can try when each edge lies within EDGE_MARGIN codes of its prediction, with the pull-up
# codes within EDGE_MARGIN of the predicted pull-up code. A seed whose search then reads a code that
# neither run held fails.
FIRST_RUN_CODES = (0,) + tuple(range(7, CODES, 8))
EDGE_MARGIN = 4

# Maximum steps of the staircase. A run that stops on a time step is repeated once at the finer step,
# which carried a broken level (replica B's pull-down on the pull-up code) through at ss_cold.
STAIRCASE_STEPS = (20e-12, 5e-12)
TIME_STEP_FAILURE = re.compile(r"timestep too small", re.I)

# Tap path at the corner's nominal codes and the tap path's FFE setting. Started from zero, the drive nodes
# carry the pattern 0.56 ns in at tt and 0.60 ns at ss_cold, so they are judged from 0.64 ns over ten
# UI of a period-7 pattern, which holds isolated one-UI pulses of both polarities and crosses often
# enough for the UI grid.
SKEW_PATTERN = (0, 1, 0, 1, 1, 0, 1)
SKEW_START = 0.64e-9
SKEW_UI = 10
SKEW_STOP = SKEW_START + (SKEW_UI + 1) * tap_path.UI

# Each edge direction's skew came within 0.02 ps of that at the tap path's 1 ps step, at 0.55 of the
# CPU time.
SKEW_MAX_STEP = 2.5e-12
LEAST_EDGES = 2
LEAST_PULSES = 2

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
DEVICE = re.compile(r"^\s*n", re.I)
INSTANCE = re.compile(r"^\s*x", re.I)
DELVTRAND = re.compile(r"\bdelvtrand\s*=", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
UNKNOWN_COMMIT = "unknown"
CORNER_LINE = re.compile(r"^mismatch (\S+): (python3 -m bench\.mismatch\b.*?) at commit (\S+) in (\S+), seeds ")


class MismatchError(measure.MeasureError):
    pass


# Subcircuit text

def subcircuits(text):
    """Physical lines of every subcircuit in text, by name, from .subckt to .ends."""
    found, current, name = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        start = SUBCKT.match(line)
        if start:
            if current is not None:
                raise MismatchError(f"line {number}: .subckt {start.group(1)} inside .subckt {name}")
            name, current = start.group(1), [line]
            if name in found:
                raise MismatchError(f"line {number}: a second .subckt {name}")
        elif current is not None:
            current.append(line)
            if ENDS.match(line):
                found[name], current = current, None
        elif ENDS.match(line):
            raise MismatchError(f"line {number}: .ends outside a subcircuit")
    if current is not None:
        raise MismatchError(f".subckt {name} has no .ends")
    return found


def statements(lines):
    """Physical lines grouped into statements, each a first line and its + continuations."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def device_count(lines):
    return sum(1 for statement in statements(lines) if DEVICE.match(statement[0]))


def renamed(statement, new_name):
    """A .subckt or .ends statement with its subcircuit renamed."""
    start = SUBCKT.match(statement[0])
    if start:
        return [statement[0][:start.start(1)] + new_name + statement[0][start.end(1):]] + statement[1:]
    return [f".ends {new_name}"]


def check_frame(grouped):
    body = [statement for statement in grouped if statement[0].strip() and not statement[0].lstrip().startswith("*")]
    if not body or not SUBCKT.match(body[0][0]) or not ENDS.match(body[-1][0]):
        raise MismatchError("a subcircuit must run from .subckt to .ends")
    if sum(1 for statement in body if SUBCKT.match(statement[0])) != 1:
        raise MismatchError("a subcircuit text must hold exactly one .subckt")


def offset_copy(lines, new_name, offsets):
    """A subcircuit renamed to new_name with delvtrand = offsets[k] volts on its k-th FinFET."""
    grouped = statements(lines)
    check_frame(grouped)
    offsets = [float(value) for value in offsets]
    count = device_count(lines)
    if len(offsets) != count:
        raise MismatchError(f"{count} devices for {len(offsets)} offsets")
    if not all(np.isfinite(offsets)):
        raise MismatchError("an offset is not finite")

    # append one offset to each device statement
    written, index = [], 0
    for statement in grouped:
        if SUBCKT.match(statement[0]) or ENDS.match(statement[0]):
            statement = renamed(statement, new_name)
        elif DEVICE.match(statement[0]):
            if any(DELVTRAND.search(line) for line in statement):
                raise MismatchError(f"{statement[0].split()[0]} already carries delvtrand")
            statement = statement[:-1] + [f"{statement[-1].rstrip()} delvtrand={offsets[index]:.6g}"]
            index += 1
        written += statement
    return written


def instance_cell(statement):
    """Subcircuit of an X statement: its last word that is no parameter."""
    words = " ".join(line.lstrip("+") for line in statement).split()
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise MismatchError(f"instance {words[0]} names no subcircuit")
    return names[-1]


def level_copy(lines, new_name, rename):
    """A SPICE level renamed to new_name, the subcircuit of each X statement replaced by
    rename(instance, cell)."""
    grouped = statements(lines)
    check_frame(grouped)
    written = []
    for statement in grouped:
        if SUBCKT.match(statement[0]) or ENDS.match(statement[0]):
            statement = renamed(statement, new_name)
        elif INSTANCE.match(statement[0]):
            instance, cell = statement[0].split()[0], instance_cell(statement)
            word = re.compile(rf"(?<!\S){re.escape(cell)}(?!\S)")
            last = max(index for index, line in enumerate(statement) if word.search(line))
            found = list(word.finditer(statement[last]))[-1]
            line = statement[last]
            statement = (statement[:last] + [line[:found.start()] + rename(instance, cell) + line[found.end():]]
                         + statement[last + 1:])
        written += statement
    return written


def draw(corner, seed, path, count, sigma=SIGMA_V):
    """Offsets of one instance's devices, from a stream fixed by corner, seed and instance path."""
    if corner not in CORNER_STREAMS:
        raise MismatchError(f"no offset stream for corner {corner}")
    stream = np.random.default_rng([CORNER_STREAMS[corner], seed, *path.encode()])
    return sigma * stream.standard_normal(count)


class SeedCells:
    """Copies of leaf cells and SPICE levels, each instance with its own offsets for one seed."""

    def __init__(self, corner, seed, leaf):
        self.corner, self.seed, self.leaf = corner, seed, leaf
        self.lines, self.names, self.copies, self.devices = [], set(), {}, 0

    def suffix(self):
        return f"seed{self.seed}"

    def add(self, lines, name):
        if name in self.names:
            raise MismatchError(f"two subcircuits named {name}")
        self.names.add(name)
        self.lines += lines + [""]

    def copy(self, cell, path):
        """Name of the copy of a leaf cell for the instance at path, written once."""
        if cell not in self.leaf:
            raise MismatchError(f"no leaf cell {cell} in the netlist")
        if path in self.copies:
            return self.copies[path]
        name = f"{cell}_{self.suffix()}_{path.replace('.', '_')}"
        count = device_count(self.leaf[cell])
        self.add(offset_copy(self.leaf[cell], name, draw(self.corner, self.seed, path, count)), name)
        self.copies[path] = name
        self.devices += count
        return name

    def level(self, lines, name, prefix):
        """Name of a copy of a SPICE level whose every leaf instance gets its own copy."""
        new_name = f"{name}_{self.suffix()}"

        def rename(instance, cell):
            if cell not in self.leaf:
                return cell
            return self.copy(cell, f"{prefix}.{instance.lower()}")

        self.add(level_copy(lines, new_name, rename), new_name)
        return new_name

    def write(self, path, title):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join([f"* {title}"] + self.lines) + "\n")
        return path


# Figures

def least_margin(values, low, high):
    """Name and value of the entry with the least margin to either limit; a value outside has a
    negative margin."""
    if not values:
        raise MismatchError("no values to pick from")
    if not all(np.isfinite(list(values.values()))):
        raise MismatchError(f"a value is not finite: {values}")
    if not low < high:
        raise MismatchError(f"limits {low} and {high} are not in order")
    name = min(values, key=lambda key: min(values[key] - low, high - values[key]))
    return name, values[name]


def sigma(values):
    """Sample standard deviation, from two finite values at least."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise MismatchError(f"a sigma needs two values at least, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MismatchError("a value is not finite")
    return float(np.std(values, ddof=1))


def largest(values):
    """The value of largest size, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def edge_skews(time, true, complement, level, start, stop, least=LEAST_EDGES):
    """Mean skew of the rising and of the falling crossings of true against the nearest opposite
    crossing of complement, each within half a UI.

    The two directions are kept apart, because their skews often differ in sign, and the larger of
    two near-equal values would jump between them from one run to the next.
    """
    means = []
    for direction in (1, -1):
        edges = measure.crossings(time, np.asarray(true), level, direction)
        edges = edges[(edges >= start) & (edges <= stop)]
        others = measure.crossings(time, np.asarray(complement), level, -direction)
        if edges.size < least:
            raise MismatchError(f"only {edges.size} {'rising' if direction > 0 else 'falling'} crossings "
                                f"between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        if others.size == 0:
            raise MismatchError("the complement never crosses")
        skews = []
        for edge in edges:
            nearest = others[np.argmin(np.abs(others - edge))]
            if abs(nearest - edge) > tap_path.UI / 2:
                raise MismatchError(f"a crossing at {edge * 1e9:.4f} ns has no opposite crossing within half a UI")
            skews.append(edge - nearest)
        means.append(float(np.mean(skews)))
    return tuple(means)


def narrowest_one_ui(time, values, level, start, stop, least=LEAST_PULSES):
    """Narrowest one-UI pulse, from least high and least low pulses at least."""
    found = tap_path.one_ui_pulses(np.asarray(time), np.asarray(values), level, start, stop)
    for polarity, name in ((1.0, "high"), (0.0, "low")):
        count = int(np.count_nonzero(found[:, 2] == polarity))
        if count < least:
            raise MismatchError(f"only {count} {name} one-UI pulses between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[:, 1].min())


def rising_values(values):
    """A leg's conductances in code order, with each that does not rise above the one below set one
    part in 1e9 above it. Returns the values and the number set.

    The model takes only rising tables. A leg that ignores its code then reaches the logic as the
    flat leg it is, and the logic reports its failure.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MismatchError("a leg needs two positive conductances at least")
    rising, raised = values.copy(), 0
    for index in range(1, rising.size):
        if rising[index] <= rising[index - 1]:
            rising[index] = rising[index - 1] * (1 + 1e-9)
            raised += 1
    return rising, raised


def leg_conductances(columns, vdd, r_middle):
    """Chord conductance of replica A's pull-up, replica B's pull-up and replica B's pull-down at
    every step of a staircase, each with a quarter supply across it.

    Replica B's current is split between its held node and its 1.5 kOhm resistor, whose current
    comes from the held node and the midpoint.
    """
    quarter = 0.25 * vdd
    upper = (columns["v(xcal.b_top)"] - columns["v(xcal.node_b)"]) / r_middle
    lower = (columns["v(xcal.node_b)"] - columns["v(xcal.b_bottom)"]) / r_middle
    legs = {"replica_a": columns["i(vhold_a)"] / quarter,
            "replica_b_up": (columns["i(vhold_top)"] + upper) / quarter,
            "replica_b_down": (lower - columns["i(vhold_bottom)"]) / quarter}
    for name, values in legs.items():
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MismatchError(f"{name} holds a conductance that is not positive")
    return legs


# Codes of the staircase

def search_trials(edge):
    """Codes that the search tries, in order, when the lowest code that reaches is edge."""
    low, high, trials = 0, CODES - 1, []
    while high - low > 1:
        trial = (low + high) // 2
        trials.append(trial)
        if trial >= edge:
            high = trial
        else:
            low = trial
    return trials


def around(code, margin=EDGE_MARGIN):
    return range(max(code - margin, 0), min(code + margin, CODES - 1) + 1)


def reachable_codes(edges, found=None, margin=EDGE_MARGIN):
    """Codes of one leg that the search reads when each edge lies within margin of edges: both ends,
    every code tried on the way, and the codes within margin of the found code."""
    codes = {0, CODES - 1}
    for edge in edges:
        for shifted in around(edge, margin):
            codes.update(search_trials(shifted))
    if found is not None:
        codes.update(around(found, margin))
    return codes


def padded(codes, count, centre, taken=()):
    """codes with the codes nearest centre added, but for those taken, until it holds count."""
    codes = set(codes)
    spare = sorted(set(range(CODES)) - codes - set(taken), key=lambda code: (abs(code - centre), code))
    if len(codes) > count or len(codes) + len(spare) < count:
        raise MismatchError(f"{len(codes)} codes can't be filled to {count}")
    return codes | set(spare[:count - len(codes)])


def step_codes(pull_up, pull_down, centres, taken=FIRST_RUN_CODES):
    """Codes of each step of a staircase run: the pull-up codes rising and the pull-down codes
    falling, the shorter list filled with the nearest codes to its centre that are not taken."""
    count = max(len(pull_up), len(pull_down))
    pull_up = sorted(padded(pull_up, count, centres[0], taken))
    pull_down = sorted(padded(pull_down, count, centres[1], taken), reverse=True)
    return pull_up, pull_down


def measured_legs(legs, pu_codes, pd_codes):
    """Each leg's conductance by code from one run's steps: both pull-ups at the pull-up codes, the
    pull-down at the pull-down codes."""
    for name, values in legs.items():
        if len(values) != len(pu_codes) or len(pd_codes) != len(pu_codes):
            raise MismatchError(f"{name} has {len(values)} steps for {len(pu_codes)} and {len(pd_codes)} codes")
    return {name: dict(zip(pd_codes if name == "replica_b_down" else pu_codes, map(float, values)))
            for name, values in legs.items()}


def merged(*runs):
    """Legs measured over several runs, each code once."""
    legs = {}
    for run in runs:
        for name, values in run.items():
            both = set(legs.setdefault(name, {})) & set(values)
            if both:
                raise MismatchError(f"{name} code {min(both)} was held in two runs")
            legs[name].update(values)
    return legs


def filled_tables(legs):
    """Tables of every code from the codes held, linear in between, and the number of held codes of
    each leg that do not rise above the held code below, which are set one part in 1e9 above it.

    Codes between the held ones only fill the model's tables, and the search must never read them.
    """
    tables, raised = {}, {}
    for name, values in legs.items():
        codes = sorted(values)
        if not codes or codes[0] != 0 or codes[-1] != CODES - 1:
            raise MismatchError(f"{name} lacks an end code")
        held = [values[code] for code in codes]

        # replica B's pull-up is read at the pull-up code alone, as it was measured
        if name == "replica_b_up":
            if not np.all(np.isfinite(held)) or min(held) <= 0:
                raise MismatchError(f"{name} holds a conductance that is not positive")
        else:
            held, raised[name] = rising_values(held)
        tables[name] = np.interp(np.arange(CODES), codes, held)
    return tables, raised


def corner_vdd(corner):
    value = os.environ.get("SIGNOFF_VDD")
    return float(value) if value else float(spice_env.corners()[corner]["vdd"])


def spec_limits(row=ROW):
    with open(spice_env.LIMITS, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    if row not in specs:
        raise MismatchError(f"no row {row} in {spice_env.LIMITS.name}")
    return float(specs[row]["min"]), float(specs[row]["max"])


# Decks

def code_source(leg, bit, codes):
    """Bench source of one code bit, codes[k] from k CODE_HOLD, each change a CODE_EDGE ramp centred
    on the step."""
    levels = ["{vdd}" if (code >> bit) & 1 else "0" for code in codes]
    points = [(0.0, levels[0])]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            edge = step * CODE_HOLD
            points += [(edge - CODE_EDGE / 2, levels[step - 1]), (edge + CODE_EDGE / 2, levels[step])]
    value = levels[0] if len(points) == 1 else calibration.pwl(points)
    return calibration.driven(f"{leg}{bit}", f"{leg}{bit}", value)


def staircase_deck(header, netlist, cells_file, level, pu_codes, pd_codes, max_step=STAIRCASE_STEPS[0]):
    """The seed's calibration level with every replica's out held a quarter supply from its rail,
    pu_codes[k] and pd_codes[k] set from k CODE_HOLD."""
    if len(pu_codes) != len(pd_codes) or not pu_codes:
        raise MismatchError(f"{len(pu_codes)} pull-up and {len(pd_codes)} pull-down codes make no staircase")
    if not all(0 <= code < CODES for code in [*pu_codes, *pd_codes]):
        raise MismatchError(f"a code lies outside 0 to {CODES - 1}")
    lines = [f"calibration level replicas over {len(pu_codes)} codes", f".include {header}",
             f".include {netlist}", f".include {cells_file}", "", "* supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    # code staircases
    lines.append(f"* pull-up and pull-down codes, a step each {CODE_HOLD * 1e9:g} ns")
    for bit in reversed(range(calibration.CODE_BITS)):
        lines += code_source("pu", bit, pu_codes) + code_source("pd", bit, pd_codes)
    bits = list(reversed(range(calibration.CODE_BITS)))
    codes = " ".join([f"pu{bit}" for bit in bits] + [f"pd{bit}" for bit in bits])
    lines.append("")

    # level with its replica nodes held
    lines += ["* level enabled, pull-up selected, unswapped, comparator clock low"]
    lines += calibration.driven("enable", "cal_enable", "{vdd}") + calibration.driven("pulldown", "cal_pulldown", "0")
    lines += calibration.driven("swap", "cmp_swap", "0") + calibration.driven("clk", "cmp_clk", "0")
    lines += [f"Xcal held_a cal_enable cal_pulldown cmp_swap cmp_clk cmp_out {codes} vdd vss {level}",
              "* Replica B's nodes lie inside the level, so their sources reach them by their flat names.",
              "Vhold_a held_a 0 {0.75*vdd}", "Vhold_top xcal.b_top 0 {0.75*vdd}",
              "Vhold_bottom xcal.b_bottom 0 {0.25*vdd}", ""]

    # analysis
    stop = len(pu_codes) * CODE_HOLD
    vectors = ["v(vdd)", "i(vhold_a)", "i(vhold_top)", "i(vhold_bottom)", "v(xcal.b_top)", "v(xcal.node_b)",
               "v(xcal.b_bottom)", "v(xcal.ref_high)", "v(xcal.ref_mid)"]
    lines += ["* The held sources' currents ring under the trapezoidal rule after each code edge, by a third",
              "* of a step 0.25 ns later at ss_cold. Gear damps the ringing, and reads every code within 0.03",
              "* step of a 1 ns hold.",
              ".options method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop * 1e9:g}n 0 {max_step * 1e12:g}p", "wrdata staircase.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, vectors


def offset_times():
    rises = OFFSET_START + np.arange(OFFSET_CLOCKS) * OFFSET_PERIOD
    return rises, rises[-1] + OFFSET_PERIOD


def offset_clock(rises):
    """PWL points of the comparator clock, high for half a period, with 1 ps points through
    OFFSET_FINE_WINDOW after each rise."""
    edge, step = calibration.EDGE, calibration.FINE_STEP
    points = [(0.0, "0")]
    for rise in rises:
        points += [(rise - edge / 2, "0"), (rise + edge / 2, "{vdd}")]
        points += [(time, "{vdd}") for time in np.arange(rise + edge / 2 + step, rise + OFFSET_FINE_WINDOW, step)]
        points += [(rise + OFFSET_PERIOD / 2 - edge / 2, "{vdd}"), (rise + OFFSET_PERIOD / 2 + edge / 2, "0")]
    return points


def offset_deck(header, netlist, cells_file, swap_cell, comparator_cell):
    """The seed's input_swap and strongarm at both input levels, a - b set by successive approximation."""
    rises, stop = offset_times()
    lines = [f"comparator offset by successive approximation, {swap_cell} and {comparator_cell}",
             f".include {header}", f".include {netlist}", f".include {cells_file}", "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    # clock and step rate
    lines += ["* comparator clock, high for half a period, and the swap held low"]
    clock = calibration.pwl(offset_clock(rises))
    lines += calibration.driven("clk", "clk", clock)
    lines += calibration.driven("swap", "swap", "0")
    points = [(0.0, "0")]
    for index, rise in enumerate(rises[:-1]):
        step = OFFSET_SPAN_MV * 1e-3 / 2 ** (index + 1)
        opening, closing = (rise + fraction * OFFSET_PERIOD for fraction in UPDATE_WINDOW)
        height = step * SUM_FARADS / (closing - opening) / SUM_AMPS_PER_VOLT
        points += [(opening - calibration.EDGE / 2, "0"), (opening + calibration.EDGE / 2, f"{height:.6g}"),
                   (closing - calibration.EDGE / 2, f"{height:.6g}"), (closing + calibration.EDGE / 2, "0")]
    lines += ["* step rate, one window after each decision, each step half the one before",
              f"Vrate rate 0 {calibration.pwl(points)}", ""]

    # one comparator at each level
    for index, fraction in enumerate(calibration.INPUT_LEVELS):
        lines += [f"* {fraction:g} VDD: a - b held on Csum{index}, moved against each decision",
                  f"Bsum{index} 0 sum{index} I={SUM_AMPS_PER_VOLT:g}*v(rate)*(1-2*v(q{index})/v(vdd))",
                  f"Csum{index} sum{index} 0 {SUM_FARADS:g}", f"Rsum{index} sum{index} 0 1e12",
                  f"Vref{index} ref{index} 0 {{{fraction}*vdd}}",
                  f"Ea{index} source{index} ref{index} sum{index} 0 1",
                  f"Ra{index} source{index} a{index} {calibration.SOURCE_OHM:g}",
                  f"Rb{index} ref{index} b{index} {calibration.SOURCE_OHM:g}",
                  f"Cwa{index} a{index} vss {{1.5f*cap_scale}}", f"Cwb{index} b{index} vss {{1.5f*cap_scale}}",
                  f"Xswap{index} a{index} b{index} swap inp{index} inn{index} vdd vss {swap_cell}",
                  f"Xcomparator{index} inp{index} inn{index} clk q{index} vdd vss {comparator_cell}",
                  f"Cwq{index} q{index} vss {{1.5f*cap_scale}}", ""]

    # analysis
    vectors = ["v(vdd)"]
    for index in range(len(calibration.INPUT_LEVELS)):
        vectors += [f"v(sum{index})", f"v(q{index})", f"v(xcomparator{index}.out_p)", f"v(xcomparator{index}.out_n)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop * 1e9:.4f}n 0 10p",
              "wrdata offset.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, vectors


def tap_vectors(instances):
    vectors = ["v(cb0)"]
    for instance in dict.fromkeys(instances):
        vectors += [f"v(xdrv.{instance}.drive_p)", f"v(xdrv.{instance}.drive_n)"]
    return vectors


def skew_bits():
    count = 4 * (int(SKEW_STOP / tap_path.PHASE_PERIOD) + 2)
    return np.resize(np.array(SKEW_PATTERN, dtype=np.int8), count)


# Runs

def run_deck(folder, name, text, env):
    """Write and run one deck in folder. Return ngspice's CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    code, cpu_seconds = lane_deck.run_timed(["ngspice", "-b", deck.name], folder, env, deck.with_suffix(".log"))
    log = deck.with_suffix(".log").read_text(errors="replace")
    if code != 0 or spice_env.ERROR_LINE.search(log):
        raise RuntimeError(f"ngspice failed on {deck} (exit {code}); see {deck.with_suffix('.log')}")
    return cpu_seconds


def replica_staircase(folder, header, netlist, env, cells_file, level, pu_codes, pd_codes):
    """The seed's level at each step's codes, and the references at the end."""
    seconds = 0.0
    for max_step in STAIRCASE_STEPS:
        text, stop, vectors = staircase_deck(header, netlist, cells_file, level, pu_codes, pd_codes, max_step)
        try:
            seconds += run_deck(folder, "staircase.sp", text, env)
            break
        except RuntimeError:
            log = (Path(folder) / "staircase.log").read_text(errors="replace")
            if max_step == STAIRCASE_STEPS[-1] or not TIME_STEP_FAILURE.search(log):
                raise
            print(f"mismatch: the replica staircase in {folder} stopped on a time step at a "
                  f"{max_step * 1e12:g} ps step, retrying at {STAIRCASE_STEPS[-1] * 1e12:g} ps", flush=True)
    columns = calibration.read_run(Path(folder) / "staircase.dat", vectors, stop)
    time = columns["time"]
    sampled = {name: calibration.staircase(time, columns[name], count=len(pu_codes), hold=CODE_HOLD, at=CODE_SAMPLE)
               for name in vectors}
    vdd = float(np.median(columns["v(vdd)"]))
    tail = (stop - REFERENCE_WINDOW, stop)
    references = {name: calibration.mean_between(time, columns[f"v(xcal.{name})"], *tail) / vdd
                  for name in ("ref_high", "ref_mid")}
    return sampled, references, vdd, seconds


def comparator_offsets(folder, header, netlist, env, cells_file, swap_cell, comparator_cell):
    """Offset at the high and the mid level in mV, in the model's sense, and the CPU seconds."""
    text, stop, vectors = offset_deck(header, netlist, cells_file, swap_cell, comparator_cell)
    seconds = run_deck(folder, "offset.sp", text, env)
    columns = calibration.read_run(Path(folder) / "offset.dat", vectors, stop)
    time, vdd = columns["time"], float(np.median(columns["v(vdd)"]))
    rises, _ = offset_times()
    offsets = {}
    for index, fraction in enumerate(calibration.INPUT_LEVELS):
        difference_mv = np.interp(rises - calibration.SAMPLE_LEAD, time, columns[f"v(sum{index})"]) * 1e3
        decisions = calibration.logic_levels(time, columns[f"v(q{index})"],
                                             rises + OFFSET_PERIOD - calibration.SAMPLE_LEAD, vdd)
        delays = calibration.resolve_times(time, columns[f"v(xcomparator{index}.out_p)"],
                                           columns[f"v(xcomparator{index}.out_n)"], rises, vdd, OFFSET_PERIOD / 2)
        # Allow one unresolved decision, whose input lies at the threshold whichever way it is read
        if np.count_nonzero(np.isnan(delays)) > 1:
            raise MismatchError(f"the comparator at {fraction:g} VDD left {np.count_nonzero(np.isnan(delays))} "
                                "decisions unresolved")
        level_name = "high" if fraction == calibration.FRACTION_HIGH else "mid"
        offsets[level_name] = calibration.ramp_offset_mv(difference_mv, decisions)
    return offsets, seconds


def fill_model(corner, tables, references, vdd, offsets, pu_code=None):
    """The calibration model on the seed's replicas and comparator. Replica B's pull-up takes its own
    resistance at pu_code through the upper resistor, because the model gives both pull-ups one table."""
    spread = link_setup.corner_parameter(corner, "res_scale")
    r_upper = R_MIDDLE
    if pu_code is not None:
        r_upper += (1 / tables["replica_b_up"][pu_code] - 1 / tables["replica_a"][pu_code]) / spread
    return Replicas(vdd=vdd, rref=RREF * link_setup.corner_parameter(corner, "rref_scale"), spread=spread,
                    r_upper=r_upper, r_lower=R_MIDDLE, fraction_a=references["ref_high"],
                    fraction_b=references["ref_mid"], offset=offsets["high"] * 1e-3,
                    offset_pulldown=offsets["mid"] * 1e-3, pu_table=tables["replica_a"],
                    pd_table=tables["replica_b_down"])


class SweptReplicas(Replicas):
    """Replicas whose legs may be read only at the codes that the staircase held."""

    def hold(self, held):
        self.held = {leg: frozenset(codes) for leg, codes in held.items()}
        return self

    def read(self, leg, code):
        missing = sorted(set(np.atleast_1d(code).astype(int).tolist()) - self.held[leg])
        if missing:
            raise MismatchError(f"the search read {leg} code {missing[0]}, which the staircase did not hold")

    def pu_conductance(self, code):
        self.read("pull_up", code)
        return super().pu_conductance(code)

    def pd_conductance(self, code):
        self.read("pull_down", code)
        return super().pd_conductance(code)


def search(corner, tables, references, vdd, offsets, held=None):
    """The logic's search in Python (the logic bench's reference) on the seed's model.

    Returns the model that the logic must run on and what the search found: codes, failure code and
    each leg's edges. The pull-up search does not depend on replica B, and the model then takes
    replica B's pull-up at the code found. With held, a read at any other code of a leg fails.
    """
    def guarded(replicas):
        return replicas if held is None else SweptReplicas(**asdict(replicas)).hold(held)

    # pull-up, then the pull-down against the pull-up code found
    replicas = fill_model(corner, tables, references, vdd, offsets)
    pu_code, failure, pu_edges = reference.leg_search(guarded(replicas), 0, None, REPEATS)
    if failure:
        return replicas, {"codes": None, "failure": failure, "edges": (None, None)}
    if held is not None and pu_code not in held["pull_up"]:
        raise MismatchError(f"the search found pu_code {pu_code}, which the staircase did not hold")
    replicas = fill_model(corner, tables, references, vdd, offsets, pu_code)
    pd_code, failure, pd_edges = reference.leg_search(guarded(replicas), 1, pu_code, REPEATS)
    return replicas, {"codes": (pu_code, pd_code), "failure": failure, "edges": (pu_edges, pd_edges)}


def second_run_codes(found):
    """Codes of each leg that the second staircase run must hold, from what the search found on the
    first run's legs, and a centre for each leg to fill its list around."""
    if found["codes"] is None:
        return set(), set(), (CODES // 2, CODES // 2)
    pu_code, pd_code = found["codes"]
    pu_edges, pd_edges = found["edges"]
    pull_up = reachable_codes(pu_edges, pu_code)
    pull_down = reachable_codes(pd_edges) if pd_edges is not None else set()
    first = set(FIRST_RUN_CODES)
    return pull_up - first, pull_down - first, (pu_code, pu_code if pd_code is None else pd_code)


def logic_codes(folder, replicas):
    """The RTL's calibration on the model: the result and the codes on its pins."""
    result = logic_calibration.run(folder, replicas)
    pins = tuple(int(code) for code in result["pins"])
    if min(pins) < 0 or max(pins) >= CODES:
        raise MismatchError(f"the logic left unknown codes on its pins: {pins}")
    return result, pins


def check_logic(pins, failure, expected):
    """The logic must end as the search in Python did: the same failure code, and the codes on its
    pins that the search found."""
    found = [(pin, code) for pin, code in zip(pins, expected["codes"] or ()) if code is not None]
    if failure != expected["failure"] or any(pin != code for pin, code in found):
        raise MismatchError(f"the logic left pu_code {pins[0]} and pd_code {pins[1]}, failure code {failure}, where "
                            f"the search in Python found {expected['codes']}, failure code {expected['failure']}")


def tap_driver_lines(cells, name):
    """Segment 0 of the driver with one instance a slice, segment 1 grouped by tap."""
    lines = [f".subckt {name}"] + driver_netlist.ports() + ["", "* segment 0, one instance a slice"]
    for index in range(slice_map.SEGMENT_SLICES):
        lines.append(driver_netlist.slice_line(f"xslice{index}", 0, index))
    lines += ["* segment 1, one instance a tap"]
    lines += [driver_netlist.slice_line(f"xs{segment}_{tap}", segment, first, count)
              for segment, tap, first, count in slice_map.groups(tap_path.PRE_SLICES, tap_path.POST_SLICES)
              if segment == 1]
    lines += [""] + driver_netlist.wires() + [f".ends {name}"]
    grouped = {f"xs1_{tap}" for tap in slice_map.TAPS}
    return level_copy(lines, name, lambda instance, cell: (cell if instance.lower() in grouped
                                                           else cells.copy(cell, f"driver.{instance.lower()}")))


def tap_cells(cells):
    """Subcircuits of the tap deck for one seed: the ffe_mux, the clock buffers, the divider and the driver."""
    names = dict(tap_path.CELLS)
    names["ffe_mux"] = cells.level(tap_path.FFE_MUX.read_text().splitlines(), "ffe_mux", "ffe_mux")
    for phase in ("ck0", "ck90", "ck180", "ck270"):
        names[phase] = cells.copy("clock_buffer", f"clock.xbuffer_{phase}")
    names["divider"] = cells.copy("div2", "clock.xdivider")
    driver_name = f"driver_tap_{cells.suffix()}"
    cells.add(tap_driver_lines(cells, driver_name), driver_name)
    names["driver"] = driver_name
    return names


def tap_run(folder, corner, header, netlist, env, include, names, instances):
    """Drive nodes of the slices of segment 0, instances[k] holding slice k: edge skews of each slice,
    the narrowest one-UI pulse and the CPU seconds."""
    folder = Path(folder)
    vectors = tap_vectors(instances)
    text = tap_path.deck_text(corner, header, netlist, include, vectors, cells=names, bits=skew_bits(),
                              stop_time=SKEW_STOP, max_step=SKEW_MAX_STEP)
    seconds = run_deck(folder, "tap_path.sp", text, env)
    waves = measure.read_wrdata(folder / "tap_path.dat", vectors)
    time = waves["time"]
    if time[-1] < SKEW_STOP * (1 - 1e-6):
        raise MismatchError(f"the tap run stopped at {time[-1] * 1e9:.3f} ns")
    level, start, stop = corner_vdd(corner) / 2, SKEW_START, SKEW_STOP - tap_path.UI / 2

    # every drive node carries the pattern, and its one-UI pulses
    bits = skew_bits()
    bit_times = tap_path.lane_change_time(corner) + np.arange(bits.size) * tap_path.UI
    taps = slice_map.slice_taps(tap_path.PRE_SLICES, tap_path.POST_SLICES)
    skews, widths = {}, []
    for index, instance in enumerate(instances):
        if instance in skews:
            continue
        nodes = {pin: waves[f"v(xdrv.{instance}.drive_{pin})"] for pin in ("p", "n")}
        for pin, wave in nodes.items():
            decisions, centers = tap_path.decide(time, wave, level, start, stop)
            invert = (pin == "n") != tap_path.DRIVE_P_LINE[taps[index]].endswith("_b")
            errors, _ = tap_path.align(decisions, centers, bits, bit_times, invert)
            if errors:
                raise MismatchError(f"drive_{pin} of {instance} carries {errors} wrong bits")
            widths.append(narrowest_one_ui(time, wave, level, start, stop))
        skews[instance] = edge_skews(time, nodes["p"], nodes["n"], level, start, stop)
    return {"skews_ps": np.array([skews[instance] for instance in instances]) * 1e12,
            "pulse_ps": min(widths) * 1e12, "cpu_seconds": seconds}


def nominal_tap_run(folder, corner, header, netlist, env):
    """The tap path without offsets, on the driver grouped by segment and tap, which is exact when
    every slice of a group is the same."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grouped = folder / "driver_grouped.sp"
    grouped.write_text("\n".join(driver_netlist.grouped(tap_path.PRE_SLICES, tap_path.POST_SLICES)))
    taps = slice_map.slice_taps(tap_path.PRE_SLICES, tap_path.POST_SLICES)[:slice_map.SEGMENT_SLICES]
    return tap_run(folder, corner, header, netlist, env, grouped, tap_path.CELLS, [f"xs0_{tap}" for tap in taps])


def seed_tap_run(folder, corner, header, netlist, env, cells):
    """The tap path with the seed's offsets, one instance a slice in segment 0."""
    folder = Path(folder)
    names = tap_cells(cells)
    include = cells.write(folder / "tap_cells.sp", f"tap path subcircuits, {cells.suffix()}")
    instances = [f"xslice{index}" for index in range(slice_map.SEGMENT_SLICES)]
    return tap_run(folder, corner, header, netlist, env, include, names, instances)


def driver_file(cells, folder):
    """The IP's 30-slice driver with a copy of sst_slice for each slice."""
    name = cells.level(driver_netlist.full(), "driver", "driver")
    path = cells.write(Path(folder) / "driver_cells.sp", f"driver with its slices, {cells.suffix()}")

    # With some seeds at ss_cold, Newton's method from the grouped driver's operating point does not
    # converge, and gmin and source stepping then fail on singular matrices at internal device nodes,
    # which left the transient operating point more than ten minutes of work. Skipping both starts it
    # at once, and it converges in about ten seconds.
    path.write_text(path.read_text() + ".options gminsteps=0 srcsteps=0\n")
    return path, name


# One seed

def calibration_cells(cells):
    """The seed's calibration level, and the names of its swap and comparator copies."""
    level = cells.level(CALIBRATION_LEVEL.read_text().splitlines(), "calibration", "calibration")
    return level, cells.copy("input_swap", "calibration.xswap"), cells.copy("strongarm", "calibration.xcomparator")


def seed_legs(folder, corner, header, netlist, env, cells_file, level, offsets):
    """The seed's replica legs in two staircase runs: the first over FIRST_RUN_CODES, the second over
    the codes that the search can read by the first run's legs. Returns the tables, the references
    and supply of the first run, the codes held of each leg, each run's code count and the CPU seconds."""
    folder = Path(folder)
    r_middle = R_MIDDLE * link_setup.corner_parameter(corner, "res_scale")

    # first run, and the search's prediction on its legs
    first_up, first_down = list(FIRST_RUN_CODES), list(reversed(FIRST_RUN_CODES))
    sampled, references, vdd, seconds = replica_staircase(folder / "first", header, netlist, env, cells_file, level,
                                                          first_up, first_down)
    legs = measured_legs(leg_conductances(sampled, vdd, r_middle), first_up, first_down)
    tables, _ = filled_tables(legs)
    _, predicted = search(corner, tables, references, vdd, offsets)

    # second run over the codes that the search can reach
    pull_up, pull_down, centres = second_run_codes(predicted)
    counts = [len(FIRST_RUN_CODES)]
    if pull_up or pull_down:
        second_up, second_down = step_codes(pull_up, pull_down, centres)
        sampled, _, second_vdd, spent = replica_staircase(folder / "second", header, netlist, env, cells_file, level,
                                                          second_up, second_down)
        seconds += spent
        legs = merged(legs, measured_legs(leg_conductances(sampled, second_vdd, r_middle), second_up, second_down))
        counts.append(len(second_up))
    held = {"pull_up": set(legs["replica_a"]), "pull_down": set(legs["replica_b_down"])}
    tables, raised = filled_tables(legs)
    return tables, references, vdd, held, raised, counts, seconds


def run_seed(folder, corner, header, netlist, env, leaf, seed, report, skew=True):
    """Calibration by the RTL on the seed's replicas and comparator, the driver's impedance at its
    codes and, with skew, the seed's tap path."""
    folder = Path(folder)
    prefix = f"mismatch {corner} seed {seed}"
    figures, seconds = {}, 0.0

    # seed's calibration level
    cells = SeedCells(corner, seed, leaf)
    level, swap_cell, comparator_cell = calibration_cells(cells)
    cells_file = cells.write(folder / "calibration_cells.sp", f"calibration level, {cells.suffix()}")
    report(f"{prefix}: {cells.devices} calibration FinFETs drawn at {SIGMA_V * 1e3:g} mV sigma")

    # comparator offset
    offsets, spent = comparator_offsets(folder / "offset", header, netlist, env, cells_file, swap_cell, comparator_cell)
    seconds += spent
    figures |= {f"comparator_offset_seed{seed}_mv": offsets["high"], f"comparator_offset_mid_seed{seed}_mv": offsets["mid"]}
    report(f"{prefix}: comparator offset {offsets['high']:+.3f} mV at 3/4 VDD, {offsets['mid']:+.3f} mV at VDD/2, "
           f"{spent:.1f} CPU s")

    # replica legs through the level
    tables, references, vdd, held, raised, counts, spent = seed_legs(folder / "replicas", corner, header, netlist, env,
                                                                     cells_file, level, offsets)
    seconds += spent
    report(f"{prefix}: replica staircase over {' and '.join(map(str, counts))} codes, {spent:.1f} CPU s; "
           f"references {references['ref_high']:.5f} and {references['ref_mid']:.5f} VDD")
    if raised["replica_a"] or raised["replica_b_down"]:
        report(f"{prefix}: {raised['replica_a']} pull-up and {raised['replica_b_down']} pull-down codes held did "
               "not rise above the code below")

    # search in Python on the held codes alone, then the logic on the same model
    replicas, expected = search(corner, tables, references, vdd, offsets, held)
    started = monotonic()
    result, pins = logic_codes(folder / "logic", replicas)
    failure = int(result["failure_code"])
    check_logic(pins, failure, expected)
    report(f"{prefix}: the logic left pu_code {pins[0]} and pd_code {pins[1]}, failure code {failure}, as the "
           f"search in Python on the held codes did, {monotonic() - started:.1f} s")
    figures |= {f"pu_code_seed{seed}": pins[0], f"pd_code_seed{seed}": pins[1], f"cal_failure_code_seed{seed}": failure}

    # driver impedance at the codes
    cells = SeedCells(corner, seed, leaf)
    path, name = driver_file(cells, folder / "driver")
    impedance = driver_bench.output_impedance(folder / "driver", header, netlist, env, *pins, driver=(path, name))
    seconds += impedance["cpu_seconds"]
    figures[f"zout_seed{seed}_ohm"] = impedance["zout_ohm"]
    report(f"{prefix}: zout {impedance['zout_ohm']:.3f} Ohm at {impedance['worst']}, "
           f"{impedance['cpu_seconds']:.1f} CPU s")

    # tap path
    if not skew:
        return figures, None, seconds
    tap = seed_tap_run(folder / "tap", corner, header, netlist, env, SeedCells(corner, seed, leaf))
    seconds += tap["cpu_seconds"]
    figures[f"drive_skew_seed{seed}_ps"] = largest(tap["skews_ps"])
    figures[f"pulse_seed{seed}_ps"] = tap["pulse_ps"]
    report(f"{prefix}: tap path {tap['cpu_seconds']:.1f} CPU s, skew {largest(tap['skews_ps']):+.3f} ps, "
           f"narrowest one-UI pulse {tap['pulse_ps']:.2f} ps")
    return figures, tap["skews_ps"], seconds


# One corner

def corner_figures(seeds, nominal, limits):
    """Figures of the corner from each seed's figures and skews and the nominal tap run, or from the
    seeds' figures alone when nominal is None (a run without the drive skew)."""
    figures = {}
    zout = {seed: values[f"zout_seed{seed}_ohm"] for seed, (values, _) in seeds.items()}
    worst, value = least_margin(zout, *limits)
    figures["zout_ohm"] = value
    figures["zout_worst_seed"] = worst

    # comparator offsets over the seeds
    for level, name in (("", "comparator_offset_sigma_mv"), ("_mid", "comparator_offset_mid_sigma_mv")):
        figures[name] = sigma([values[f"comparator_offset{level}_seed{seed}_mv"] for seed, (values, _) in seeds.items()])

    # skew: every slice and edge of every seed against the same slice and edge without offsets
    if nominal is None:
        return figures
    deviations = [skews - nominal["skews_ps"] for _, skews in seeds.values()]
    figures["drive_skew_sigma_ps"] = sigma(deviations)
    figures["drive_skew_nominal_ps"] = largest(nominal["skews_ps"])
    figures["pulse_nominal_ps"] = nominal["pulse_ps"]
    figures["pulse_min_ps"] = min(values[f"pulse_seed{seed}_ps"] for seed, (values, _) in seeds.items())
    figures["pulse_at_3sigma_ps"] = (nominal["pulse_ps"] - abs(figures["drive_skew_nominal_ps"])
                                     - 3 * figures["drive_skew_sigma_ps"])
    return figures


def run_corner(folder, corner, header, netlist, env, report=print, skew=True):
    """Every seed at one corner, then the corner's figures. Prints each seed's figures as they come.
    Without skew the tap-path runs are left out."""
    folder = Path(folder)
    limits = spec_limits()
    leaf = subcircuits(Path(netlist).read_text(errors="replace"))

    # nominal tap path
    nominal = None
    if skew:
        nominal = nominal_tap_run(folder / "nominal", corner, header, netlist, env)
        report(f"mismatch {corner}: nominal tap path {nominal['cpu_seconds']:.1f} CPU s, skew "
               f"{largest(nominal['skews_ps']):+.3f} ps, narrowest one-UI pulse {nominal['pulse_ps']:.2f} ps")

    # seeds, WORKERS at a time, each ngspice run on one thread; figures printed in the seeds' order
    def one(seed):
        return run_seed(folder / f"seed{seed}", corner, header, netlist, env, leaf, seed, report, skew)

    seeds = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for seed, (values, skews, seconds) in zip(SEEDS, pool.map(one, SEEDS)):
            seeds[seed] = (values, skews)
            link_setup.print_figures(values)
            report(f"mismatch {corner} seed {seed}: done, {seconds:.1f} CPU s in ngspice, "
                   f"{link_setup.cpu_seconds():.0f} CPU s so far")
    return corner_figures(seeds, nominal, limits)


# Record

def read_figures(path):
    """Corner, run and printed figures of one run's output. The run holds the command, the commit
    and the folder."""
    corner, run, figures = None, None, {}
    for line in Path(path).read_text(errors="replace").splitlines():
        start = CORNER_LINE.match(line.strip())
        if start:
            if corner is not None and start.group(1) != corner:
                raise MismatchError(f"{path} holds the corners {corner} and {start.group(1)}")
            corner = start.group(1)
            run = {"command": start.group(2), "commit": start.group(3), "folder": start.group(4)}
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                raise MismatchError(f"{path}: {line.strip()!r} holds no number") from None
            if found.group(1) in figures and figures[found.group(1)] != value:
                raise MismatchError(f"{path} prints {found.group(1)} twice")
            figures[found.group(1)] = value
    if corner is None:
        raise MismatchError(f"{path} names no corner, command, commit and folder")
    if run["commit"] == UNKNOWN_COMMIT:
        raise MismatchError(f"{path} names no commit")
    if Path(run["folder"]).is_absolute():
        raise MismatchError(f"{path} ran in {run['folder']}, outside the project")
    if "zout_ohm" not in figures or "cpu_seconds" not in figures:
        raise MismatchError(f"{path} holds no finished run")
    return corner, run, figures


def record(paths, output=RECORD):
    """Write the record file from the output of one finished run at each corner."""
    runs = []
    for path in paths:
        corner, run, figures = read_figures(path)
        if any(corner == other for other, _, _, _ in runs):
            raise MismatchError(f"two runs at {corner}")
        date = datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()
        runs.append((corner, run, date, figures))
    lines = ["# generated by python3 -m bench.mismatch --record, from the runs named below; do not edit"]
    lines += [f"# run {corner}: {run['command']} at commit {run['commit']} in {run['folder']}, "
              f"{'with' if 'drive_skew_sigma_ps' in figures else 'without'} the drive skew, {date}, "
              f"{figures['cpu_seconds']:.0f} CPU s" for corner, run, date, figures in runs]
    lines.append("bench,corner,figure,value,source")
    for corner, _, _, figures in runs:
        lines += [f"mismatch,{corner},{name},{value:.6g},transistors" for name, value in figures.items()]
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return output


def commit():
    """The work tree's commit, marked -dirty when files differ from it."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError):
        return UNKNOWN_COMMIT
    words = done.stdout.split()
    return words[0] if done.returncode == 0 and len(words) == 1 else UNKNOWN_COMMIT


def project_path(folder):
    """folder relative to the project, or as it is when it lies outside."""
    folder = Path(folder).resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate, measure the impedance and the drive skew over fixed "
                                                 "mismatch seeds.")
    parser.add_argument("--corner", default="tt", help="corner name, or ss or ff for both of a kind")
    parser.add_argument("--without-skew", action="store_true",
                        help="leave out the tap-path runs of the drive skew, as the sign-off does")
    parser.add_argument("--record", nargs="+", type=Path, metavar="LOG",
                        help="write the record file from the output of finished runs, one a corner")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m bench.mismatch", *(sys.argv[1:] if argv is None else argv)])
    if args.record:
        try:
            path = record(args.record)
        except (OSError, measure.MeasureError) as failure:
            print(f"mismatch record failed: {failure}", file=sys.stderr, flush=True)
            return 1
        print(f"mismatch: wrote {path}", flush=True)
        return 0

    # Under signoff the corner, header, netlist and folder come from the environment
    if os.environ.get("SIGNOFF_HEADER"):
        runs = [(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]))]
    else:
        runs = [(corner, ROOT / "build" / "runs" / f"mismatch_{corner}")
                for corner in spice_env.corner_list(args.corner)]

    for corner, folder in runs:
        with run_cost.metered("mismatch", corner):
            try:
                if not os.environ.get("SIGNOFF_HEADER"):
                    os.environ["SIGNOFF_CORNER"] = corner
                header, netlist, _, env = spice_env.environment(folder)
                print(f"mismatch {corner}: {command} at commit {commit()} in {project_path(folder)}, seeds "
                      f"{', '.join(map(str, SEEDS))}, {'without' if args.without_skew else 'with'} the drive skew",
                      flush=True)
                figures = run_corner(folder, corner, header, netlist, env,
                                     report=lambda text: print(text, flush=True), skew=not args.without_skew)
            except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
                print(f"mismatch {corner} failed: {failure}", file=sys.stderr, flush=True)
                return 1
            link_setup.print_figures(figures | {"cpu_seconds": link_setup.cpu_seconds()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
