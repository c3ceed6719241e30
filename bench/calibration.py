"""Impedance calibration testbench"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import measure, spice_env
from model import calibration as model

ROOT = spice_env.ROOT
CALIBRATION = ROOT / "spice" / "calibration.sp"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
WORKERS = 2

CODES = model.CODES
CODE_BITS = 7
TARGET_OHM = 1500.0
RREF_OHM = 4500.0
FRACTION_HIGH = model.FRACTION_A
FRACTION_MID = model.FRACTION_B
INPUT_LEVELS = (FRACTION_HIGH, FRACTION_MID)
EDGE = 20e-12

# Replica sweep, one code a nanosecond, each sampled at the end of its window
CODE_HOLD = 1e-9
SAMPLE_AT = 0.99

# Word clock and the logic's comparison: code and swap held 16 cycles, clock high 4, one cycle to decide.
# The logic repeats each comparison of a code in one swap state and takes the majority in one more
# cycle before it swaps, so the level's comparisons, one in each swap state, lie 22 cycles apart.
CYCLE = 640e-12
SETTLE_CYCLES = 16
CLOCK_CYCLES = 4
COMPARISON_CYCLES = 21
VOTE_CYCLES = 1
SAMPLE_LEAD = 10e-12

# ngspice loses convergence when the StrongARM decides a small input: its input devices sit near
# Vds = 0 while the latch hangs, and the step collapses (timestep too small). The clock carries a
# point every picosecond for 150 ps after each rise, which holds the step there.
FINE_STEP = 1e-12
FINE_WINDOW = 150e-12

# Clocks, codes and controls drive through the output resistance of a small logic gate, as in the
# driver bench
DRIVE_OHM = 200.0

# Comparator check: steps of a about b, then a ramp up and down for the offset
SOURCE_OHM = 1500.0
STEPS_MV = (2.0, -2.0, 5.0, -5.0)
CLOCKS_PER_STEP = 3
CHECK_PERIOD = 2 * CYCLE
CHECK_START = CYCLE
MAX_OVERLAP_MV = 1.0

# Positive half of the offset ramp, mirrored below zero. Steps of 0.04 mV within 0.14 mV of zero
# resolve the nominal offset, and the coarse points reach an offset of a few tenths of a mV.
RAMP_HALF_MV = (0.02, 0.06, 0.10, 0.14, 0.3, 0.6, 1.0, 1.5)

# Planted offset: a source in series with the comparator's inp, behind input_swap, so that the swap
# must cancel it. Each swap state ramps a - b in 0.1 mV steps about both signs of the offset, half a
# step off the expected edges, because an input at the edge itself leaves the latch undecided.
PLANTED_MV = 3.0
PLANTED_STEP_MV = 0.1
PLANTED_POINTS = 8

# Whole level at the found codes. The run starts from the operating point with the pull-up selected,
# because the references have settled for hundreds of cycles by the time the logic reaches its found
# codes. The pull-down is selected 64 cycles ahead of its comparisons, where the logic compares its end
# codes, which lets the kick of the select change on the references settle.
# The supply current with cal_enable low comes from a run of its own that stops where the logic would
# enable the level. The SR latch can sit balanced at the operating point, which draws 20 uA, so the
# comparator is clocked once while disabled and the current is read after that.
DISABLED_CLOCK = 0.5e-9
DISABLED_WINDOW = (2.5e-9, 3.8e-9)
ENABLE_TIME = 4e-9
LEAD_CYCLES = 64
SEQUENCE = ((0, 0), (0, 1), (1, 0), (1, 1))
DISABLED_LIMIT_A = 1e-6

# Operating points of the level: enabled, clock low, solved at each code pair in each state of SEQUENCE.
# Every solution is written to one file, appended in order.
POINTS_FILE = "level_points.dat"
POINT_VECTORS = ("v(vdd)", "v(rref)", "v(xcal.node_b)", "v(xcal.ref_high)", "v(xcal.ref_mid)", "v(xcal.a)",
                 "v(xcal.b)", "v(xcal.inp)", "v(xcal.inn)", "v(xcal.b_top)", "v(xcal.b_bottom)")

# Levels that count as a logic 0 or 1, as fractions of VDD
LOW_LEVEL = 0.25
HIGH_LEVEL = 0.75


# Pure figures

def leg_table(values, name="leg"):
    """A leg's 128 values as an array; anything else is a garbled run."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise measure.MeasureError(f"{name} holds {values.size} values, not {CODES}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} holds a value that is not finite")
    return values


def range_margins(conductance, target=1.0 / TARGET_OHM):
    """Weak-end and strong-end margins in % of the target conductance, positive inside the range."""
    conductance = leg_table(conductance, "conductance")
    if np.any(conductance <= 0):
        raise measure.MeasureError("a leg conductance is not positive")
    weak = (target - conductance[0]) / target * 100
    strong = (conductance[-1] - target) / target * 100
    return float(weak), float(strong)


def largest_step_pct(conductance, target=1.0 / TARGET_OHM):
    """Largest conductance step from one code to the next, in % of the target."""
    conductance = leg_table(conductance, "conductance")
    return float(np.max(np.diff(conductance)) / target * 100)


def monotonic(values):
    return bool(np.all(np.diff(leg_table(values)) > 0))


def nearest_code(values, target):
    """Code whose value lies nearest the target."""
    values = leg_table(values)
    return int(np.argmin(np.abs(values - target)))


def balance_codes(pu_conductance, pd_conductance, node_a, vdd):
    """Pull-up code that puts replica A nearest 3/4 VDD, and the pull-down code nearest that pull-up.

    Replica B balances when its two legs are equal, so the pull-down code is the one whose
    conductance lies nearest the pull-up's at its code.
    """
    pu_code = nearest_code(node_a, FRACTION_HIGH * vdd)
    pd_code = nearest_code(pd_conductance, leg_table(pu_conductance)[pu_code])
    return pu_code, pd_code


def leg_votes(comparisons):
    """Votes that each leg is too strong, the swapped decision inverted back as the logic does."""
    votes = {0: 0, 1: 0}
    seen = {0: set(), 1: set()}
    for comparison in comparisons:
        pulldown, swap, decision = comparison["pulldown"], comparison["swap"], comparison["decision"]
        if pulldown not in votes or swap not in (0, 1) or decision not in (0, 1):
            raise measure.MeasureError(f"a comparison holds {pulldown!r}, {swap!r}, {decision!r}")
        if swap in seen[pulldown]:
            raise measure.MeasureError(f"two comparisons of leg {pulldown} in swap state {swap}")
        seen[pulldown].add(swap)
        votes[pulldown] += model.too_strong(decision, swap, pulldown)

    # each leg needs both swap states
    for pulldown, states in seen.items():
        if states != {0, 1}:
            raise measure.MeasureError(f"leg {pulldown} lacks a swap state")
    return {"pull_up": votes[0], "pull_down": votes[1]}


