"""Tap-path testbench"""

import argparse
import csv
import datetime
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import measure, prbs, spice_env
from bench.lane_deck import CLOCK_START, EDGE, code_bits, phase_sources
from bench.slice_dc_sweep import NEAREST_CODES as CODES
from model import slice_map
from spice.generate import driver as driver_netlist

ROOT = spice_env.ROOT
FFE_MUX = ROOT / "spice" / "ffe_mux.sp"
RECORD = ROOT / "doc" / "runs" / "tap_path.csv"

UI = measure.UI
PHASE_PERIOD = 4 * UI
PHASES = ("cb0", "cb90", "cb180", "cb270")
CLOCK_OHMS = 50
LANE_OHMS = 500
PAD_OHMS = 50
PRE_SLICES = 4
POST_SLICES = 8

# The rank 2 lanes change 95 to 135 ps after the cb0 rise over the corners, the fast corners first
# (the serializer's divider runs on cb90). The clock buffer puts cb0 about 16 ps after the source
# edge at tt, 23 ps at ss and 12 ps at ff.
LANE_ARRIVAL = {"tt": 115e-12, "ss": 135e-12, "ff": 95e-12}
CLOCK_BUFFER_DELAY = {"tt": 16e-12, "ss": 23e-12, "ff": 12e-12}

# Run 40 clock cycles (160 UI) and measure from cycle 6, once every latch holds lane data.
CYCLES = 40
FIRST_CYCLE = 6
STOP_TIME = CLOCK_START + (CYCLES + 1) * PHASE_PERIOD
MAX_STEP = 1e-12
RUN_TIMEOUT = 3 * 3600

# Budgets of the tap lines at every corner
MIN_PULSE_PS = 34.0
MAX_SKEW_PS = 2.0
MAX_SPREAD_PS = 2.0

# Measured slices of the grouped driver at pre 4 and post 8, with the line that drive_p follows
SLICES = {"main": ("xs0_main", "xs1_main"), "pre": ("xs0_pre",), "post": ("xs0_post",)}
DRIVE_P_LINE = {"main": "main", "pre": "pre_b", "post": "post_b"}
LINES = ("pre", "pre_b", "main", "main_b", "post", "post_b")
BIT_SHIFT = {"pre": -1, "main": 0, "post": 1}

# Subcircuits of the deck; a bench may put its own copies in their place
CELLS = {"ffe_mux": "ffe_mux", "driver": "driver_grouped", "divider": "div2",
         "ck0": "clock_buffer", "ck90": "clock_buffer", "ck180": "clock_buffer", "ck270": "clock_buffer"}

INSTANCE = re.compile(r"^(x\S+)\s+(.*?)\s+(retime_latch|mux4)\s*$", re.I | re.M)
FFE_PORTS = ("lane0", "lane1", "lane2", "lane3") + PHASES


class MeasureError(measure.MeasureError):
    pass


# Block structure

def ffe_structure(text):
    """Retiming latches as (name, d, ck, q, qb) and mux4s as (name, inputs, y) from the ffe_mux text.

    A latch whose input is tied to a rail is a dummy clock load and is left out.
    """
    latches, muxes = [], []
    for name, nodes, kind in INSTANCE.findall(text):
        nodes = nodes.split()
        if kind.lower() == "retime_latch":
            if len(nodes) != 6:
                raise ValueError(f"retime_latch {name} has {len(nodes)} nodes, not 6")
            if nodes[0] not in ("vdd", "vss"):
                latches.append((name, *nodes[:4]))
        else:
            if len(nodes) != 11 or tuple(nodes[4:8]) != PHASES:
                raise ValueError(f"mux4 {name} is not wired to {' '.join(PHASES)} in order")
            muxes.append((name, nodes[:4], nodes[8]))
    if not latches or not muxes:
        raise ValueError("the ffe_mux text holds no retime_latch or no mux4")
    return latches, muxes


def net(name):
    """Bench net of an ffe_mux net: its ports are bench nets, the rest lie inside xffe."""
    return name if name in FFE_PORTS else f"xffe.{name}"


def lane_arrival(corner):
    return LANE_ARRIVAL[spice_env.find_corner(corner)["process"]]


def clock_buffer_delay(corner):
    return CLOCK_BUFFER_DELAY[spice_env.find_corner(corner)["process"]]


# Deck

