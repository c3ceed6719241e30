"""Transistor runs of the export"""

import datetime
import json
import os
import subprocess
import threading
from pathlib import Path

import numpy as np

# Every import of the benches is kept here, so that a move of their modules touches this file alone
from bench import driver_bench, lane, lane_deck, link_setup, measure, prbs, spice_env
from model import response, sampling, slice_map

ROOT = spice_env.ROOT
RUNS = ROOT / "build" / "ami_runs"
UI = response.UI

# Pin voltages of the I-V sweep. The tables span -VDD to 2 VDD of the highest supply, which needs the
# pin from -0.85 V (2 VDD below the lowest supply) to 1.5 V.
SWEEP_LOW = -0.85
SWEEP_HIGH = 1.5
SWEEP_STEP = 0.01

# Ramp run: the main and main_b tap lines switch once, with bench edges behind the bench's source
# resistance, and the fixture of each pin holds R_load to ground for the rising pin and to VDD for the
# falling one.
RAMP_LOAD_OHMS = 50
RAMP_START = 60e-12
RAMP_EDGE = 10e-12
RAMP_STOP = 400e-12
RAMP_STEP = 0.5e-12

# Word-to-pad runs. The reference run keeps the 7 ns that the export was made from, about 110 UI of
# PRBS7 after the first bit reaches the pad. The independent run into the channel deck must hold about
# 100 compared bits after the first sent bit reaches the receiver, about 3.6 ns in at every corner, so it
# runs for 8.6 ns.
REFERENCE_STOP = 7.0e-9
INDEPENDENT_STOP = 8.6e-9
INDEPENDENT_SETTING = (4, 8)

# The model's FFE choice at tt on the current design, the AMI parameters' default
DEFAULT_SETTING = lane.SETTINGS["tt"]

# Channel deck's AC run for the Touchstone file: 20 MHz steps to 100 GHz, each port in turn driven by
# 1 V behind 50 Ohm with the others terminated in 50 Ohm.
AC_STEP = 20e6
AC_POINTS = 5000
PORT_OHMS = 50
PORTS = ("padp", "padn", "chp", "chn")

# Pin inductor of the driver, between its pad bus and the pin
PIN_INDUCTANCE = driver_bench.driver_netlist.PIN_INDUCTANCE
PIN_SUBSTRATE = driver_bench.driver_netlist.PIN_SUBSTRATE

# ngspice runs at a time, each on one thread
SLOTS = 4


class Slots:
    """Counted ngspice slots, taken in the order asked, so that a task that runs two decks side by
    side holds two."""

    def __init__(self, count=SLOTS):
        self.count = count
        self.free = count
        self.condition = threading.Condition()
        self.next_ticket = 0
        self.serving = 0

    def run(self, weight, work):
        if not 0 < weight <= self.count:
            raise ValueError(f"a task of {weight} slots can't run in {self.count}")
        with self.condition:
            ticket = self.next_ticket
            self.next_ticket += 1
            self.condition.wait_for(lambda: self.serving == ticket and self.free >= weight)
            self.free -= weight
            self.serving += 1
            self.condition.notify_all()
        try:
            return work()
        finally:
            with self.condition:
                self.free += weight
                self.condition.notify_all()


ENVIRONMENT_LOCK = threading.Lock()