def ramp_edge_mv(difference_mv, decisions, max_overlap_mv=MAX_OVERLAP_MV):
    """Input at which decisions over a ramp change from 0 to 1, and the width of the interval that
    holds it (the ramp step there, or the band of mixed decisions), both in mV."""
    difference_mv = np.asarray(difference_mv, dtype=float)
    decisions = np.asarray(decisions)
    if difference_mv.size < 2 or difference_mv.shape != decisions.shape:
        raise measure.MeasureError("a ramp needs as many decisions as inputs, and two at least")
    if not np.all(np.isfinite(difference_mv)):
        raise measure.MeasureError("a ramp input is not finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise measure.MeasureError("a ramp decision is neither 0 nor 1")
    if np.all(decisions == 0) or np.all(decisions == 1):
        raise measure.MeasureError("the comparator did not change its decision over the ramp")

    # place the edge between the highest 0 and the lowest 1
    highest_zero = difference_mv[decisions == 0].max()
    lowest_one = difference_mv[decisions == 1].min()
    if highest_zero - lowest_one > max_overlap_mv:
        raise measure.MeasureError(f"decisions of both kinds over {highest_zero - lowest_one:.2f} mV of the ramp")
    # Round off the float residue of a symmetric ramp, which would print a zero edge as -1e-16.
    # Adding 0.0 turns a rounded -0.0 into 0.0.
    edge = float(np.round((highest_zero + lowest_one) / 2, 6)) + 0.0
    return edge, float(np.round(abs(lowest_one - highest_zero), 6))


def ramp_offset_mv(difference_mv, decisions, max_overlap_mv=MAX_OVERLAP_MV):
    """Comparator offset from decisions over a ramp of inp - inn, in the model's sense (1 when
    inp - inn + offset > 0)."""
    edge, _ = ramp_edge_mv(difference_mv, decisions, max_overlap_mv)
    return 0.0 - edge


def planted_verdict(unswapped_edge_mv, swapped_edge_mv, resolution_mv, planted_mv=PLANTED_MV):
    """Faults of a planted offset's pair, empty when the pair cancels it.

    The edges are the a - b at which each swap state's vote turns, the swapped decision inverted
    back. An offset in the comparator moves the unswapped edge by -planted_mv and the swapped edge by
    +planted_mv, so each must move at least half that way, and their midpoint must stay within the
    resolution of zero.
    """
    values = (unswapped_edge_mv, swapped_edge_mv, resolution_mv, planted_mv)
    if not all(np.isfinite(value) for value in values) or resolution_mv <= 0 or planted_mv == 0:
        raise measure.MeasureError(f"a planted offset case holds {values}")
    faults = []
    sign = np.sign(planted_mv)
    if sign * unswapped_edge_mv > -abs(planted_mv) / 2:
        faults.append(f"the unswapped edge sits at {unswapped_edge_mv:+.3f} mV, not near {-planted_mv:+.3g} mV")
    if sign * swapped_edge_mv < abs(planted_mv) / 2:
        faults.append(f"the swapped edge sits at {swapped_edge_mv:+.3f} mV, not near {planted_mv:+.3g} mV")
    balance = (unswapped_edge_mv + swapped_edge_mv) / 2
    if abs(balance) > resolution_mv:
        faults.append(f"the pair balances at {balance:+.3f} mV, outside the {resolution_mv:g} mV resolution")
    return faults


def level_offsets(check):
    """Comparator offset in V at each leg's input level, averaged over the check's entries there: the
    pull-up's (0) at 3/4 VDD and the pull-down's (1) at VDD/2."""
    found = {}
    for item in check["offsets"]:
        found.setdefault(item["fraction"], []).append(item["offset_mv"] * 1e-3)
    if set(found) != set(INPUT_LEVELS):
        raise measure.MeasureError("the comparator check gave no offset at one of its levels")
    offsets = {0: float(np.mean(found[FRACTION_HIGH])), 1: float(np.mean(found[FRACTION_MID]))}
    if not all(np.isfinite(value) for value in offsets.values()):
        raise measure.MeasureError(f"a comparator offset is not finite: {offsets}")
    return offsets


def level_result(pu_code, pd_code, vdd, volts, comparisons):
    """Figures of the level at one code pair from its node voltages at each comparison of SEQUENCE
    (rref, node_b, ref_high, ref_mid, b_top and b_bottom) and the comparisons themselves. Each leg's
    figures are averaged over its two comparisons."""
    node_a, node_b, high, mid, top, bottom = (np.asarray(volts[name], dtype=float) for name in (
        "rref", "node_b", "ref_high", "ref_mid", "b_top", "b_bottom"))
    up = [index for index, (pulldown, _) in enumerate(SEQUENCE) if not pulldown]
    down = [index for index, (pulldown, _) in enumerate(SEQUENCE) if pulldown]
    return {"pu_code": pu_code, "pd_code": pd_code, "vdd": vdd,
            "comparisons": comparisons, "votes": leg_votes(comparisons),
            "node_error_mv": {"pull_up": float(np.mean(node_a[up] - high[up]) * 1e3),
                              "pull_down": float(np.mean(node_b[down] - mid[down]) * 1e3)},
            "reference_error_mv": {"high": float(np.mean(high[up] - FRACTION_HIGH * vdd) * 1e3),
                                   "mid": float(np.mean(mid[down] - FRACTION_MID * vdd) * 1e3)},
            "leg_voltage_fraction": {"replica_a": float(np.mean(vdd - node_a[up]) / vdd),
                                     "replica_b_up": float(np.mean(vdd - top[down]) / vdd),
                                     "replica_b_down": float(np.mean(bottom[down]) / vdd)},
            "replica_volts": {"rref": float(np.mean(node_a[up])), "b_top": float(np.mean(top[down])),
                              "b_bottom": float(np.mean(bottom[down]))}}


def settling_mv(transient, operating):
    """Largest difference, over the comparisons of one code pair, between a replica node's distance from
    its reference just before the transient's clock and at the operating point, in mV. It holds the
    kickback left from earlier decisions and whatever has not settled."""
    def distances(level):
        found = {(item["pulldown"], item["swap"]): item["node"] - item["reference"] for item in level["comparisons"]}
        if set(found) != set(SEQUENCE) or len(level["comparisons"]) != len(SEQUENCE):
            raise measure.MeasureError(f"a level run holds the comparisons {sorted(found)}, not {list(SEQUENCE)}")
        return found

    if (transient["pu_code"], transient["pd_code"]) != (operating["pu_code"], operating["pd_code"]):
        raise measure.MeasureError("the transient and the operating point are at different codes")
    ran, solved = distances(transient), distances(operating)
    difference = max(abs(ran[state] - solved[state]) for state in SEQUENCE) * 1e3
    if not np.isfinite(difference):
        raise measure.MeasureError("a replica node or reference is not finite")
    return float(difference)


def replica_chords(level, rref_ohm, middle_ohm):
    """Chord resistance of replica A's pull-up and replica B's pull-down, one leg each, with the voltage
    across each, from a level run's node voltages.

    Replica A's current is the reference resistor's. Replica B's is that of its two middle resistors,
    each middle_ohm, between b_top and b_bottom.
    """
    try:
        vdd = level["vdd"]
        rref, top, bottom = (level["replica_volts"][name] for name in ("rref", "b_top", "b_bottom"))
    except (KeyError, TypeError) as missing:
        raise measure.MeasureError(f"the level run gave no replica voltage {missing}") from None
    values = (vdd, rref, top, bottom, rref_ohm, middle_ohm)
    if not all(np.isfinite(values)) or rref_ohm <= 0 or middle_ohm <= 0:
        raise measure.MeasureError(f"replica voltages {values[:4]} or resistors {values[4:]} are not usable")
    if not (0 < rref < vdd and 0 < bottom < top < vdd):
        raise measure.MeasureError(f"replica nodes rref {rref:.4g} V, b_top {top:.4g} V and b_bottom {bottom:.4g} V "
                                   f"are out of order within {vdd:.4g} V")
    current_a = rref / rref_ohm
    current_b = (top - bottom) / (2 * middle_ohm)
    return {"replica_a_pull_up": ((vdd - rref) / current_a, vdd - rref),
            "replica_b_pull_down": (bottom / current_b, bottom)}


# Waveform sampling

def staircase(time, values, count=CODES, hold=CODE_HOLD, at=SAMPLE_AT):
    """Value of each step of a staircase, sampled at the fraction at of its window."""
    time = np.asarray(time)
    instants = (np.arange(count) + at) * hold
    if time.size < 2 or time[0] > instants[0] or time[-1] < instants[-1]:
        raise measure.MeasureError(f"the run does not cover {count} steps of {hold * 1e9:g} ns")
    return np.interp(instants, time, values)


def logic_levels(time, wave, instants, vdd):
    """Logic level of a wave at each instant; a value between the levels is an error."""
    time = np.asarray(time)
    instants = np.asarray(instants)
    if time.size < 2 or instants.min() < time[0] or instants.max() > time[-1]:
        raise measure.MeasureError("a sample falls outside the run")
    values = np.interp(instants, time, wave)
    undecided = (values > LOW_LEVEL * vdd) & (values < HIGH_LEVEL * vdd)
    if np.any(undecided):
        index = int(np.argmax(undecided))
        raise measure.MeasureError(f"{values[index]:.3f} V at {instants[index] * 1e9:.3f} ns is no logic level")
    return (values >= HIGH_LEVEL * vdd).astype(int)


def resolve_times(time, out_p, out_n, rises, vdd, window=CYCLE):
    """Time from each clock rise until the latch outputs first stand half the supply apart; NaN when
    they don't within the window."""
    time = np.asarray(time)
    rises = np.asarray(rises)
    if time.size < 2 or rises.min() < time[0] or rises.max() + window > time[-1]:
        raise measure.MeasureError("a clock rise falls outside the run")
    apart = measure.crossings(time, np.abs(np.asarray(out_p) - np.asarray(out_n)), 0.5 * vdd, direction=1)
    delays = []
    for rise in rises:
        inside = apart[(apart > rise) & (apart <= rise + window)]
        delays.append(inside[0] - rise if inside.size else np.nan)
    return np.array(delays)


def mean_between(time, values, start, stop):
    time = np.asarray(time)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean(np.asarray(values)[window]))