def lane_pwl(bits, first_change):
    """PWL of one lane that takes bits[m] from first_change + m cycles, with EDGE ramps."""
    values = ["{vdd}" if bit else "0" for bit in bits]
    points = [f"0 {values[0]}"]
    for cycle in range(1, len(bits)):
        if bits[cycle] != bits[cycle - 1]:
            change = first_change + cycle * PHASE_PERIOD
            points += [f"{(change - EDGE / 2) * 1e12:.1f}p {values[cycle - 1]}",
                       f"{(change + EDGE / 2) * 1e12:.1f}p {values[cycle]}"]
    return " ".join(points)


def sent_bits():
    return prbs.prbs7(4 * CYCLES)


def lane_change_time(corner, arrival=None, buffer_delay=None):
    """First lane change: the arrival after the cb0 rise of cycle 0, which carries bits 0 to 3."""
    arrival = lane_arrival(corner) if arrival is None else arrival
    buffer_delay = clock_buffer_delay(corner) if buffer_delay is None else buffer_delay
    return CLOCK_START + EDGE / 2 + buffer_delay + arrival


def probes(latches, muxes):
    """Vectors to save: phases, lanes, every latch input and output, mux4 outputs, tap lines, drive nodes."""
    nodes = list(PHASES) + ["lane0", "lane1", "lane2", "lane3"]
    for _, d, _, q, qb in latches:
        nodes += [net(d), net(q), net(qb)]
    nodes += [net(y) for _, _, y in muxes]
    nodes += [f"{line}_s{segment}" for segment in range(slice_map.SEGMENTS) for line in LINES]
    for groups in SLICES.values():
        for group in groups:
            nodes += [f"xdrv.{group}.drive_p", f"xdrv.{group}.drive_n"]
    nodes += ["padp", "padn"]
    unique = list(dict.fromkeys(nodes))
    return [f"v({node})" for node in unique] + ["i(vdd_clock)", "i(vdd_ffe)", "i(vdd_driver)"]