def corner_environment(corner, folder):
    """Header, netlist and ngspice environment of a corner, written into folder."""
    # spice_env writes the header of the corner in SIGNOFF_CORNER; the lock keeps threads apart
    with ENVIRONMENT_LOCK:
        os.environ["SIGNOFF_CORNER"] = corner
        header, netlist, _, env = spice_env.environment(folder)
    env = dict(env, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return header, netlist, env



def corner_value(corner, name):
    table = spice_env.corners()[corner]
    return float(table[name]) if name in table else float(table["params"][name])


# The export's generated files, which a commit's state leaves out so that a rewrite doesn't mark itself
GENERATED = ("ami/notch_tx.ibs", "ami/notch_tx.ami", "ami/notch_tx_tables.h", "ami/notch_tx_symbol.csv",
             "doc/runs/ami.csv", "doc/img/ami_check_eyes.png")


def commit():
    """Short commit of the worktree, marked when files other than the generated ones differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                      *(f":(exclude){path}" for path in GENERATED))
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if changed else "")


# The commit that this process started from, taken once, so that a commit made while runs go on does not
# stand for their code
STARTED_AT = commit()


def save(path, arrays, figures):
    """Reduced results of a run: arrays in an .npz beside a JSON file of its figures, with the date and
    the commit that the process started from, whose code made the run."""
    figures = dict(figures, date=datetime.date.today().isoformat(), commit=STARTED_AT)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path.with_suffix(".npz"), **arrays)
    path.with_suffix(".json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")


def load(path):
    path = Path(path)
    for suffix in (".npz", ".json"):
        if not path.with_suffix(suffix).is_file():
            raise FileNotFoundError(f"{path.with_suffix(suffix)} not found; run make ami first")
    with np.load(path.with_suffix(".npz")) as data:
        arrays = {name: data[name] for name in data.files}
    return arrays, json.loads(path.with_suffix(".json").read_text())


def log(corner, text):
    print(f"ami {corner}: {text}", flush=True)


# Calibration

def calibration(corner):
    """Codes that the logic finds on the transistor replicas at this corner."""
    folder = RUNS / corner / "calibration"
    header, netlist, env = corner_environment(corner, folder)
    found = link_setup.search(folder, corner, header, netlist, env)
    codes = tuple(int(code) for code in found["codes"])
    log(corner, f"calibration found pu_code {codes[0]} and pd_code {codes[1]}")
    save(RUNS / corner / "calibration_result", {"codes": np.array(codes)},
         {"corner": corner, "pu_code": codes[0], "pd_code": codes[1], "folder": str(folder.relative_to(ROOT))})
    return codes


# I-V tables

def iv_sweep(corner, codes):
    """Pin current of the calibrated full driver at FFE off, data 1, with both pins swept together:
    padp gives the pull-up table and padn the pull-down table. Current is into the pin."""
    folder = RUNS / corner / "iv"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, env = corner_environment(corner, folder)
    load_lines = ["* both pins held at the sweep voltage, each through its own current probe",
                  "Vsweep sweep 0 dc 0", "Vpin_p padp sweep dc 0", "Vpin_n padn sweep dc 0"]

    # Sweep down and up from 0 V
    control, outputs = [], []
    for name, stop, step in (("down", SWEEP_LOW, -SWEEP_STEP), ("up", SWEEP_HIGH, SWEEP_STEP)):
        control += [f"dc vsweep 0 {stop:g} {step:g}", f"wrdata iv_{name}.txt i(vpin_p) i(vpin_n)"]
        outputs.append(f"iv_{name}.txt")

    # The full driver solves from zero here: with the grouped driver's nodeset and KLU, ngspice 45 stops
    # a dc sweep with "doAnalyses: out of memory"
    log(corner, f"I-V sweep of the full driver from {SWEEP_LOW:g} to {SWEEP_HIGH:g} V in {folder}")
    text = driver_bench.deck_text(f"notch-relay driver I-V at pu_code {codes[0]} pd_code {codes[1]}", header, netlist,
                                  driver_bench.DRIVER, "driver", (driver_bench.DATA["data1"], 0, 0, *codes), load_lines,
                                  control, ["sweep", "vpin_p#branch", "vpin_n#branch"])
    seconds = driver_bench.run_deck(folder, "iv", text, outputs, env)

    # Join the two sweeps on a rising voltage. The probe's branch current flows from the pin through
    # the probe, out of the driver, so the current into the pin is its negative.
    pieces = []
    for name in ("down", "up"):
        names, data = driver_bench.read_rows(folder / f"iv_{name}.txt")
        columns = [names.index(column) for column in ("i(vpin_p)", "i(vpin_n)")]
        pieces.append(np.column_stack([data[:, 0], -data[:, columns]]))
    down, up = pieces
    table = np.vstack([down[::-1], up[1:]])
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.MeasureError("the joined I-V sweep does not rise in voltage")
    if table[0, 0] > SWEEP_LOW + 1e-6 or table[-1, 0] < SWEEP_HIGH - 1e-6:
        raise measure.MeasureError(f"the I-V sweep stopped at {table[0, 0]:g} to {table[-1, 0]:g} V")
    figures = {"corner": corner, "cpu_seconds": seconds, "low_v": float(table[0, 0]), "high_v": float(table[-1, 0]),
               "vdd": corner_value(corner, "vdd"), "folder": str(folder.relative_to(ROOT))}
    save(RUNS / corner / "iv_result", {"voltage": table[:, 0], "pullup_current": table[:, 1],
                                       "pulldown_current": table[:, 2]}, figures)
    log(corner, f"I-V sweep done, {seconds:.0f} CPU s")
    return figures


# Driver capacitance

def capacitance(corner, codes):
    """The driver's own capacitance at each pin on its side of the pin inductors, FFE off."""
    folder = RUNS / corner / "capacitance"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, env = corner_environment(corner, folder)
    log(corner, f"driver capacitance on the driver's side of the pin inductors in {folder}")
    measured = driver_bench.driver_states(folder, header, netlist, env, *codes, {"ffe_off": (0, 0)})
    by_state = driver_bench.capacitance_figures(measured["states"])["pad_capacitance_by_state"]
    values = {f"{state}_{pin}": farads for state, pins in by_state.items() for pin, farads in pins.items()}
    figures = {"corner": corner, "cpu_seconds": measured["cpu_seconds"], "by_state_f": values,
               "mean_f": float(np.mean(list(values.values()))), "highest_f": float(max(values.values())),
               "folder": str(folder.relative_to(ROOT))}
    save(RUNS / corner / "capacitance_result", {"values": np.array(list(values.values()))}, figures)
    log(corner, f"driver capacitance {figures['mean_f'] * 1e15:.2f} fF on average, "
                f"{figures['highest_f'] * 1e15:.2f} fF highest, {measured['cpu_seconds']:.0f} CPU s")
    return figures


# Ramp

def ramp_lines(vdd_text="{vdd}"):
    """PWL sources of the main and main_b tap lines for one switch from data 0 to data 1."""
    start, stop = RAMP_START * 1e12, (RAMP_START + RAMP_EDGE) * 1e12
    return {"main": f"Vtap_main tap_main 0 pwl(0 0 {start:.1f}p 0 {stop:.1f}p {vdd_text})",
            "main_b": f"Vtap_main_b tap_main_b 0 pwl(0 {vdd_text} {start:.1f}p {vdd_text} {stop:.1f}p 0)"}


def ramp(corner, codes):
    """Rising padp into R_load to ground and falling padn into R_load to VDD, on the driver's side of
    the pin inductors, from one switch of the full driver at FFE off."""
    folder = RUNS / corner / "ramp"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, env = corner_environment(corner, folder)
    name = "ramp"
    load_lines = [f"* R_load of the ramp fixture", f"Rload_p padp 0 {RAMP_LOAD_OHMS}",
                  f"Rload_n padn vdd {RAMP_LOAD_OHMS}"]
    setting = (driver_bench.DATA["data0"], 0, 0, *codes)
    saved = ["padp", "padn", "xdriver.padp_bus", "xdriver.padn_bus"]

    # Seed the full driver at data 0 from the grouped one, as the static states are
    grouped = folder / f"{name}_grouped.sp"
    grouped.write_text("\n".join(driver_bench.driver_netlist.grouped(0, 0)))
    seed = driver_bench.deck_text(f"notch-relay driver ramp, grouped seed", header, netlist, grouped, "driver_grouped",
                                  setting, load_lines, ["op", f"wrnodev {name}_seed.ic"], ["padp", "padn"],
                                  options=driver_bench.SEED_OPTIONS)
    seconds = driver_bench.run_deck(folder, f"{name}_seed", seed, [f"{name}_seed.ic"], env)
    nodeset = folder / f"{name}_nodeset.sp"
    lines = driver_bench.full_nodeset((folder / f"{name}_seed.ic").read_text(), slice_map.groups(0, 0))
    nodeset.write_text("\n".join(["* operating point of the grouped driver on every slice"] + lines) + "\n")

    # Switch the main lines once on the full driver
    control = [f"tran {RAMP_STEP * 1e12:g}p {RAMP_STOP * 1e12:g}p 0 {RAMP_STEP * 1e12:g}p",
               f"wrdata {name}.txt v(xdriver.padp_bus) v(xdriver.padn_bus) v(padp) v(padn)"]
    text = driver_bench.deck_text(f"notch-relay driver ramp at pu_code {codes[0]} pd_code {codes[1]}", header, netlist,
                                  driver_bench.DRIVER, "driver", setting, load_lines, control, saved, [nodeset])
    sources = ramp_lines()
    for line, replacement in sources.items():
        old = f"Vtap_{line} tap_{line} 0 {'0' if line == 'main' else '{vdd}'}"
        if old not in text:
            raise measure.MeasureError(f"the driver deck holds no static source {old!r} to switch")
        text = text.replace(old, replacement)
    log(corner, f"ramp run of the full driver into {RAMP_LOAD_OHMS} Ohm in {folder}")
    seconds += driver_bench.run_deck(folder, name, text, [f"{name}.txt"], env)

    names, data = driver_bench.read_rows(folder / f"{name}.txt")
    column = {key: names.index(key) for key in ("time", "v(xdriver.padp_bus)", "v(xdriver.padn_bus)")}
    arrays = {"time": data[:, column["time"]], "rising": data[:, column["v(xdriver.padp_bus)"]],
              "falling": data[:, column["v(xdriver.padn_bus)"]]}
    figures = {"corner": corner, "cpu_seconds": seconds, "load_ohms": RAMP_LOAD_OHMS,
               "switch_s": RAMP_START, "folder": str(folder.relative_to(ROOT))}
    save(RUNS / corner / "ramp_result", arrays, figures)
    log(corner, f"ramp run done, {seconds:.0f} CPU s")
    return figures


# Word-to-pad runs

REFERENCE_CHANNEL = """* reference load of the export: the pads straight into the bench receiver's termination
.subckt channel padp padn chp chn
Vthrough_p padp chp 0
Vthrough_n padn chn 0
.ends channel
"""


def word_to_pad(corner, codes, name, setting, stop, parts):
    """One word-to-pad run of the lane deck at the codes and setting. Returns its CPU seconds."""
    folder = RUNS / corner / name
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, env = corner_environment(corner, folder)
    deck, _, _ = lane_deck.write_deck(folder, corner, header, netlist, *setting, stop_time=stop, parts=parts, codes=codes)
    log(corner, f"{name} word-to-pad run at pre {setting[0]} post {setting[1]}, {stop * 1e9:g} ns, in {folder}")
    _, seconds, _ = lane_deck.run_ngspice(deck, env)
    log(corner, f"{name} run done, {seconds:.0f} CPU s")
    return seconds


def run_waves(corner, name, stop):
    """Waves, launch edges and sent bits of a word-to-pad run, from its folder."""
    folder = RUNS / corner / name
    estimates = lane_deck.launch_estimates(stop)
    words = np.asarray(prbs.words(estimates.size))
    waves = lane_deck.read_waves(folder / "lane.dat", stop)
    edges = lane_deck.launch_edges(waves, estimates)
    return waves, edges, words[:edges.size].ravel()


def reference(corner, codes, seconds=None):
    """Word-to-pad run at FFE off into the reference load, reduced to its deconvolved symbol response
    and the grid samples that the reconvolution check compares. With seconds given, the run is not
    made again and its waves are reduced from its folder."""
    channel = RUNS / corner / "reference_channel.sp"
    channel.parent.mkdir(parents=True, exist_ok=True)
    channel.write_text(REFERENCE_CHANNEL)
    if seconds is None:
        seconds = word_to_pad(corner, codes, "reference", (0, 0), REFERENCE_STOP,
                              (lane_deck.TRANSMITTER, channel, lane_deck.RECEIVER))
    waves, edges, bits = run_waves(corner, "reference", REFERENCE_STOP)
    pad = waves["pad_p"] - waves["pad_n"]
    found = response.extract(waves["time"], pad, bits, edges[0], label=f"ami {corner} reference")
    _, _, _, _, rows, observed = response.deconvolve(waves["time"], pad, bits, edges[0], latency=found.latency,
                                                     lam=found.lam)
    arrays = {"pulse": found.full.values, "bits": bits, "rows": rows, "observed": observed}
    figures = {"corner": corner, "cpu_seconds": seconds, "pulse_start_s": found.full.start, "offset_v": found.offset,
               "lambda": found.lam, "latency_s": found.latency, "error_pct": found.error_pct,
               "truncation_loss_pct": found.truncation_loss_pct, "origin_s": float(edges[0]),
               "stop_s": REFERENCE_STOP, "codes": list(codes),
               "folder": str((RUNS / corner / "reference").relative_to(ROOT))}
    save(RUNS / corner / "reference_result", arrays, figures)
    return figures


def independent(corner, codes, eye_function, seconds=None):
    """Word-to-pad run into the channel deck at pre 4 post 8, reduced to its far-end eye over the
    compared bits. eye_function(time, signal, bits, origin, compared, center) gives the eye's figures
    and its opening at every delay. With seconds given, the run is reduced from its folder."""
    if seconds is None:
        seconds = word_to_pad(corner, codes, "independent", INDEPENDENT_SETTING, INDEPENDENT_STOP, lane_deck.PARTS)
    waves, edges, bits = run_waves(corner, "independent", INDEPENDENT_STOP)
    receiver = waves["receiver_p"] - waves["receiver_n"]
    origin = float(edges[0])
    center = response.estimate_latency(waves["time"], receiver, bits, origin)
    last_time = waves["time"][-1] - UI / 2 - sampling.END_MARGIN_UI * UI - center - origin
    last_bit = min(int(np.floor(last_time / UI)), bits.size - 2)
    compared = (sampling.WORD_BITS, last_bit)
    eye = eye_function(waves["time"], receiver, bits, origin, compared, center)
    arrays = {"bits": bits, "phases": eye["phases"], "opening": eye["opening"]}
    figures = {"corner": corner, "cpu_seconds": seconds, "setting": list(INDEPENDENT_SETTING),
               "first_bit": compared[0], "last_bit": compared[1], "height_v": eye["height"],
               "width_s": eye["width"], "delay_s": eye["delay"], "origin_s": origin, "stop_s": INDEPENDENT_STOP,
               "codes": list(codes), "folder": str((RUNS / corner / "independent").relative_to(ROOT))}
    save(RUNS / corner / "independent_result", arrays, figures)
    log(corner, f"independent run: far-end eye {eye['height'] * 1e3:.2f} mV and {eye['width'] * 1e12:.2f} ps over "
                f"bits {compared[0]} to {compared[1]}")
    return figures


# Channel deck for the Touchstone file

def channel_ac():
    """S-parameters of the channel deck as four single-ended ports against 50 Ohm."""
    folder = RUNS / "channel_ac"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["notch-relay channel deck as a four-port", f".include {lane_deck.CHANNEL}", ""]
    lines += ["* one source behind 50 Ohm on each port"]
    for port in PORTS:
        lines += [f"Vport_{port} source_{port} 0 dc 0 ac 0", f"Rport_{port} source_{port} {port} {PORT_OHMS}"]
    lines += ["", "Xchannel padp padn chp chn channel", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    for port in PORTS:
        lines += [f"alter @vport_{port}[acmag] = 1", f"ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}",
                  f"wrdata port_{port}.txt " + " ".join(f"v({name})" for name in PORTS),
                  f"alter @vport_{port}[acmag] = 0"]
    lines += ["rusage all", ".endc", ".end"]
    deck = folder / "channel_ports.sp"
    lines.insert(1, spice_env.header("tt"))
    deck.write_text("\n".join(lines) + "\n")
    spice_env.write_spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    for port in PORTS:
        (folder / f"port_{port}.txt").unlink(missing_ok=True)
    log("channel", f"AC run of the channel deck, each of {len(PORTS)} ports driven in turn, in {folder}")
    _, seconds, _ = lane_deck.run_ngspice(deck, env)

    # Form S from the port voltages: a 1 V source behind the reference gives S_ij = 2 V_i - delta_ij
    frequency, columns = None, []
    for port in PORTS:
        sweep, vectors = driver_bench.read_sweep(folder / f"port_{port}.txt", [f"v({name})" for name in PORTS])
        if frequency is None:
            frequency = sweep
        elif sweep.shape != frequency.shape or np.any(sweep != frequency):
            raise measure.MeasureError(f"the {port} sweep has other frequencies than the first")
        columns.append(np.stack([2 * vectors[f"v({name})"] for name in PORTS], axis=-1))
    scattering = np.stack(columns, axis=-1) - np.eye(len(PORTS))[None, :, :]
    figures = {"cpu_seconds": seconds, "ports": list(PORTS), "reference_ohms": PORT_OHMS,
               "folder": str(folder.relative_to(ROOT))}
    save(RUNS / "channel_result", {"frequency": frequency, "s": scattering}, figures)
    log("channel", f"AC run done, {seconds:.0f} CPU s, {frequency.size} points to {frequency[-1] / 1e9:g} GHz")
    return figures