def read_run(path, names, stop_time):
    """Columns of a run that reached its stop time."""
    columns = measure.read_wrdata(path, names)
    if columns["time"][-1] < stop_time * (1 - 1e-6):
        raise measure.MeasureError(f"{path} stops at {columns['time'][-1] * 1e9:.3f} ns of {stop_time * 1e9:g} ns")
    return columns


def read_points(path, names, count):
    """Vectors of each operating point in a file that wrdata appends to, a header and one row a point."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"operating point file {path} not found")
    rows, header = [], None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        try:
            float(words[0])
        except ValueError:
            header = [word.lower() for word in words]
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise measure.MeasureError(f"operating point file {path} is garbled: {line[:80]}") from None
        if header is None or len(values) != len(header):
            raise measure.MeasureError(f"operating point file {path} has a row that fits no header: {line[:80]}")
        rows.append(dict(zip(header, values)))

    # every point, with every vector
    if len(rows) != count:
        raise measure.MeasureError(f"operating point file {path} holds {len(rows)} points, not {count}")
    points = []
    for index, row in enumerate(rows):
        missing = [name for name in names if name.lower() not in row]
        if missing:
            raise measure.MeasureError(f"point {index} of {path} lacks {', '.join(missing)}")
        point = {name: row[name.lower()] for name in names}
        if not all(np.isfinite(value) for value in point.values()):
            raise measure.MeasureError(f"point {index} of {path} holds a value that is not finite")
        points.append(point)
    return points


# Decks

def code_bits(code):
    """Bits of a 7-bit code, MSB first."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} does not fit in {CODE_BITS} bits")
    return [(code >> bit) & 1 for bit in reversed(range(CODE_BITS))]


def pwl(points, per_line=8):
    """PWL text of (time, value) pairs, a few pairs a line; a value may be a parameter expression."""
    pairs = [f"{time * 1e12:.1f}p {value}" for time, value in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def steps(changes, first):
    """PWL points of a signal that starts at first and changes with EDGE ramps at (time, value)."""
    points, value = [(0.0, first)], first
    for time, new in changes:
        points += [(time - EDGE / 2, value), (time + EDGE / 2, new)]
        value = new
    return points


def clock(rises, high_time):
    """PWL points of a clock high for high_time from each rise, with the fine step after each rise."""
    points = []
    for rise in rises:
        points += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}")]
        points += [(time, "{vdd}") for time in np.arange(rise + EDGE / 2 + FINE_STEP, rise + FINE_WINDOW, FINE_STEP)]
        points += [(rise + high_time - EDGE / 2, "{vdd}"), (rise + high_time + EDGE / 2, "0")]
    return points


