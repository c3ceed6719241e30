"""Lane deck and its ngspice runner"""

import math
import os
import re
import subprocess
import time as clock
from pathlib import Path

import numpy as np

from bench import cores, kit_cells, measure, prbs, spice_env
from model import slice_map
from spice.generate import driver as driver_netlist

TRANSMITTER = spice_env.ROOT / "spice" / "transmitter.sp"
CHANNEL = spice_env.ROOT / "bench" / "channel.sp"
RECEIVER = spice_env.ROOT / "bench" / "receiver.sp"
PARTS = (TRANSMITTER, CHANNEL, RECEIVER)

CODE_BITS = 7

UI = measure.UI
WORD_BITS = prbs.WORD_BITS
PHASE_PERIOD = 4 * UI
WORD_PERIOD = WORD_BITS * UI
CLOCK_START = 160e-12
EDGE = 10e-12
SOURCE_OHMS = 50
DRIVE_OHMS = 200

# The first divider runs on the ck90 phase. Release reset midway between two ck90 rises so that the
# dividers see equal recovery and removal time.
DIVIDER_PHASE = 1
RESET_RELEASE = 0.60e-9

# Estimated delays from the first divider phase rise after reset to the first ck1g5625 rise (clock
# buffer and two div2), and on through four BUFx2 to the 16 flip-flop clock pins. They were 96 and
# 90 ps at tt.
# The data changes half a word clock from the estimate, so the estimate may be off by LAUNCH_MARGIN.
DIVIDER_DELAY = 95e-12
TREE_DELAY = 90e-12
LAUNCH_MARGIN = 200e-12
TREE_STAGES = 4

# Stop once measure_lane can align and compare its bits. It aligns bits 16 to 142 over delays of up to
# 80 UI from the first launch, which may come LAUNCH_MARGIN after its estimate, so the run needs
# 0.87 + 0.2 ns + 222 UI = 9.95 ns. The receiver samples bit 0 at most 37.5 + 1 + 28.7 = 67.2 UI after
# the launch (the latest corner's latency, the pad sample within a UI of the bit start, and the channel's
# flight in the transistor lane at tt), which leaves floor(228.25 - 1.5 - 67.2) - 15 = 144 bits to
# compare at a 10 ns stop with the launch where it is estimated, 17 more than the 127 required.
# Keep the trapezoidal method and the 2.5 ps step, because Gear and a 5 ps step each moved the pads by
# about 400 mV. Edges take 10 ps or more, and the truncation error control still shortens the step on them.
STOP_TIME = 10.0e-9
MAX_STEP = 2.5e-12

# The transistor lane ran past an hour at tt on one thread, so allow more than the runner's default.
RUN_TIMEOUT = 4 * 3600
POLL_SECONDS = 0.5

# This ngspice build counts its "Total analysis time" on the wall clock, so the CPU time is taken from
# the kernel's accounting of the ngspice process. The report in the log is still required, because
# ngspice writes it only once the control section has run to its end.
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=(.*)$", re.M)

GROUPED_DRIVER = "driver_grouped"
FULL_DRIVER = "driver"

KIT_FLOP = "DFFHQNx1_ASAP7_75t_R"
KIT_BUFFER = "BUFx2_ASAP7_75t_R"

WAVES = {"pad_p": "v(padp)", "pad_n": "v(padn)", "receiver_p": "v(rxp)", "receiver_n": "v(rxn)",
         "clock": "v(ffclk)", "word_clock": "v(ck1g5625)", "supply": "v(vdd_tx)", "current": "i(vtx)"}
SEGMENT_LINES = [line for segment in range(slice_map.SEGMENTS)
                 for line in driver_netlist.segment_lines(segment)]


def code_bits(code):
    """Bits of a 7-bit code, MSB first."""
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} does not fit in {CODE_BITS} bits")
    return [(code >> bit) & 1 for bit in reversed(range(CODE_BITS))]


def phase_sources(ohms):
    """The four 6.25 GHz phases, 10 ps edges, each behind its source resistance."""
    lines = []
    for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = CLOCK_START + index * UI
        high = PHASE_PERIOD / 2 - EDGE
        lines += [f"V{name} {name}_source 0 pulse(0 {{vdd}} {delay * 1e12:.1f}p {EDGE * 1e12:.0f}p "
                  f"{EDGE * 1e12:.0f}p {high * 1e12:.0f}p {PHASE_PERIOD * 1e12:.0f}p)",
                  f"R{name} {name}_source {name} {ohms}"]
    return lines


