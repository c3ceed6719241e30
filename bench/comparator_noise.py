"""Comparator noise bench"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from bench import calibration, measure, spice_env
from bench.mismatch import statements, subcircuits

ROOT = spice_env.ROOT
CELL = "strongarm"

# Input stage held in its integration phase: tail on, drains held at 0.8 VDD, midway through their
# fall from VDD to where the latch's n devices turn on (about 0.65 VDD at tt). Drains held at VDD gave
# a density 4 % lower at tt.
DRAIN_FRACTION = 0.8
NOISE_SWEEP = (1e6, 1e12, 20)

# Band whose mean density sizes the transient's sources. The StrongARM integrates for about 20 ps, so
# its noise bandwidth reaches tens of GHz, and its flicker noise lies below 100 MHz.
BAND = (1e9, 30e9)

# Transient: Gaussian points every 2 ps on each input, seeded, from 20 ps before each clock rise to
# 100 ps after it, and zero elsewhere. The window holds the integration and the regeneration, which end
# within 50 ps of the rise, and its points fall on the clock's 1 ps grid, so they add few time steps.
# trrandom sources had not finished 288 decisions at tt after 19 CPU minutes, because each of their
# steps restarts the time step across the whole run.
SOURCE_STEP = 2e-12
NOISE_LEAD = 20e-12
NOISE_SPAN = 120e-12
PERIOD = calibration.CYCLE
NOISE_SEEDS = {"tt": 3101, "ss_hot": 3102, "ss_cold": 3103, "ff_hot": 3104, "ff_cold": 3105}

# Inputs at 0.5, 1 and 2 times a first guess of sigma on each side of zero, in a fixed shuffled order,
# a count of decisions at each
GUESS_WINDOW = 10e-12
INPUT_MULTIPLES = (-2.0, -1.0, -0.5, 0.5, 1.0, 2.0)
DECISIONS_PER_INPUT = 48
ORDER_SEED = 2701

# Calibration path in front of the comparator at each level: the replica node and its reference as
# their Thevenin resistances at balance, each with its kickback filter, then calibration_select and
# input_swap. Replica A's node sees its leg against the off-chip resistor, 3/4 VDD one 12 kOhm unit
# against three, replica B's midpoint its two halves, and VDD/2 two halves of the string.
PATH_NODES = {
    calibration.FRACTION_HIGH: ("rref", "{1/(1/1500+1/(4500*rref_scale))}", "{203f*cap_scale}",
                                "ref_high", "{9k*res_scale}", "{201.5f*cap_scale}", 0),
    calibration.FRACTION_MID: ("node_b", "{750+750*res_scale}", "{201.5f*cap_scale}",
                               "ref_mid", "{12k*res_scale}", "{201.5f*cap_scale}", 1)}

# Decisions that resolve after their window closed, at each level. A few are expected, from inputs that
# the noise brought within microvolts of the threshold.
LATE_LIMIT = 5


class NoiseError(measure.MeasureError):
    pass


# Input stage

def input_stage(cells_text, cell=CELL):
    """The comparator's input pair and tail as a subcircuit of their own, with ports inp inn drain_p drain_n
    clk_local vss."""
    found = subcircuits(cells_text)
    if cell not in found:
        raise NoiseError(f"no .subckt {cell} in the leaf netlists")
    pair = {"inp": [], "inn": []}
    tail = []
    for statement in statements(found[cell][1:-1]):
        words = " ".join(line.lstrip("+") for line in statement).split()
        if not words or words[0][0] not in "Nn":
            continue
        if len(words) < 6:
            raise NoiseError(f"device {words[0]} has too few terminals")
        drain, gate, source = words[1:4]
        if gate in pair and source == "tail":
            pair[gate].append(statement)
        elif drain == "tail":
            tail.append(statement)
    if not pair["inp"] or len(pair["inp"]) != len(pair["inn"]) or not tail:
        raise NoiseError(f"{cell} holds {len(pair['inp'])} inp and {len(pair['inn'])} inn devices on its tail "
                         f"and {len(tail)} tail devices")
    lines = [f".subckt {cell}_input_stage inp inn drain_p drain_n clk_local vss"]
    for statement in pair["inp"] + pair["inn"] + tail:
        lines += statement
    return lines + [f".ends {cell}_input_stage"], len(pair["inp"])


def noise_deck(header, stage_file, fraction, drain_fraction=DRAIN_FRACTION, sweep=NOISE_SWEEP, cells=None):
    """.noise of the input stage at fraction * VDD, its drains held at drain_fraction * VDD. Each drain
    current is read through a 1 kOhm transresistance, so the output is the difference of the two. With
    the leaf cells given, the noise input reaches the stage through the calibration path."""
    start, stop, points = sweep
    where = "through the calibration path" if cells else "on inp"
    lines = [f"input stage noise at {fraction:g} VDD, drains at {drain_fraction:g} VDD, input {where}",
             f".include {header}", f".include {stage_file}"]
    lines += [f".include {cells}"] if cells else []
    lines += ["", "* supplies, and the clock high", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += calibration.driven("clk", "clk_local", "{vdd}") + [""]

    # input, straight onto the stage or through the path
    lines += [f"* inputs at {fraction:g} VDD, the noise input on the replica side",
              f"Vlevel level 0 {{{fraction}*vdd}}"]
    if cells:
        node, node_ohm, node_farad, reference, reference_ohm, reference_farad, pulldown = PATH_NODES[fraction]
        others = [name for name in ("rref", "ref_high", "node_b", "ref_mid") if name not in (node, reference)]
        lines += ["Vin source level dc 0 ac 1",
                  f"Rnode source {node} {node_ohm}", f"Cnode {node} vss {node_farad}",
                  f"Rreference level {reference} {reference_ohm}", f"Creference {reference} vss {reference_farad}"]
        lines += [f"Runused{index} level {name} 1k" for index, name in enumerate(others)]
        lines += calibration.driven("pulldown", "pulldown", "{vdd}" if pulldown else "0")
        lines += calibration.driven("enable", "enable", "{vdd}") + calibration.driven("swap", "swap", "0")
        lines += ["Xselect rref ref_high node_b ref_mid pulldown enable a b vss vdd vss calibration_select",
                  "Cwa a vss {1.5f*cap_scale}", "Cwb b vss {1.5f*cap_scale}",
                  "Xswap a b swap inp inn vdd vss input_swap",
                  "Cwinp inp vss {0.75f*cap_scale}", "Cwinn inn vss {0.75f*cap_scale}", ""]
    else:
        lines += ["Vin inp level dc 0 ac 1", "Vinn inn level 0", ""]

    # stage with its drains held
    lines += ["* drains held, their currents read",
              f"Vheld held 0 {{{drain_fraction}*vdd}}",
              "Vsense_p drain_p held 0", "Vsense_n drain_n held 0",
              "Hsense_p sense_p 0 Vsense_p 1k", "Hsense_n sense_n 0 Vsense_n 1k", "",
              f"Xstage inp inn drain_p drain_n clk_local vss {CELL}_input_stage", "",
              "* KLU breaks .noise, so this deck takes the sparse solver",
              ".options sparse", ".control", "set wr_singlescale", "set wr_vecnames",
              f"noise v(sense_p,sense_n) Vin dec {points} {start:g} {stop:g}",
              "setplot noise1", "wrdata noise.dat onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(path):
    """Frequency, output density and input-referred density of a noise run."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise file {path} not found")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    if len(rows) < 3 or [name.lower() for name in rows[0]] != names:
        raise NoiseError(f"noise file {path} does not hold the columns {', '.join(names)}")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise NoiseError(f"noise file {path} is garbled: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise NoiseError(f"noise file {path} has rows of the wrong length")
    if not np.all(np.isfinite(values)) or np.any(values[:, 1:] <= 0) or np.any(np.diff(values[:, 0]) <= 0):
        raise NoiseError(f"noise file {path} holds a density that is not positive, or frequencies out of order")
    return values[:, 0], values[:, 1], values[:, 2]


# Pure figures

def band_density(frequency, density, band=BAND):
    """Density whose square is the mean of density squared over the band, in linear frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency.shape != density.shape or frequency.size < 2 or not low < high:
        raise NoiseError("a density needs as many values as frequencies, and a band")
    if frequency[0] > low or frequency[-1] < high:
        raise NoiseError(f"the noise run does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("a density is not positive")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))


def windowed_sigma(frequency, output, referred, window):
    """Input-referred rms of the output noise averaged over a window: the output density weighted by
    the window's sinc squared, over the gain at the lowest frequency."""
    frequency, output, referred = (np.asarray(values, dtype=float) for values in (frequency, output, referred))
    if frequency.size < 2 or not frequency.shape == output.shape == referred.shape or not window > 0:
        raise NoiseError("a windowed sigma needs densities at two frequencies at least, and a window")
    if not np.all(np.isfinite(output)) or np.any(output <= 0) or np.any(referred <= 0):
        raise NoiseError("a density is not positive")
    gain = output[0] / referred[0]
    return float(np.sqrt(np.trapezoid(output ** 2 * np.sinc(frequency * window) ** 2, frequency)) / gain)


def window_sigma(density, window):
    """rms of white noise of the given one-sided density averaged over a window of that length."""
    if not density > 0 or not window > 0:
        raise NoiseError(f"a density of {density} and a window of {window} give no noise")
    return density / np.sqrt(2 * window)


def source_sigma(density, step=SOURCE_STEP):
    """rms of the Gaussian points of the source on each input, one every step, so that the two together
    carry the one-sided differential density below 1 / step."""
    if not density > 0 or not step > 0:
        raise NoiseError(f"a density of {density} and a step of {step} give no source")
    return density / (2 * np.sqrt(step))


def noise_points(rises, sigma, rng, step=SOURCE_STEP, lead=NOISE_LEAD, span=NOISE_SPAN):
    """PWL points of one input's source: Gaussian values every step from lead before each rise for span,
    zero at both ends of each window and between windows."""
    rises = np.asarray(rises, dtype=float)
    count = int(round(span / step))
    if not sigma > 0 or count < 2 or rises.size < 1 or rises[0] - lead <= 0:
        raise NoiseError("a noise source needs a size, a window of two steps and rises after its lead")
    if np.any(np.diff(rises) <= span):
        raise NoiseError("noise windows of successive rises overlap")
    points = [(0.0, 0.0)]
    for rise in rises:
        times = rise - lead + np.arange(count + 1) * step
        values = np.concatenate(([0.0], rng.normal(0.0, sigma, count - 1), [0.0]))
        points += list(zip(times, values))
    return points


def source_text(points):
    return calibration.pwl([(time, f"{value:.4e}") for time, value in points], per_line=6)


def input_schedule(guess_mv, multiples=INPUT_MULTIPLES, count=DECISIONS_PER_INPUT, seed=ORDER_SEED):
    """a - b in mV at each clock: every multiple of the guess count times, in a fixed shuffled order."""
    if not guess_mv > 0 or count < 1 or len(set(multiples)) < 2:
        raise NoiseError("a schedule needs a positive guess, a count and two inputs")
    values = np.repeat(np.asarray(multiples, dtype=float) * guess_mv, count)
    return [float(value) for value in np.random.default_rng(seed).permutation(np.round(values, 4))]


def probit_fit(inputs_mv, decisions):
    """Input-referred sigma and offset in mV from decisions over known inputs, by maximum likelihood of
    P(1) = Phi((input + offset) / sigma)."""
    inputs_mv = np.asarray(inputs_mv, dtype=float)
    decisions = np.asarray(decisions)
    if inputs_mv.size < 4 or inputs_mv.shape != decisions.shape or np.unique(inputs_mv).size < 2:
        raise NoiseError("a fit needs decisions at two inputs at least")
    if not np.all(np.isfinite(inputs_mv)) or not np.all(np.isin(decisions, (0, 1))):
        raise NoiseError("an input is not finite or a decision is neither 0 nor 1")

    # Noise shows only where decisions of both kinds share an input range
    highest_zero = inputs_mv[decisions == 0].max(initial=-np.inf)
    lowest_one = inputs_mv[decisions == 1].min(initial=np.inf)
    if highest_zero < lowest_one:
        raise NoiseError("the decisions split cleanly at one input, so the inputs lie too far apart to show "
                         "the noise")
    span = np.ptp(inputs_mv)

    def cost(parameters):
        offset, log_sigma = parameters
        score = (inputs_mv + offset) / np.exp(log_sigma)
        return -(np.sum(stats.norm.logcdf(score[decisions == 1])) + np.sum(stats.norm.logsf(score[decisions == 0])))

    start = (0.0, np.log(span / 4))
    result = optimize.minimize(cost, start, method="Nelder-Mead", options={"xatol": 1e-6, "fatol": 1e-9})
    offset, sigma = float(result.x[0]), float(np.exp(result.x[1]))
    if not result.success or sigma > 10 * span:
        raise NoiseError(f"the decisions do not follow the input (sigma {sigma:.3g} mV over a {span:.3g} mV span)")
    return sigma, offset


# Runs

def noise_run(folder, header, netlist, env, fraction, path=False):
    """Frequency, output and input-referred density of the input stage at one level, its input on inp or
    through the calibration path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stage, units = input_stage(Path(netlist).read_text())
    (folder / "stage.spice").write_text("\n".join(stage) + "\n")
    deck = folder / "noise.sp"
    deck.write_text(noise_deck(header, folder / "stage.spice", fraction, cells=netlist if path else None))
    where = "through the calibration path" if path else "on inp"
    print(f"comparator noise: .noise of the input stage ({units} units a side) at {fraction:g} VDD, input {where}, "
          f"in {folder}", flush=True)
    spice_env.run_ngspice(deck, env)
    return read_noise(folder / "noise.dat")


def density_run(folder, header, netlist, env, fraction):
    """Input-referred density of the input stage at one level, over the band and at its ends."""
    frequency, _, density = noise_run(folder, header, netlist, env, fraction)
    ends = np.exp(np.interp(np.log(BAND), np.log(frequency), np.log(density)))
    return {"fraction": fraction, "band_density": band_density(frequency, density),
            "low_density": float(ends[0]), "high_density": float(ends[1])}


def counted_run(folder, header, netlist, env, densities, seed):
    """Decisions of both levels' comparators with Gaussian sources sized from their densities, and the sigma
    and offset that each level's decisions give."""
    guess_mv = max(window_sigma(density, GUESS_WINDOW) for density in densities) * 1e3
    schedule = [(0, value) for value in input_schedule(guess_mv)]
    rises = calibration.check_rises(len(schedule), PERIOD)

    # one stream for the four sources, drawn in a fixed order
    rng = np.random.default_rng(seed)
    noise = []
    for density in densities:
        sigma = source_sigma(density)
        noise.append(tuple(source_text(noise_points(rises, sigma, rng)) for _ in ("inp", "inn")))
    text, stop, vectors = calibration.comparator_deck(header, netlist, schedule, name="noise", period=PERIOD,
                                                      noise=noise)
    print(f"comparator noise: {len(schedule)} decisions a level at inputs of up to {2 * guess_mv:.3f} mV, "
          f"seed {seed}, in {folder}", flush=True)
    calibration.run_deck(folder, "noise.sp", text, env)
    columns = calibration.read_run(Path(folder) / "noise.dat", vectors, stop)
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))

    # decisions just before each next rise, where the latch holds them
    inputs = np.array([value for _, value in schedule])
    fits = []
    for index in range(len(densities)):
        delays = calibration.resolve_times(time, columns[f"v(xcomparator{index}.out_p)"],
                                           columns[f"v(xcomparator{index}.out_n)"], rises, vdd, PERIOD / 2)
        late = np.count_nonzero(~(delays < NOISE_SPAN - NOISE_LEAD))
        if late > LATE_LIMIT:
            raise NoiseError(f"{late} decisions at level {index} resolved after their noise window closed")
        decided = calibration.logic_levels(time, columns[f"v(q{index})"], rises + PERIOD - calibration.SAMPLE_LEAD,
                                           vdd)
        sigma, offset = probit_fit(inputs, decided)
        fits.append({"sigma_mv": sigma, "offset_mv": offset, "decisions": int(decided.size), "late": late})
    return fits