def driven(name, net, value, ohms=DRIVE_OHM):
    """A bench source onto net through its source resistance."""
    return [f"V{name} {net}_source 0 {value}", f"R{name} {net}_source {net} {ohms:g}"]


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", f".include {CALIBRATION}", "",
            "* supplies", "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]


def sweep_deck(header, netlist):
    lines = deck_head("replica legs over all codes", header, netlist)

    # code staircase, one code every 1 ns
    lines.append("* code staircase, one code a nanosecond")
    lines.append("* Each code is read at the end of its nanosecond; at tt the legs settle within 0.1 ns of a change.")
    for bit in reversed(range(CODE_BITS)):
        half = CODE_HOLD * 2 ** bit * 1e12
        lines += driven(f"code{bit}", f"c{bit}", f"pulse(0 {{vdd}} {half - 5:g}p 10p 10p {half - 10:g}p {2 * half:g}p)")
    codes = " ".join(f"c{bit}" for bit in reversed(range(CODE_BITS)))
    lines += driven("on", "on", "{vdd}") + [""]

    # legs with VDD/4 across them
    lines += ["* pull-up leg with its out held a quarter supply below VDD",
              f"Xup {codes} {codes} on vss up vdd vss replica_leg", "Vup up 0 {0.75*vdd}", "",
              "* pull-down leg with its out held a quarter supply above VSS",
              f"Xdown {codes} {codes} vss on down vdd vss replica_leg", "Vdown down 0 {0.25*vdd}", "",
              "* replica A into the off-chip resistor",
              f"Xa {codes} {codes} on vss node_a vdd vss replica_leg", f"Rref node_a 0 {{{RREF_OHM:g}*rref_scale}}", ""]

    # analysis
    stop = CODES * CODE_HOLD
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {stop * 1e9:g}n 0 20p",
              "let g_up = i(vup) / (0.25 * v(vdd))",
              "let g_down = -i(vdown) / (0.25 * v(vdd))",
              "wrdata replica_sweep.dat g_up g_down v(node_a) v(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def ramp_points():
    """a - b of the offset ramp in mV, rising."""
    return [-value for value in reversed(RAMP_HALF_MV)] + list(RAMP_HALF_MV)


def check_schedule():
    """Swap state and a - b in mV at each clock of the comparator check, the clocks of each case as
    (swap, step, clocks), and the clocks of the ramps up and down, which run unswapped."""
    schedule, cases = [], []
    for swap in (0, 1):
        for step in STEPS_MV:
            cases.append((swap, step, list(range(len(schedule), len(schedule) + CLOCKS_PER_STEP))))
            schedule += [(swap, step)] * CLOCKS_PER_STEP
    ramp = ramp_points()
    up = list(range(len(schedule), len(schedule) + len(ramp)))
    down = list(range(up[-1] + 1, up[-1] + 1 + len(ramp)))
    schedule += [(0, value) for value in ramp + ramp[::-1]]
    return schedule, cases, up, down


def planted_points(planted_mv=PLANTED_MV):
    """a - b of each swap state's ramp in the planted case, rising, about both signs of the offset."""
    offsets = (np.arange(PLANTED_POINTS) - (PLANTED_POINTS - 1) / 2) * PLANTED_STEP_MV
    points = np.concatenate([-abs(planted_mv) + offsets, abs(planted_mv) + offsets])
    return [float(value) for value in np.round(points, 6)]


def planted_schedule(planted_mv=PLANTED_MV):
    """Swap state and a - b in mV at each clock of the planted case, and the clocks of each swap
    state's ramp."""
    ramp = planted_points(planted_mv)
    schedule = [(swap, value) for swap in (0, 1) for value in ramp]
    return schedule, {swap: [index + swap * len(ramp) for index in range(len(ramp))] for swap in (0, 1)}


def check_rises(clocks, period=CHECK_PERIOD):
    return CHECK_START + period / 2 + np.arange(clocks) * period