def launch_estimates(stop_time=STOP_TIME):
    """Estimated rising edges at the flip-flop clock pins, one for each word, to the end of the run."""
    phase_start = CLOCK_START + DIVIDER_PHASE * UI
    first_rise = phase_start + math.ceil((RESET_RELEASE - phase_start) / PHASE_PERIOD) * PHASE_PERIOD
    first_launch = first_rise + EDGE / 2 + DIVIDER_DELAY + TREE_DELAY
    count = max(int((stop_time - first_launch) // WORD_PERIOD) + 2, 1)
    return first_launch + WORD_PERIOD * np.arange(count)


def data_pwl(bits, estimates):
    """PWL points of one D input: the inverted bit of each word, changing half a word clock after its edge."""
    values = ["0" if bit else "{vdd}" for bit in bits]
    points = [f"0 {values[0]}"]
    for word in range(1, len(bits)):
        if values[word] != values[word - 1]:
            change = estimates[word - 1] + WORD_PERIOD / 2
            points += [f"{(change - EDGE / 2) * 1e12:.1f}p {values[word - 1]}",
                       f"{(change + EDGE / 2) * 1e12:.1f}p {values[word]}"]
    return " ".join(points)


def deck_text(corner, header, netlist, cells, driver_file=None, parts=PARTS, pre=0, post=0,
              driver=GROUPED_DRIVER, stop_time=STOP_TIME, options=(), codes=None):
    """Lane deck on the transmitter core and a driver, grouped (from driver_file) or the full 30 slices,
    at the pull-up and pull-down codes (pu_code, pd_code)."""
    transmitter, channel, receiver = parts
    if driver not in (GROUPED_DRIVER, FULL_DRIVER):
        raise ValueError(f"unknown driver {driver}")
    if driver == GROUPED_DRIVER and driver_file is None:
        raise ValueError("the grouped driver needs its netlist file")
    estimates = launch_estimates(stop_time)
    words = prbs.words(estimates.size)
    lines = [f"notch-relay transmit lane at {corner}",
             f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {transmitter}", f".include {channel}", f".include {receiver}"]
    if driver_file is not None:
        lines.append(f".include {driver_file}")
    lines.append("")

    # Supplies
    lines += ["* the IP has its own supply so that its current gives its energy",
              "Vtx vdd_tx 0 {vdd}", "Vlogic vdd_logic 0 {vdd}", "Vss vss 0 0", ""]

    # Clock phases
    lines.append("* four 6.25 GHz phases")
    lines += phase_sources(SOURCE_OHMS) + [""]

    # Reset
    lines += ["* reset, active high",
              f"Vreset reset_source 0 pwl(0 {{vdd}} {(RESET_RELEASE - EDGE / 2) * 1e12:.1f}p {{vdd}} "
              f"{(RESET_RELEASE + EDGE / 2) * 1e12:.1f}p 0)",
              f"Rreset reset_source reset {DRIVE_OHMS}", ""]

    # Launch clock tree
    lines.append("* launch clock tree")
    nodes = ["ck1g5625"] + [f"tree{stage}" for stage in range(1, TREE_STAGES)] + ["ffclk"]
    for stage in range(TREE_STAGES):
        lines.append(f"Xtree{stage} vss vdd_logic {nodes[stage]} {nodes[stage + 1]} {KIT_BUFFER}")
    lines.append("")

    # Word flip-flops
    lines.append("* word flip-flops; D takes the inverted bit so that QN carries the word bit")
    for bit in range(WORD_BITS):
        lines += [f"Vd{bit} d{bit}_source 0 pwl({data_pwl(words[:, bit], estimates)})",
                  f"Rd{bit} d{bit}_source d{bit} {DRIVE_OHMS}",
                  f"Xflop{bit} vss vdd_logic ffclk d{bit} word{bit} {KIT_FLOP}"]
    lines.append("")

    # Transmitter core
    if codes is None:
        raise ValueError("the lane needs the pull-up and pull-down codes")
    ports = ([f"word{bit}" for bit in range(WORD_BITS)]
             + ["ck0", "ck90", "ck180", "ck270", "reset", "ck1g5625"] + SEGMENT_LINES + ["vdd_tx", "vss"])
    lines += ["* serializer and tap lines", "Xtx " + " ".join(ports) + " transmitter_core", ""]

    # Driver
    pu_code, pd_code = codes
    ties = {0: "vss", 1: "vdd_tx"}
    selects = [ties[bit] for pair in slice_map.tap_selects(pre, post) for bit in pair]
    codes = [ties[bit] for bit in code_bits(pu_code) + code_bits(pd_code)]
    ports = SEGMENT_LINES + selects + codes + ["padp", "padn", "vdd_tx", "vss"]
    lines += [f"* {driver} at pre {pre} post {post}, pu_code {pu_code}, pd_code {pd_code}",
              "Xdriver " + " ".join(ports) + f" {driver}", ""]

    # Channel and receiver
    lines += ["* channel and receiver; the coupling capacitors start at the pad common mode",
              "Xchannel padp padn chp chn channel",
              "Xreceiver chp chn rxp rxn vcm receiver vbias={vdd/2}",
              "Vcm vcm 0 0", ""]

    # Analysis
    lines += ["* KLU, because the default solver took 1.6 times as long",
              " ".join((".options klu",) + tuple(options)), ".control",
              "set wr_singlescale", "set wr_vecnames",
              "save padp padn rxp rxn ffclk ck1g5625 vdd_tx vtx#branch",
              f"tran 1p {stop_time * 1e9:g}n 0 {MAX_STEP * 1e12:g}p uic",
              "wrdata lane.dat " + " ".join(WAVES.values()),
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", estimates, words


def write_deck(folder, corner, header, netlist, pre=0, post=0, grouped=True,
               stop_time=STOP_TIME, parts=PARTS, options=(), codes=None):
    """Write the kit cells, the grouped driver and the lane deck into folder. Return the deck, the
    launch estimates and the words."""
    folder = Path(folder)
    for part in parts:
        if not Path(part).is_file():
            raise FileNotFoundError(f"{part} not found")

    # Copy the launch cells with their parasitic networks reduced to the device terminals. In transistor
    # runs at tt that took the deck from 21,486 to 15,754 equations and moved the launch and word edges
    # by 0.22 ps or less.
    cells = kit_cells.write_reduced_cells(folder, [KIT_FLOP, KIT_BUFFER])

    # Group the slices by segment and tap. Slices of one group have the same inputs, codes and pads, so
    # one instance with mult set to their count is the same circuit at about a third of the run time.
    driver_file = None
    if grouped:
        driver_file = folder / f"{GROUPED_DRIVER}.sp"
        driver_file.write_text("\n".join(driver_netlist.grouped(pre, post, GROUPED_DRIVER)))

    # Write the deck
    text, estimates, words = deck_text(corner, header, netlist, cells, driver_file, parts, pre, post,
                                       GROUPED_DRIVER if grouped else FULL_DRIVER, stop_time, options, codes)
    deck = folder / "lane.sp"
    deck.write_text(text)
    waveform = folder / "lane.dat"
    if waveform.exists():
        waveform.unlink()
    return deck, estimates, words


def run_timed(command, folder, env, log_path, timeout_s=RUN_TIMEOUT):
    """Run command in folder with its output in log_path, once a core is free. Return its exit code and
    the CPU seconds (user and system) that the kernel counted for it."""
    with cores.held():
        return _run_held(command, folder, env, log_path, timeout_s)


def _run_held(command, folder, env, log_path, timeout_s):
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    deadline = clock.monotonic() + timeout_s

    # Reap the process with wait4, which alone returns its own resource usage.
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if clock.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            raise subprocess.TimeoutExpired(command, timeout_s)
        clock.sleep(POLL_SECONDS)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def analysis_seconds(log):
    """ngspice's own report of its analysis time in a run log."""
    found = ANALYSIS_TIME.findall(log)
    if not found:
        raise measure.MeasureError("ngspice reported no analysis time, so the run did not end")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"unreadable analysis time: {found[-1].strip()!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise measure.MeasureError(f"unreadable analysis time: {found[-1].strip()!r}")
    return seconds


def run_ngspice(deck, env, timeout_s=RUN_TIMEOUT):
    """Run one deck in its own folder. Return the log, ngspice's CPU seconds and its analysis time."""
    deck = Path(deck)
    log_path = deck.with_suffix(".log")
    code, cpu_seconds = run_timed(["ngspice", "-b", deck.name], deck.parent, env, log_path, timeout_s)
    log = log_path.read_text(errors="replace")
    if code != 0 or spice_env.ERROR_LINE.search(log):
        raise RuntimeError(f"ngspice failed on {deck} (exit {code}); see {log_path}")
    return log, cpu_seconds, analysis_seconds(log)


def read_waves(path, stop_time=STOP_TIME):
    waves = measure.read_wrdata(path, list(WAVES.values()))
    time = waves["time"]
    if time[-1] < stop_time * (1 - 1e-6):
        raise measure.MeasureError(f"the run stopped at {time[-1] * 1e9:.3f} ns of {stop_time * 1e9:g} ns")
    if time.size < 0.9 * stop_time / MAX_STEP:
        raise measure.MeasureError(f"{time.size} time points are too few for a {MAX_STEP * 1e12:g} ps step")
    return {key: waves[name] for key, name in WAVES.items()} | {"time": time}


def launch_edges(waves, estimates):
    """Rising edges of the launch clock in a run's waves, matched one to one with their estimates."""
    threshold = float(np.median(waves["supply"])) / 2
    return measure.launch_edges(waves["time"], waves["clock"], threshold, estimates, LAUNCH_MARGIN)