def run_corner(base, corner):
    """Density of each level's input stage, then the counted sigma of both comparators."""
    def environment(part):
        folder = Path(base) / f"comparator_noise_{corner}_{part}"
        header, netlist, _, env = spice_env.environment(folder)
        return folder, header, netlist, env

    densities = []
    for index, fraction in enumerate(calibration.INPUT_LEVELS):
        folder, header, netlist, env = environment(f"density{index}")
        densities.append(density_run(folder, header, netlist, env, fraction))
    folder, header, netlist, env = environment("count")
    fits = counted_run(folder, header, netlist, env, [item["band_density"] for item in densities],
                       NOISE_SEEDS[corner])

    # Take the path's noise over the window that each level's count implies
    for index, (density, fit) in enumerate(zip(densities, fits)):
        folder, header, netlist, env = environment(f"path{index}")
        run = noise_run(folder, header, netlist, env, density["fraction"], path=True)
        fit["path_sigma_mv"] = windowed_sigma(*run, implied_window(density["band_density"], fit["sigma_mv"])) * 1e3
    return figures(densities, fits)


def implied_window(density, sigma_mv):
    """Window over which white noise of the density averages to sigma_mv."""
    if not density > 0 or not sigma_mv > 0:
        raise NoiseError(f"a density of {density} and a sigma of {sigma_mv} mV imply no window")
    return density ** 2 / (2 * (sigma_mv * 1e-3) ** 2)