def comparator_deck(header, netlist, schedule, planted_mv=0.0, name="comparator_check", period=CHECK_PERIOD,
                    noise=None):
    """input_swap and strongarm at both levels, clocked through the schedule of (swap, a - b in mV), the
    clock high for half of each period. A planted offset is a source in series with the strongarm's
    inp, and noise holds a pair of source values for each level, put in series with its inp and inn."""
    rises = check_rises(len(schedule), period)
    stop = rises[-1] + period
    title = "input_swap and strongarm against the model"
    if planted_mv:
        title = f"input_swap and strongarm with {planted_mv:g} mV planted in series with inp"
    if noise:
        title = "input_swap and strongarm with a Gaussian source on each input"
    lines = deck_head(title, header, netlist)

    # clock, rising half a period after each input change
    lines += ["* comparator clock, high for half a period"]
    lines += driven("clk", "clk", pwl([(0.0, "0")] + clock(rises, period / 2))) + [""]

    # swap and a - b, changed half a period ahead of each rise
    changes = [rise - period / 2 for rise in rises]
    swaps = [(time, "{vdd}" if swap else "0") for time, (swap, _) in zip(changes, schedule)]
    differences = [(time, f"{value:.4f}m") for time, (_, value) in zip(changes, schedule)]
    lines += ["* swap state and a - b, shared by both levels"]
    lines += driven("swap", "swap", pwl(steps(swaps[1:], swaps[0][1])))
    lines += [f"Vstep step 0 {pwl(steps(differences[1:], differences[0][1]))}", ""]

    # one swap and comparator at each level
    for index, fraction in enumerate(INPUT_LEVELS):
        lines += [f"* {fraction:g} VDD: a steps about b, both through {SOURCE_OHM:g} Ohm",
                  f"Vref{index} ref{index} 0 {{{fraction}*vdd}}",
                  f"Ea{index} source{index} ref{index} step 0 1",
                  f"Ra{index} source{index} a{index} {SOURCE_OHM:g}",
                  f"Rb{index} ref{index} b{index} {SOURCE_OHM:g}",
                  f"Cwa{index} a{index} vss {{1.5f*cap_scale}}",
                  f"Cwb{index} b{index} vss {{1.5f*cap_scale}}"]

        # series sources between the swap and the comparator
        positive, negative = f"inp{index}", f"inn{index}"
        series = []
        if planted_mv:
            series.append(f"Vplanted{index} {positive} swapped_p{index} {planted_mv:g}m")
            positive = f"swapped_p{index}"
        if noise:
            series += [f"Vnoise_p{index} {positive} noisy_p{index} {noise[index][0]}",
                       f"Vnoise_n{index} {negative} noisy_n{index} {noise[index][1]}"]
            positive, negative = f"noisy_p{index}", f"noisy_n{index}"
        lines += [f"Xswap{index} a{index} b{index} swap {positive} {negative} vdd vss input_swap"] + series
        lines += [f"Xcomparator{index} inp{index} inn{index} clk q{index} vdd vss strongarm",
                  f"Cwq{index} q{index} vss {{1.5f*cap_scale}}", ""]

    # analysis
    vectors = ["v(vdd)"]
    for index in range(len(INPUT_LEVELS)):
        vectors += [f"v(q{index})", f"v(xcomparator{index}.out_p)", f"v(xcomparator{index}.out_n)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop * 1e9:.4f}n 0 10p",
              f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, vectors


def level_timing():
    """Start of each comparison of SEQUENCE, the times at which each leg is selected, and the stop time.

    The first leg is selected from the start, and each later leg LEAD_CYCLES before its first comparison.
    """
    starts, selects, time, leg = [], [(0.0, SEQUENCE[0][0])], 0.0, SEQUENCE[0][0]
    for pulldown, _ in SEQUENCE:
        if pulldown != leg:
            selects.append((time, pulldown))
            time += LEAD_CYCLES * CYCLE
            leg = pulldown
        starts.append(time)
        time += (COMPARISON_CYCLES + VOTE_CYCLES) * CYCLE
    return np.array(starts), selects, time


# Code nets of the level, MSB first, pull-up then pull-down
CODE_NETS = [f"{leg}_code{CODE_BITS - 1 - index}" for leg in ("pu", "pd") for index in range(CODE_BITS)]


def level_instance():
    """The calibration level with the off-chip reference resistor and the synchronizer's input load."""
    return ["* off-chip reference resistor and the logic's synchronizer input",
            f"Rref rref 0 {{{RREF_OHM:g}*rref_scale}}", "Csync cmp_out 0 {0.5f*cap_scale}", "",
            "* calibration level",
            "Xcal rref cal_enable cal_pulldown cmp_swap cmp_clk cmp_out " + " ".join(CODE_NETS) + " vdd vss calibration",
            ""]


def level_lines(title, header, netlist, pu_code, pd_code, controls, comment):
    """A deck's lines up to its analysis: the level at the given codes, with controls holding the source
    value of cal_enable, cal_pulldown, cmp_swap and cmp_clk, which comment describes."""
    lines = deck_head(title, header, netlist)

    # logic outputs
    lines.append(f"* logic outputs: {comment}")
    for name, net in (("enable", "cal_enable"), ("pulldown", "cal_pulldown"), ("swap", "cmp_swap"),
                      ("clk", "cmp_clk")):
        lines += driven(name, net, controls[net])
    lines.append("")

    # codes, each bit through its own source resistance
    lines += ["* codes, MSB first",
              "* Code ones come from a source apart from VDD, so the supply current holds only the level's.",
              "Vcode vcode 0 {vdd}"]
    bits = CODE_NETS
    levels = code_bits(pu_code) + code_bits(pd_code)
    lines += [f"R{bit} {bit} {'vcode' if level else 'vss'} {DRIVE_OHM:g}" for bit, level in zip(bits, levels)]
    lines.append("")

    # level and off-chip resistor
    lines += level_instance()
    return lines


def level_deck(header, netlist, pu_code, pd_code):
    starts, selects, stop = level_timing()
    high = "{vdd}"
    swaps = [(start, high if swap else "0") for start, (_, swap) in zip(starts, SEQUENCE)]
    pulldowns = [(time, high if pulldown else "0") for time, pulldown in selects]
    clocks = [(0.0, "0")] + clock(starts + SETTLE_CYCLES * CYCLE, CLOCK_CYCLES * CYCLE)
    controls = {"cal_enable": high, "cal_pulldown": pwl(steps(pulldowns[1:], pulldowns[0][1])),
                "cmp_swap": pwl(steps(swaps[1:], swaps[0][1])), "cmp_clk": pwl(clocks)}
    lines = level_lines(f"calibration level at pu_code {pu_code} and pd_code {pd_code}", header, netlist,
                        pu_code, pd_code, controls,
                        f"enabled, the pull-up selected from the start and the pull-down {LEAD_CYCLES} cycles "
                        "ahead of its comparisons, each leg unswapped and swapped")

    # analysis
    vectors = ["v(vdd)", "v(cmp_out)", "v(rref)", "v(xcal.node_b)", "v(xcal.ref_high)", "v(xcal.ref_mid)",
               "v(xcal.a)", "v(xcal.b)", "v(xcal.b_top)", "v(xcal.b_bottom)",
               "v(xcal.xcomparator.out_p)", "v(xcal.xcomparator.out_n)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop * 1e9:.4f}n 0 10p", "wrdata calibration_at.dat " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, vectors, starts


def disabled_deck(header, netlist, pu_code, pd_code):
    """The level at the given codes with cal_enable low and its comparator clocked once, up to the time at
    which the logic would enable it."""
    controls = {"cal_enable": "0", "cal_pulldown": "0", "cmp_swap": "0",
                "cmp_clk": pwl([(0.0, "0")] + clock([DISABLED_CLOCK], CYCLE))}
    lines = level_lines(f"calibration level disabled at pu_code {pu_code} and pd_code {pd_code}", header, netlist,
                        pu_code, pd_code, controls, "cal_enable low, one clock")
    vectors = ["v(vdd)", "i(vdd)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {ENABLE_TIME * 1e9:.4f}n 0 10p", "wrdata disabled.dat " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ENABLE_TIME, vectors


def points_deck(header, netlist, pairs):
    """The level enabled with its clock low, solved at each code pair in each state of SEQUENCE. Each code
    bit, the select and the swap come from a source whose gain from VDD is altered between solutions."""
    lines = deck_head(f"calibration level operating points at {len(pairs)} code pairs", header, netlist)

    # logic outputs
    bits = CODE_NETS
    controls = ["cal_pulldown", "cmp_swap"] + bits
    lines += ["* logic outputs: enabled and clock low, the select, swap and codes set before each solution"]
    lines += driven("enable", "cal_enable", "{vdd}") + driven("clk", "cmp_clk", "0")
    for net in controls:
        lines += [f"E{net} {net}_source 0 vdd 0 0", f"R{net} {net}_source {net} {DRIVE_OHM:g}"]
    lines.append("")

    # level and off-chip resistor
    lines += level_instance()

    # one solution for each state
    lines += ["* The direct Newton iteration fails at every solution of this level and gmin stepping converges,",
              "* so each solution starts with gmin stepping. Its steps of 100 instead of 10 took 45 CPU s",
              "* instead of 106 for 16 solutions at ss_cold and 25 instead of 55 at ff_cold, within 25 nV.",
              ".options noopiter gminfactor=100", ".control", "set wr_singlescale", "set wr_vecnames",
              "set appendwrite"]
    gains = dict.fromkeys(controls, 0)
    for pu_code, pd_code in pairs:
        levels = dict(zip(bits, code_bits(pu_code) + code_bits(pd_code)))
        for pulldown, swap in SEQUENCE:
            wanted = levels | {"cal_pulldown": pulldown, "cmp_swap": swap}
            lines += [f"alter e{net} gain = {wanted[net]}" for net in controls if wanted[net] != gains[net]]
            lines += ["op", f"wrdata {POINTS_FILE} " + " ".join(POINT_VECTORS)]
            gains = wanted
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(POINT_VECTORS)


def run_deck(folder, name, text, env):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    spice_env.run_ngspice(deck, env)
    return deck


# Benches

def replica_sweep(folder, header, netlist, env):
    """Chord conductance of both replica legs with VDD/4 across them, and replica A's node, at every code."""
    text, stop = sweep_deck(header, netlist)
    print(f"replica sweep: running {CODES} codes in {folder}", flush=True)
    run_deck(folder, "replica_sweep.sp", text, env)
    columns = read_run(Path(folder) / "replica_sweep.dat", ["g_up", "g_down", "v(node_a)", "v(vdd)"], stop)

    # sample every code
    time = columns["time"]
    pu = staircase(time, columns["g_up"])
    pd = staircase(time, columns["g_down"])
    node_a = staircase(time, columns["v(node_a)"])
    vdd = float(np.median(columns["v(vdd)"]))

    # figures
    pu_weak, pu_strong = range_margins(pu)
    pd_weak, pd_strong = range_margins(pd)
    pu_code, pd_code = balance_codes(pu, pd, node_a, vdd)
    print("replica sweep: done", flush=True)
    return {"vdd": vdd,
            "pu_conductance": pu.tolist(), "pd_conductance": pd.tolist(), "node_a": node_a.tolist(),
            "pu_weak_margin_pct": pu_weak, "pu_strong_margin_pct": pu_strong,
            "pd_weak_margin_pct": pd_weak, "pd_strong_margin_pct": pd_strong,
            "pu_largest_step_pct": largest_step_pct(pu), "pd_largest_step_pct": largest_step_pct(pd),
            "pu_monotonic": monotonic(pu), "pd_monotonic": monotonic(pd),
            "pu_nearest_code": nearest_code(pu, 1.0 / TARGET_OHM),
            "pd_nearest_code": nearest_code(pd, 1.0 / TARGET_OHM),
            "pu_balance_code": pu_code, "pd_balance_code": pd_code}


def comparator_check(folder, header, netlist, env):
    """Transistor input_swap and strongarm against the model's, and the offset from slow ramps."""
    schedule, case_clocks, up, down = check_schedule()
    text, stop, vectors = comparator_deck(header, netlist, schedule)
    print(f"comparator check: running {len(INPUT_LEVELS)} comparators for {len(schedule)} clocks in {folder}",
          flush=True)
    run_deck(folder, "comparator_check.sp", text, env)
    columns = read_run(Path(folder) / "comparator_check.dat", vectors, stop)
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))

    # decisions one cycle after each rise, and just before the next
    rises = check_rises(len(schedule))
    cases, offsets = [], []
    for index, fraction in enumerate(INPUT_LEVELS):
        q = columns[f"v(q{index})"]
        decided = logic_levels(time, q, rises + CYCLE - SAMPLE_LEAD, vdd)
        held = logic_levels(time, q, rises + CHECK_PERIOD - SAMPLE_LEAD, vdd)
        delays = resolve_times(time, columns[f"v(xcomparator{index}.out_p)"],
                               columns[f"v(xcomparator{index}.out_n)"], rises, vdd)

        # cases against the model
        for swap, step, clocks in case_clocks:
            a, b = fraction * vdd + step * 1e-3, fraction * vdd
            expected = model.comparator(*model.input_swap(a, b, swap))
            settled = bool(np.all(delays[clocks] < CYCLE - SAMPLE_LEAD)
                           and np.all(decided[clocks] == held[clocks]) and len(set(decided[clocks])) == 1)
            decision = int(decided[clocks][0]) if settled else None
            cases.append({"fraction": fraction, "swap": swap, "step_mv": step, "a": a, "b": b,
                          "decisions": decided[clocks].tolist(), "resolve_ps": float(np.max(delays[clocks]) * 1e12),
                          "settled": settled, "decision": decision,
                          "model": expected, "agrees": decision == expected})

        # offset from the ramps up and down, unswapped so that inp - inn is a - b
        ramp = np.array([value for _, value in schedule])
        rising, rising_width = ramp_edge_mv(ramp[up], decided[up])
        falling, falling_width = ramp_edge_mv(ramp[down], decided[down])
        offsets.append({"fraction": fraction, "swap": 0, "offset_mv": 0.0 - (rising + falling) / 2,
                        "hysteresis_mv": abs(rising - falling),
                        "resolution_mv": max(rising_width, falling_width)})

    differ = sum(not case["agrees"] for case in cases)
    print(f"comparator check: {differ} of {len(cases)} cases differ from the model", flush=True)
    return {"vdd": vdd, "cases": cases, "differ": differ, "offsets": offsets}


def planted_check(folder, header, netlist, env, planted_mv=PLANTED_MV):
    """Each swap state's edge with an offset planted in the comparator, and the pair's balance, at
    both levels."""
    schedule, ramps = planted_schedule(planted_mv)
    text, stop, vectors = comparator_deck(header, netlist, schedule, planted_mv, name="planted")
    print(f"planted offset: running {len(INPUT_LEVELS)} comparators with {planted_mv:g} mV on inp for "
          f"{len(schedule)} clocks in {folder}", flush=True)
    run_deck(folder, "planted.sp", text, env)
    columns = read_run(Path(folder) / "planted.dat", vectors, stop)
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))

    # votes one cycle after each rise, the swapped decision inverted back
    rises = check_rises(len(schedule))
    ramp = np.array([value for _, value in schedule])
    levels = []
    for index, fraction in enumerate(INPUT_LEVELS):
        decided = logic_levels(time, columns[f"v(q{index})"], rises + CYCLE - SAMPLE_LEAD, vdd)
        unswapped, unswapped_width = ramp_edge_mv(ramp[ramps[0]], decided[ramps[0]])
        swapped, swapped_width = ramp_edge_mv(ramp[ramps[1]], 1 - decided[ramps[1]])
        resolution = max(unswapped_width, swapped_width)
        faults = planted_verdict(unswapped, swapped, resolution, planted_mv)
        levels.append({"fraction": fraction, "unswapped_edge_mv": unswapped, "swapped_edge_mv": swapped,
                       "balance_mv": (unswapped + swapped) / 2, "resolution_mv": resolution, "faults": faults})
        print(f"planted offset at {fraction:g} VDD: edges {unswapped:+.3f} mV unswapped and {swapped:+.3f} mV "
              f"swapped, pair balanced at {(unswapped + swapped) / 2:+.3f} mV, resolution {resolution:g} mV"
              + ("" if not faults else "; " + "; ".join(faults)), flush=True)
    return {"planted_mv": planted_mv, "levels": levels}