def deck_text(corner, header, netlist, driver, vectors, arrival=None, ffe_mux=FFE_MUX, cells=CELLS, codes=None,
              bits=None, stop_time=STOP_TIME, max_step=MAX_STEP, buffer_delay=None):
    if codes is None and corner not in CODES:
        raise ValueError(f"no slice codes for corner {corner}")
    pu_code, pd_code = CODES[corner] if codes is None else codes
    bits = sent_bits() if bits is None else bits
    arrival = lane_arrival(corner) if arrival is None else arrival
    first_change = lane_change_time(corner, arrival, buffer_delay)
    lines = [f"notch-relay tap path at {corner}",
             f".include {header}", f".include {netlist}", f".include {ffe_mux}", f".include {driver}", ""]

    # supplies
    lines += ["* each block has its own supply so that its power can be read alone",
              "Vdd_clock vdd_clock 0 {vdd}", "Vdd_ffe vdd_ffe 0 {vdd}", "Vdd_driver vdd_driver 0 {vdd}",
              "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]

    # clock phases through the clock buffers
    lines.append("* four 6.25 GHz phases through the clock buffers")
    lines += phase_sources(CLOCK_OHMS)
    lines += [f"Xbuffer_{name} {name} {phase} vdd_clock vss {cells[name]}"
              for name, phase in zip(("ck0", "ck90", "ck180", "ck270"), PHASES)]
    lines += ["* the fast divider's clock pin on cb90, held in reset",
              f"Xdivider cb90 vdd divider_q divider_qb vdd vss {cells['divider']}",
              "Cw_divider_cb90 cb90 vss {0.3f*cap_scale}"]
    lines += ["* phase wires from the clock buffers to the block, 30 um each"]
    lines += [f"Cw_{phase} {phase} vss {{4.5f*cap_scale}}" for phase in PHASES]
    lines.append("")

    # lanes
    lines.append(f"* rank 2 lanes, PRBS7 bit 4m+i on lane i, changing {arrival * 1e12:.0f} ps "
                 "after the cb0 rise of cycle m")
    for lane in range(4):
        lines += [f"Vlane{lane} lane{lane}_source 0 pwl({lane_pwl(bits[lane::4], first_change)})",
                  f"Rlane{lane} lane{lane}_source lane{lane} {LANE_OHMS}",
                  f"Cw_lane{lane} lane{lane} vss {{3f*cap_scale}}"]
    lines.append("")

    # block under test
    segments = " ".join(f"{line}_s{segment}" for segment in range(slice_map.SEGMENTS) for line in LINES)
    lines += ["* retiming and tap muxes",
              f"Xffe lane0 lane1 lane2 lane3 {' '.join(PHASES)} {segments} vdd_ffe vss {cells['ffe_mux']}", ""]

    # driver
    ties = {0: "vss", 1: "vdd"}
    selects = [ties[bit] for pair in slice_map.tap_selects(PRE_SLICES, POST_SLICES) for bit in pair]
    code_ties = [ties[bit] for bit in code_bits(pu_code) + code_bits(pd_code)]
    lines += [f"* driver grouped by segment and tap at pre {PRE_SLICES} post {POST_SLICES}, "
              f"pu_code {pu_code}, pd_code {pd_code}",
              f"Xdrv {segments} " + " ".join(selects) + " " + " ".join(code_ties) + " padp padn vdd_driver vss "
              f"{cells['driver']}", ""]

    # pads
    lines += ["* pads into 50 Ohm to mid-rail", "Vmid mid 0 {vdd/2}",
              f"Rpadp padp mid {PAD_OHMS}", f"Rpadn padn mid {PAD_OHMS}", ""]

    # analysis
    lines += ["* start from zero; the first cycles, which set every latch, are not measured",
              ".options klu", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              f"tran 0.5p {stop_time * 1e9:.4f}n 0 {max_step * 1e12:g}p uic",
              "wrdata tap_path.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurements

def pulses(time, values, level, start, stop):
    """(start, width, polarity) of each pulse whose both edges lie in [start, stop]; polarity 1 is high."""
    edges = measure.crossings(time, values, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return np.zeros((0, 3))
    after = np.interp((edges[:-1] + edges[1:]) / 2, time, values) > level
    return np.column_stack((edges[:-1], np.diff(edges), after.astype(float)))


def one_ui_pulses(time, values, level, start, stop):
    """Pulses shorter than 1.5 UI: one-UI pulses, and any narrower glitch, which counts against them."""
    found = pulses(time, values, level, start, stop)
    return found[found[:, 1] < 1.5 * UI]


def narrowest_pulse(time, values, level, start, stop, least=4):
    found = one_ui_pulses(time, values, level, start, stop)
    if found.shape[0] < least:
        raise MeasureError(f"only {found.shape[0]} one-UI pulses between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[:, 1].min())


def drive_skew(time, true, complement, level, start, stop, least=8):
    """Largest crossing time of true less that of the nearest opposite crossing of complement, by size.

    Every crossing of true must have its opposite crossing on complement within half a UI.
    """
    rising = measure.crossings(time, true, level, +1)
    falling = measure.crossings(time, true, level, -1)
    against_falling = measure.crossings(time, complement, level, -1)
    against_rising = measure.crossings(time, complement, level, +1)
    skews = []
    for edges, others in ((rising, against_falling), (falling, against_rising)):
        edges = edges[(edges >= start) & (edges <= stop)]
        for edge in edges:
            if others.size == 0:
                raise MeasureError("the complement never crosses")
            nearest = others[np.argmin(np.abs(others - edge))]
            if abs(nearest - edge) > UI / 2:
                raise MeasureError(f"a crossing at {edge * 1e9:.4f} ns has no opposite crossing within half a UI")
            skews.append(edge - nearest)
    if len(skews) < least:
        raise MeasureError(f"only {len(skews)} crossings to compare")
    skews = np.array(skews)
    return float(skews[np.argmax(np.abs(skews))])


def window_spread(time, values, level, phase_time, start, stop):
    """Largest less smallest mean one-UI pulse width among the four windows, worse polarity.

    A pulse belongs to the window in which it starts, counted in UI from phase_time on the grid of
    the waveform's own crossings. Only which pulses share a window matters, so phase_time may be any
    rising crossing of any phase.
    """
    found = one_ui_pulses(time, values, level, start, stop)
    if found.shape[0] == 0:
        raise MeasureError("no one-UI pulse")
    edges = measure.crossings(time, values, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    grid = np.angle(np.mean(np.exp(2j * np.pi * (edges - phase_time) / UI))) / (2 * np.pi) * UI
    windows = np.round((found[:, 0] - phase_time - grid) / UI).astype(int) % 4
    spreads = []
    for polarity in (0.0, 1.0):
        means = []
        for window in range(4):
            widths = found[(windows == window) & (found[:, 2] == polarity), 1]
            if widths.size == 0:
                raise MeasureError(f"no {'high' if polarity else 'low'} one-UI pulse in window {window}")
            means.append(widths.mean())
        spreads.append(max(means) - min(means))
    return float(max(spreads))


def stable_slack(changes, opens, closes):
    """Setup and hold slack of data that must hold still from each open to its close.

    Setup is the open less the last change since the previous close, hold the next change before
    the next open less the close. A change inside an interval counts against whichever end is nearer.
    """
    setups, holds = [], []
    for index, (opening, closing) in enumerate(zip(opens, closes)):
        if closing <= opening:
            raise MeasureError("an interval closes before it opens")
        previous = closes[index - 1] if index else -np.inf
        following = opens[index + 1] if index + 1 < len(opens) else np.inf
        before = changes[(changes > previous) & (changes <= opening)]
        if before.size:
            setups.append(opening - before.max())
        after = changes[(changes >= closing) & (changes < following)]
        if after.size:
            holds.append(after.min() - closing)
        for change in changes[(changes > opening) & (changes < closing)]:
            if change - opening < closing - change:
                setups.append(opening - change)
            else:
                holds.append(change - closing)
    return setups, holds


def intervals(opening_edges, closing_edges, start, stop):
    """Each opening edge in [start, stop] paired with the first closing edge after it, within a cycle."""
    opens, closes = [], []
    for edge in opening_edges[(opening_edges >= start) & (opening_edges <= stop)]:
        later = closing_edges[closing_edges > edge]
        if later.size == 0 or later[0] - edge > PHASE_PERIOD:
            raise MeasureError(f"the interval opened at {edge * 1e9:.4f} ns never closes")
        opens.append(edge)
        closes.append(later[0])
    if len(opens) < 2:
        raise MeasureError("fewer than two intervals to judge")
    return np.array(opens), np.array(closes)


def window_slack(time, data, opening, closing, level, start, stop):
    """Data of one mux4 input against its window, from the opening phase's rise to the closing phase's fall."""
    opens, closes = intervals(measure.crossings(time, opening, level, +1),
                              measure.crossings(time, closing, level, -1), start, stop)
    return stable_slack(measure.crossings(time, data, level), opens, closes)


def latch_slack(time, data, clock_wave, level, start, stop):
    """Latch input against its closing edge, where it must hold still."""
    closes = measure.crossings(time, clock_wave, level, -1)
    closes = closes[(closes >= start) & (closes <= stop)]
    if closes.size < 2:
        raise MeasureError("fewer than two closing edges to judge")
    return stable_slack(measure.crossings(time, data, level), closes, closes + 1e-15)


def decide(time, values, level, start, stop):
    """Decisions at the middle of each UI of the grid that the crossings lie on, and their times."""
    edges = measure.crossings(time, values, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    phase, _ = measure.grid_phase(edges)
    first = np.ceil((start - phase) / UI) * UI + phase + UI / 2
    centers = np.arange(first, stop - UI / 2, UI)
    return np.interp(centers, time, values) > level, centers


def align(decisions, centers, bits, bit_times, invert=False):
    """Bit errors and delay of the decisions against the bits sent at bit_times, at the best alignment."""
    expected = (bits == 0) if invert else (bits == 1)
    count = decisions.size
    best = None
    for offset in range(0, bits.size - count + 1):
        errors = int(np.count_nonzero(decisions != expected[offset:offset + count]))
        if best is None or errors < best[0]:
            best = (errors, offset)
    if best is None:
        raise MeasureError("fewer bits sent than decided")
    errors, offset = best
    return errors, float(np.median(centers - bit_times[offset:offset + count]))


# Run

def read_waves(path, vectors):
    waves = measure.read_wrdata(path, vectors)
    if waves["time"][-1] < STOP_TIME * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {waves['time'][-1] * 1e9:.3f} ns of {STOP_TIME * 1e9:.3f} ns")
    return waves


def measure_run(waves, corner, latches, muxes, vdd, arrival=None, buffer_delay=None):
    time = waves["time"]
    level = vdd / 2
    start = CLOCK_START + FIRST_CYCLE * PHASE_PERIOD
    stop = time[-1] - UI
    figures = {}

    def wave(node):
        return waves[f"v({node})"]

    # sent bits and their nominal times on the tap lines, a UI apart
    bits = sent_bits()
    bit_times = lane_change_time(corner, arrival, buffer_delay) + np.arange(bits.size) * UI

    # tap lines: bits, window spread
    spreads, line_delay = [], {}
    phase_time = measure.crossings(time, wave("cb0"), level, +1)[0]
    for segment in range(slice_map.SEGMENTS):
        for line in LINES:
            node = f"{line}_s{segment}"
            decisions, centers = decide(time, wave(node), level, start, stop)
            errors, delay = align(decisions, centers, bits, bit_times, invert=line.endswith("_b"))
            if errors:
                raise MeasureError(f"{node} carries {errors} wrong bits")
            line_delay[node] = delay
            spreads.append(window_spread(time, wave(node), level, phase_time, start, stop))
    for _, _, y in muxes:
        spreads.append(window_spread(time, wave(net(y)), level, phase_time, start, stop))
    figures["window_spread_ps"] = max(spreads) * 1e12

    # pre and post lines carry the next and the previous bit
    for segment in range(slice_map.SEGMENTS):
        main = line_delay[f"main_s{segment}"]
        for tap, shift in BIT_SHIFT.items():
            for suffix in ("", "_b"):
                offset = line_delay[f"{tap}{suffix}_s{segment}"] - main - shift * UI
                if abs(offset) > UI / 2:
                    raise MeasureError(f"{tap}{suffix}_s{segment} is {offset / UI:+.2f} UI off its place "
                                       "against main")

    # drive nodes: bits, narrowest one-UI pulse, skew
    skews, drive_delay = [], {}
    for tap, groups in SLICES.items():
        widths = {"p": [], "n": []}
        for group in groups:
            true_node, complement_node = f"xdrv.{group}.drive_p", f"xdrv.{group}.drive_n"
            for pin, node in (("p", true_node), ("n", complement_node)):
                decisions, centers = decide(time, wave(node), level, start, stop)
                invert = (pin == "n") != DRIVE_P_LINE[tap].endswith("_b")
                errors, drive_delay[(group, pin)] = align(decisions, centers, bits, bit_times, invert)
                if errors:
                    raise MeasureError(f"{node} carries {errors} wrong bits")
                widths[pin].append(narrowest_pulse(time, wave(node), level, start, stop))
            skews.append(drive_skew(time, wave(true_node), wave(complement_node), level, start, stop))
        figures[f"pulse_{tap}_drive_p_ps"] = min(widths["p"]) * 1e12
        figures[f"pulse_{tap}_drive_n_ps"] = min(widths["n"]) * 1e12

    # pre and post slices send the next and the previous bit
    main = drive_delay[(SLICES["main"][0], "p")]
    for (group, pin), delay in drive_delay.items():
        tap = next(tap for tap, groups in SLICES.items() if group in groups)
        offset = delay - main - BIT_SHIFT[tap] * UI
        if abs(offset) > UI / 2:
            raise MeasureError(f"drive_{pin} of {group} is {offset / UI:+.2f} UI off its place against main")
    figures["pulse_min_ps"] = min(value for name, value in figures.items() if name.startswith("pulse_"))
    worst = max(skews, key=abs)
    figures["drive_skew_ps"] = abs(worst) * 1e12
    figures["drive_skew_signed_ps"] = worst * 1e12

    # latch q against qb, where both feed a mux4
    feeding = {data for _, inputs, _ in muxes for data in inputs}
    paired = [(q, qb) for _, _, _, q, qb in latches if q in feeding and qb in feeding]
    if not paired:
        raise MeasureError("no latch drives a true and a complement mux4")
    figures["latch_q_skew_ps"] = abs(max((drive_skew(time, wave(net(q)), wave(net(qb)), level, start, stop, least=2)
                                          for q, qb in paired), key=abs)) * 1e12

    # retiming slack: latch inputs against their closing edges, latch outputs against their windows
    latch_setup, latch_hold = [], []
    for _, d, ck, _, _ in latches:
        setups, holds = latch_slack(time, wave(net(d)), wave(net(ck)), level, start, stop)
        latch_setup += setups
        latch_hold += holds
    window_setup, window_hold = [], []
    for _, inputs, _ in muxes:
        for window, data in enumerate(inputs):
            setups, holds = window_slack(time, wave(net(data)), wave(PHASES[window]), wave(PHASES[window - 1]),
                                         level, start, stop)
            window_setup += setups
            window_hold += holds
    for name, values in (("latch_setup", latch_setup), ("latch_hold", latch_hold),
                         ("window_setup", window_setup), ("window_hold", window_hold)):
        if not values:
            raise MeasureError(f"no {name.replace('_', ' ')} figure: the data never changed")
        figures[f"{name}_slack_ps"] = min(values) * 1e12
    figures["retime_setup_slack_ps"] = min(figures["latch_setup_slack_ps"], figures["window_setup_slack_ps"])
    figures["retime_hold_slack_ps"] = min(figures["latch_hold_slack_ps"], figures["window_hold_slack_ps"])

    # lane arrival after the cb0 rise, as the bench drives it
    cb0 = measure.crossings(time, wave("cb0"), level, +1)
    lane_edges = measure.crossings(time, wave("lane0"), level)
    lane_edges = lane_edges[lane_edges > start]
    figures["lane_arrival_ps"] = float(np.median([edge - cb0[cb0 < edge].max() for edge in lane_edges])) * 1e12

    # block power over whole cycles
    span = (time >= start) & (time <= start + (int((stop - start) / PHASE_PERIOD)) * PHASE_PERIOD)
    for block in ("clock", "ffe", "driver"):
        current = waves[f"i(vdd_{block})"][span]
        figures[f"{block}_power_uw"] = float(-vdd * np.trapezoid(current, time[span])
                                             / (time[span][-1] - time[span][0])) * 1e6
    return figures


FIGURES = ("pulse_main_drive_p_ps", "pulse_main_drive_n_ps", "pulse_pre_drive_p_ps", "pulse_pre_drive_n_ps",
           "pulse_post_drive_p_ps", "pulse_post_drive_n_ps", "pulse_min_ps", "drive_skew_ps", "drive_skew_signed_ps",
           "window_spread_ps", "latch_setup_slack_ps", "latch_hold_slack_ps", "window_setup_slack_ps",
           "window_hold_slack_ps", "retime_setup_slack_ps", "retime_hold_slack_ps", "latch_q_skew_ps", "lane_arrival_ps",
           "clock_power_uw", "ffe_power_uw", "driver_power_uw")


def misses(figures):
    """The budgets that the figures miss, as text."""
    found = []
    if figures["pulse_min_ps"] < MIN_PULSE_PS:
        found.append(f"one-UI pulse {figures['pulse_min_ps']:.2f} ps is under {MIN_PULSE_PS:g} ps")
    if figures["drive_skew_ps"] > MAX_SKEW_PS:
        found.append(f"drive skew {figures['drive_skew_ps']:.2f} ps is over {MAX_SKEW_PS:g} ps")
    if figures["window_spread_ps"] > MAX_SPREAD_PS:
        found.append(f"window spread {figures['window_spread_ps']:.2f} ps is over {MAX_SPREAD_PS:g} ps")
    for name in ("retime_setup_slack_ps", "retime_hold_slack_ps"):
        if figures[name] <= 0:
            found.append(f"{name} {figures[name]:.2f} is not positive")
    return found


def leaf_netlist(folder):
    """Every leaf netlist in folder, in one text."""
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise FileNotFoundError(f"no leaf netlists in {folder}; run make first")
    return "\n".join(path.read_text() for path in files)


def run_corner(corner, folder, arrival=None, netlist_folder=spice_env.NETLIST_DIR, ffe_mux=FFE_MUX, driver=None):
    """Write, run and measure the tap path, on copies of ffe_mux and of the grouped driver at pre 4 and
    post 8 when they are given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice_env.corners()[corner]["vdd"]
    latches, muxes = ffe_structure(Path(ffe_mux).read_text())
    vectors = probes(latches, muxes)

    # write the deck
    header = folder / "header.spice"
    header.write_text(spice_env.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(leaf_netlist(netlist_folder))
    if driver is None:
        driver = folder / "driver_grouped.sp"
        driver.write_text("\n".join(driver_netlist.grouped(PRE_SLICES, POST_SLICES)))
    deck = folder / "tap_path.sp"
    deck.write_text(deck_text(corner, header, netlist, driver, vectors, arrival, ffe_mux))
    waveform = folder / "tap_path.dat"
    if waveform.exists():
        waveform.unlink()
    spice_env.write_spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"tap path {corner}: deck {deck}, {STOP_TIME * 1e9:.2f} ns at {MAX_STEP * 1e12:g} ps step, "
          f"codes {CODES[corner][0]} and {CODES[corner][1]}", flush=True)

    # run and measure
    began = clock.monotonic()
    spice_env.run_ngspice(deck, env, timeout_s=RUN_TIMEOUT)
    print(f"tap path {corner}: ngspice finished in {clock.monotonic() - began:.0f} s", flush=True)
    return measure_run(read_waves(waveform, vectors), corner, latches, muxes, vdd, arrival)


def recorded_run(corner, folder, arrival=None):
    """Figures of a finished run measured again from its folder, with the run's date and the seconds
    from its deck to its waveform file. ngspice prints no analysis time for a run from .control."""
    folder = Path(folder)
    latches, muxes = ffe_structure(FFE_MUX.read_text())
    waveform, deck = folder / "tap_path.dat", folder / "tap_path.sp"
    if not waveform.is_file() or not deck.is_file():
        raise MeasureError(f"no tap-path run of {corner} in {folder}")
    seconds = waveform.stat().st_mtime - deck.stat().st_mtime
    figures = measure_run(read_waves(waveform, probes(latches, muxes)), corner, latches, muxes,
                          spice_env.corners()[corner]["vdd"], arrival)
    date = datetime.date.fromtimestamp(waveform.stat().st_mtime).isoformat()
    return figures, date, seconds


def record(corners, base, arrival=None, path=RECORD):
    """Rewrite the record from the run folders without running again."""
    comments, rows = [], []
    for corner in corners:
        folder = Path(base) / f"tap_path_{corner}"
        print(f"tap path {corner}: measuring the run in {folder}", flush=True)
        figures, date, seconds = recorded_run(corner, folder, arrival)
        comments.append(f"# run {corner}: {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}, "
                        f"{date}, {seconds:.0f} s from deck to waveform")
        rows += [("tap_path", corner, name, f"{figures[name]:.6g}", "transistors") for name in FIGURES]

    # write the record
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m bench.tap_path --record from the runs named below; do not edit\n")
        handle.writelines(f"{line}\n" for line in comments)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(("bench", "corner", "figure", "value", "source"))
        writer.writerows(rows)
    print(f"tap path: wrote {len(rows)} rows to {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the tap-path testbench and measure the tap lines.")
    parser.add_argument("--corner", default="tt", help="corner name, or all for the five")
    parser.add_argument("--jobs", type=int, default=4, choices=(1, 2, 3, 4))
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "runs", help="folder of the run folders")
    parser.add_argument("--netlist", type=Path, default=spice_env.NETLIST_DIR, help="folder of the leaf netlists")
    parser.add_argument("--lane-arrival", type=float, default=None,
                        help="lane change after the cb0 rise in ps, in place of the corner's estimate")
    parser.add_argument("--record", action="store_true",
                        help="measure the run folders again and rewrite the record, without running")
    args = parser.parse_args(argv)
    arrival = None if args.lane_arrival is None else args.lane_arrival * 1e-12
    known = list(spice_env.corners())
    corners = known if args.corner == "all" else [args.corner]
    for corner in corners:
        if corner not in known:
            raise SystemExit(f"unknown corner {corner}; choose from {', '.join(known)} or all")
    if args.record:
        record(corners, args.dir, arrival)
        return 0

    def attempt(corner):
        try:
            return corner, run_corner(corner, args.dir / f"tap_path_{corner}", arrival, args.netlist), None
        except (RuntimeError, OSError, KeyError, ValueError) as failure:
            return corner, None, failure

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner, figures, failure in pool.map(attempt, corners):
            if failure is not None:
                print(f"tap path {corner} failed: {failure}", file=sys.stderr, flush=True)
                failed = True
                continue
            print(f"tap path {corner}: figures", flush=True)
            for name in FIGURES:
                print(f"{name}_{corner} = {figures[name]:.6g}" if len(corners) > 1 else f"{name} = {figures[name]:.6g}",
                      flush=True)
            for miss in misses(figures):
                print(f"tap path {corner}: budget missed: {miss}", flush=True)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