def figures(densities, fits):
    """Printed figures: density, counted sigma, offset and implied window of each level, and the worst."""
    if len(densities) != len(fits) or not fits:
        raise NoiseError("every level needs its density and its count")
    values = {}
    for density, fit in zip(densities, fits):
        level = "high" if density["fraction"] == calibration.FRACTION_HIGH else "mid"
        values[f"noise_density_{level}_nv"] = density["band_density"] * 1e9
        values[f"noise_density_{level}_low_nv"] = density["low_density"] * 1e9
        values[f"noise_density_{level}_high_nv"] = density["high_density"] * 1e9
        values[f"noise_{level}_mv"] = fit["sigma_mv"]
        values[f"noise_offset_{level}_mv"] = fit["offset_mv"]
        values[f"noise_window_{level}_ps"] = implied_window(density["band_density"], fit["sigma_mv"]) * 1e12
        values[f"path_noise_{level}_mv"] = fit["path_sigma_mv"]
    values["noise_decisions"] = min(fit["decisions"] for fit in fits)
    values["noise_late_decisions"] = sum(fit["late"] for fit in fits)
    values["comparator_noise_mv"] = max(fit["sigma_mv"] for fit in fits)
    values["path_noise_mv"] = max(fit["path_sigma_mv"] for fit in fits)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the comparator's input-referred noise.")
    parser.add_argument("--corner", default="tt", help="corner name, or all")
    args = parser.parse_args(argv)
    corners = calibration.CORNERS if args.corner == "all" else (args.corner,)

    for corner in corners:
        try:
            if corner not in NOISE_SEEDS:
                raise NoiseError(f"no noise seed for corner {corner}")
            os.environ["SIGNOFF_CORNER"] = corner
            values = run_corner(ROOT / "build" / "runs", corner)
        except (RuntimeError, OSError, KeyError, ValueError, subprocess.SubprocessError) as failure:
            print(f"comparator noise {corner} failed: {failure}", file=sys.stderr, flush=True)
            return 1
        print(f"comparator noise {corner}: figures", flush=True)
        for name, value in values.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