def planted_figures(planted):
    """Printed figures of the planted offset case."""
    values = {"planted_offset_mv": planted["planted_mv"]}
    for item in planted["levels"]:
        level = "high" if item["fraction"] == FRACTION_HIGH else "mid"
        values[f"planted_unswapped_edge_{level}_mv"] = item["unswapped_edge_mv"]
        values[f"planted_swapped_edge_{level}_mv"] = item["swapped_edge_mv"]
        values[f"planted_balance_{level}_mv"] = item["balance_mv"]
    values["planted_resolution_mv"] = max(item["resolution_mv"] for item in planted["levels"])
    values["planted_pairs_not_cancelled"] = sum(bool(item["faults"]) for item in planted["levels"])
    return values


def disabled_current(folder, header, netlist, env, pu_code, pd_code):
    """Supply current of the level with cal_enable low, in A."""
    text, stop, vectors = disabled_deck(header, netlist, pu_code, pd_code)
    run_deck(folder, "disabled.sp", text, env)
    columns = read_run(Path(folder) / "disabled.dat", vectors, stop)
    disabled = -mean_between(columns["time"], columns["i(vdd)"], *DISABLED_WINDOW)
    if disabled >= DISABLED_LIMIT_A:
        print(f"calibration level: {disabled * 1e6:.2f} uA with cal_enable low, above the "
              f"{DISABLED_LIMIT_A * 1e6:g} uA aim; at the hot corners this is the off replica legs' leakage",
              flush=True)
    return disabled


def calibration_at(folder, header, netlist, env, pu_code, pd_code):
    """The whole level at the given codes, each leg compared unswapped and swapped as the logic does, and
    its supply current while disabled."""
    print(f"calibration level: running pu_code {pu_code}, pd_code {pd_code} in {folder}", flush=True)
    disabled = disabled_current(folder, header, netlist, env, pu_code, pd_code)
    text, stop, vectors, starts = level_deck(header, netlist, pu_code, pd_code)
    run_deck(folder, "calibration_at.sp", text, env)
    columns = read_run(Path(folder) / "calibration_at.dat", vectors, stop)
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))

    # sample each comparison
    rises = starts + SETTLE_CYCLES * CYCLE
    settle = rises - SAMPLE_LEAD
    decided = logic_levels(time, columns["v(cmp_out)"], rises + CYCLE - SAMPLE_LEAD, vdd)
    held = logic_levels(time, columns["v(cmp_out)"], starts + (COMPARISON_CYCLES + VOTE_CYCLES) * CYCLE - SAMPLE_LEAD,
                        vdd)
    delays = resolve_times(time, columns["v(xcal.xcomparator.out_p)"], columns["v(xcal.xcomparator.out_n)"],
                           rises, vdd)

    def at(name):
        return np.interp(settle, time, columns[name])

    volts = {name: at(f"v(xcal.{name})") for name in ("node_b", "ref_high", "ref_mid", "b_top", "b_bottom")}
    volts["rref"] = at("v(rref)")
    a, b = at("v(xcal.a)"), at("v(xcal.b)")
    comparisons = []
    for index, (pulldown, swap) in enumerate(SEQUENCE):
        node, reference = ((volts["node_b"], volts["ref_mid"]) if pulldown else (volts["rref"], volts["ref_high"]))
        comparisons.append({"pulldown": pulldown, "swap": swap, "node": float(node[index]),
                            "reference": float(reference[index]), "a": float(a[index]), "b": float(b[index]),
                            "decision": int(decided[index]), "held": bool(decided[index] == held[index]),
                            "resolve_ps": float(delays[index] * 1e12),
                            "resolved": bool(delays[index] < CYCLE - SAMPLE_LEAD),
                            "vote": model.too_strong(int(decided[index]), swap, pulldown)})
    return level_result(pu_code, pd_code, vdd, volts, comparisons) | {
        "analysis": "transient", "disabled_current_a": disabled, "disabled_within_limit": disabled < DISABLED_LIMIT_A}


def level_points(folder, header, netlist, env, pairs, check):
    """The level's operating points at each code pair. Each comparison's decision is taken from the
    comparator's inputs there and the offset that the comparator check measured at that leg's input
    level. Returns the results by (pu_code, pd_code), as calibration_at gives them but for the
    supply current and the latch's timing."""
    offsets = level_offsets(check)
    pairs = list(dict.fromkeys(tuple(pair) for pair in pairs))
    text, vectors = points_deck(header, netlist, pairs)
    folder = Path(folder)
    print(f"calibration level: solving {len(pairs)} code pairs at their operating points in {folder}", flush=True)

    # Remove an earlier file first, because the deck appends to it
    (folder / POINTS_FILE).unlink(missing_ok=True)
    run_deck(folder, "level_points.sp", text, env)
    points = read_points(folder / POINTS_FILE, vectors, len(pairs) * len(SEQUENCE))

    # decide each comparison as the comparator would
    results = {}
    for index, (pu_code, pd_code) in enumerate(pairs):
        states = points[index * len(SEQUENCE):(index + 1) * len(SEQUENCE)]
        vdd = float(np.median([point["v(vdd)"] for point in states]))
        volts = {name: np.array([point[f"v(xcal.{name})"] for point in states])
                 for name in ("node_b", "ref_high", "ref_mid", "b_top", "b_bottom")}
        volts["rref"] = np.array([point["v(rref)"] for point in states])
        comparisons = []
        for point, (pulldown, swap) in zip(states, SEQUENCE):
            node, reference = ((point["v(xcal.node_b)"], point["v(xcal.ref_mid)"]) if pulldown
                               else (point["v(rref)"], point["v(xcal.ref_high)"]))
            decision = model.comparator(point["v(xcal.inp)"], point["v(xcal.inn)"], offsets[pulldown])
            comparisons.append({"pulldown": pulldown, "swap": swap, "node": node, "reference": reference,
                                "a": point["v(xcal.a)"], "b": point["v(xcal.b)"], "inp": point["v(xcal.inp)"],
                                "inn": point["v(xcal.inn)"], "offset_mv": offsets[pulldown] * 1e3,
                                "decision": decision, "vote": model.too_strong(decision, swap, pulldown)})
        results[(pu_code, pd_code)] = level_result(pu_code, pd_code, vdd, volts, comparisons) | {
            "analysis": "operating point"}
    return results


def calibration_around(base, corner, header, netlist, env, pu_code, pd_code, workers=WORKERS):
    """calibration_at the given codes, and with each leg one code below and above while the other leg
    stays, so that each leg's votes can be seen to rise with its own code. Returns the results by
    (pu_code, pd_code)."""
    pairs = [(pu_code, pd_code)]
    for shift in (-1, 1):
        pairs += [(pu_code + shift, pd_code)] if 0 <= pu_code + shift < CODES else []
        pairs += [(pu_code, pd_code + shift)] if 0 <= pd_code + shift < CODES else []

    def run(pair):
        folder = Path(base) / f"calibration_{corner}_level_{pair[0]}_{pair[1]}"
        return pair, calibration_at(folder, header, netlist, env, *pair)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(run, pairs))


# Command line

def sweep_figures(sweep):
    """Printed figures of the replica sweep: range margins, largest steps and nearest codes."""
    return {name: sweep[name] for name in (
        "pu_weak_margin_pct", "pu_strong_margin_pct", "pd_weak_margin_pct", "pd_strong_margin_pct",
        "pu_largest_step_pct", "pd_largest_step_pct", "pu_nearest_code", "pd_nearest_code")}


def comparator_figures(check):
    """Printed figures of the comparator check."""
    values = {"comparator_cases": len(check["cases"]), "comparator_differ": check["differ"],
              "comparator_resolve_ps": float(np.max([case["resolve_ps"] for case in check["cases"]]))}
    for offset in check["offsets"]:
        level = "high" if offset["fraction"] == FRACTION_HIGH else "mid"
        values[f"comparator_offset_{level}_mv"] = offset["offset_mv"]
        values[f"comparator_hysteresis_{level}_mv"] = offset["hysteresis_mv"]
    values["comparator_offset_resolution_mv"] = max(offset["resolution_mv"] for offset in check["offsets"])
    return values


def figures(sweep, check, runs):
    """Printed figures of one corner; runs holds calibration_at results by (pu_code, pd_code)."""
    values = sweep_figures(sweep) | comparator_figures(check)
    values["pu_balance_code"] = sweep["pu_balance_code"]
    values["pd_balance_code"] = sweep["pd_balance_code"]

    # level at the balance codes
    pu_code, pd_code = sweep["pu_balance_code"], sweep["pd_balance_code"]
    balance = runs[(pu_code, pd_code)]
    values["pu_votes"] = balance["votes"]["pull_up"]
    values["pd_votes"] = balance["votes"]["pull_down"]
    values["pu_node_error_mv"] = balance["node_error_mv"]["pull_up"]
    values["pd_node_error_mv"] = balance["node_error_mv"]["pull_down"]
    values["ref_high_error_mv"] = balance["reference_error_mv"]["high"]
    values["ref_mid_error_mv"] = balance["reference_error_mv"]["mid"]
    values["disabled_current_ua"] = balance["disabled_current_a"] * 1e6
    values["unsettled_comparisons"] = sum(not (item["held"] and item["resolved"]) for item in balance["comparisons"])

    # votes one code either side, each leg moved alone
    for shift, suffix in ((-1, "minus1"), (1, "plus1")):
        if (pu_code + shift, pd_code) in runs:
            values[f"pu_votes_{suffix}"] = runs[(pu_code + shift, pd_code)]["votes"]["pull_up"]
        if (pu_code, pd_code + shift) in runs:
            values[f"pd_votes_{suffix}"] = runs[(pu_code, pd_code + shift)]["votes"]["pull_down"]
    return values


def run_corner(base, corner, around=False):
    """Sweep and comparator check side by side, then the level at the balance codes."""
    def environment(part):
        folder = Path(base) / f"calibration_{corner}_{part}"
        header, netlist, _, env = spice_env.environment(folder)
        return folder, header, netlist, env

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweep = pool.submit(replica_sweep, *environment("sweep"))
        check = pool.submit(comparator_check, *environment("comparator"))
        sweep, check = sweep.result(), check.result()

    # level at the balance codes
    pu_code, pd_code = sweep["pu_balance_code"], sweep["pd_balance_code"]
    folder, header, netlist, env = environment("level")
    if around:
        runs = calibration_around(base, corner, header, netlist, env, pu_code, pd_code)
    else:
        runs = {(pu_code, pd_code): calibration_at(folder, header, netlist, env, pu_code, pd_code)}
    return figures(sweep, check, runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the replicas, check the comparator and run the "
                                                 "calibration level.")
    parser.add_argument("--corner", default="tt", help="corner name, or all")
    parser.add_argument("--around", action="store_true",
                        help="also run the level with each leg one code below and above")
    args = parser.parse_args(argv)

    # Under signoff the corner, header, netlist and folder come from the environment.
    if os.environ.get("SIGNOFF_HEADER"):
        runs = [(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]))]
    else:
        corners = CORNERS if args.corner == "all" else (args.corner,)
        runs = [(corner, ROOT / "build" / "runs") for corner in corners]

    for corner, base in runs:
        try:
            if not os.environ.get("SIGNOFF_HEADER"):
                os.environ["SIGNOFF_CORNER"] = corner
            values = run_corner(base, corner, args.around)
        except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
            print(f"calibration {corner} failed: {failure}", file=sys.stderr, flush=True)
            return 1
        if len(runs) > 1:
            print(f"calibration {corner}: figures", flush=True)
        for name, value in values.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
