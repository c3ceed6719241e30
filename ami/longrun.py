"""PRBS31 long run through the AMI model"""

import argparse
import csv
import re
import sys
import time as clock
from ctypes import c_double
from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer

from ami import ibis_half
from bench import channel_check, spice_env
from bench.logic.reference import prbs31_bits
from model import channel as channel_model
from model import eye
from model.response import SAMPLES_PER_UI, STEP, UI, Pulse

ROOT = spice_env.ROOT
LIBRARY = ROOT / "build" / "ami" / "notch_tx.so"
AMI_FILE = ROOT / "ami" / "notch_tx.ami"
IBIS_FILE = ROOT / "ami" / "notch_tx.ibs"
RECORD = ROOT / "doc" / "runs" / "longrun.csv"
PLOT = ROOT / "doc" / "img" / "longrun_bathtub.png"
FOLDER = ROOT / "build" / "runs" / "longrun"

SIM_CORNERS = {"tt": "typ", "ss_hot": "min", "ff_cold": "max"}
COLUMNS = {"tt": 0, "ss_hot": 1, "ff_cold": 2}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
QUANTITY = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnumk]?)[A-Za-z]*$")

# Counted bits, after the bits that fill the AMI filter and the channel
BITS = 1_000_000
SETTLING_BITS = 200

# Named seeds: PRBS31 starts from the all-ones register as the logic's generator does
NOISE_SEED = 31_001
JITTER_SEED = 31_002

# The same count of independent random bits is sent as a control of the statistical bathtub, which
# takes every bit as independent, where PRBS31 is not
RANDOM_SEED = 31_003
NOISE = eye.NOISE
JITTER = eye.JITTER

# Sampling phases over two UI around the pulse peak, four to a sample
PHASES_PER_UI = 64
BITS_PER_BLOCK = 50_000
BITS_PER_CALL = 4096

# The counted bathtub is compared where it holds at least FLOOR_ERRORS errors, and again where it holds
# ten times as many, whose count scatters less
FLOOR_ERRORS = 10
FLOOR_BER = 1e-5


def quantity(text):
    found = QUANTITY.match(text)
    if not found:
        raise ValueError(f"unreadable IBIS number {text!r}")
    return float(found.group(1)) * SCALES[found.group(2)]


def ibis_tables(path):
    """[Voltage Range] and the [Pullup] and [Pulldown] rows of an IBIS file, as (voltage, typ, min, max)."""
    keyword, found = None, {}
    for line in Path(path).read_text().splitlines():
        line = line.split("|", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            name, _, rest = line.partition("]")
            keyword = name[1:].strip().lower()
            if keyword == "voltage range":
                found["vdd"] = [quantity(field) for field in rest.split()]
            continue
        if keyword in ("pullup", "pulldown"):
            found.setdefault(keyword, []).append([quantity(field) for field in line.split()])
    for name in ("vdd", "pullup", "pulldown"):
        if name not in found:
            raise ValueError(f"{path} has no [{name}] to take the pad swing from")
    return found["vdd"], np.array(found["pullup"]), np.array(found["pulldown"])


def symbol_amplitude(path, corner):
    """Differential pad voltage of one symbol from the IBIS half into the 100 Ohm termination."""
    supplies, pullup, pulldown = ibis_tables(path)
    column = COLUMNS[corner]
    vdd = supplies[column]
    high, _ = ibis_half.operating_point(vdd - pullup[::-1, 0], pullup[::-1, 1 + column], vdd / 2)
    low, _ = ibis_half.operating_point(pulldown[:, 0], pulldown[:, 1 + column], vdd / 2)
    return high - low


def configured(corner, pre, post):
    config = AMIParamConfigurator(AMI_FILE.read_text())
    if config.ami_parsing_errors:
        raise RuntimeError(f"{AMI_FILE} does not parse: {config.ami_parsing_errors}")
    config.sim_corner = SIM_CORNERS[corner]
    if pre is not None:
        config.set_param_val(["Model_Specific", "pre_slices"], pre)
    if post is not None:
        config.set_param_val(["Model_Specific", "post_slices"], post)
    return config


def open_model(corner, pre, post):
    """A fresh AMI model instance, initialised with an empty channel, and its setting."""
    if not LIBRARY.is_file():
        raise FileNotFoundError(f"{LIBRARY} not found; run make ami-model")
    config = configured(corner, pre, post)
    setting = tuple(config.fetch_param_val(["Model_Specific", name]) for name in ("pre_slices", "post_slices"))
    init = AMIModelInitializer(config.input_ami_params, info_params=config.info_ami_params,
                               sample_interval=c_double(STEP), bit_time=c_double(UI))
    init.channel_response = np.zeros(64 * SAMPLES_PER_UI)
    model = AMIModel(str(LIBRARY))
    model.initialize(init)
    # pyibis-ami drops AMI_Init's return code, and the model names its corner only when it accepts
    text = (model.msg or b"").decode()
    if not text.startswith("notch_tx: corner "):
        raise RuntimeError(f"AMI_Init refused the setting: {text}")
    return model, setting


def get_wave(model, wave):
    output, _, _ = model.getWave(wave, bits_per_call=BITS_PER_CALL)
    if output.size != wave.size:
        raise RuntimeError(f"AMI_GetWave returned {output.size} samples for {wave.size}")
    return output


def held(symbols, amplitude):
    return np.repeat(amplitude * np.asarray(symbols, dtype=float), SAMPLES_PER_UI)


def receiver_pulse(corner, pre, post, channel, amplitude):
    """Far-end response to one symbol: a one-UI pulse through AMI_GetWave and the channel fit."""
    model, _ = open_model(corner, pre, post)
    span = int(np.ceil((channel.settling_time() + channel.delay) / UI)) + 64
    wave = np.zeros(span * SAMPLES_PER_UI)
    wave[:SAMPLES_PER_UI] = amplitude
    pad = get_wave(model, wave)
    return Pulse(channel.delay, STEP, channel.filter(pad, STEP))


def far_end(corner, pre, post, channel, amplitude, bits):
    """The receiver waveform for the bits, through AMI_GetWave in chunks and the channel fit. Sample i
    lies at channel.delay + i STEP after the first bit's launch."""
    model, _ = open_model(corner, pre, post)
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    pad = get_wave(model, held(symbols, amplitude))
    return channel.filter(pad, STEP)


def count_errors(waveform, bits, phases, delay, first, rng_noise, rng_jitter):
    """Errors of a 0 V slicer at each phase after each bit's launch, with Gaussian noise and
    sampling jitter drawn once a bit."""
    bits = np.asarray(bits)
    errors = np.zeros(phases.size, dtype=np.int64)
    compared = 0
    grid = delay + STEP * np.arange(waveform.size)
    last = bits.size - int(np.ceil((phases.max() + 2 * UI) / UI))
    for start in range(first, last, BITS_PER_BLOCK):
        block = np.arange(start, min(start + BITS_PER_BLOCK, last))
        jitter = rng_jitter.normal(0.0, JITTER, block.size)
        noise = rng_noise.normal(0.0, NOISE, block.size)
        times = UI * block[:, None] + phases[None, :] + jitter[:, None]
        levels = np.interp(times, grid, waveform) + noise[:, None]
        errors += np.sum((levels > 0) != (bits[block, None] == 1), axis=0)
        compared += block.size
    return errors, compared


def widths(phases, ber, floor):
    """Span of phases around the lowest BER over which the bathtub stays at or below floor."""
    best = int(np.argmin(ber))
    return eye.eye_width(phases, np.maximum(ber, 1e-300), best, floor)


def compare(phases, counted, statistical, compared, floor=FLOOR_ERRORS):
    """The largest distance in decades between the bathtubs where the count holds floor errors or more,
    its phase and the count of phases compared."""
    counted_ber = counted / compared
    stat_ber = np.interp(phases, statistical.phases, statistical.bathtub)
    judged = counted >= floor
    if not judged.any():
        raise RuntimeError(f"no phase holds {floor} errors to compare the bathtubs")
    decades = np.abs(np.log10(counted_ber[judged]) - np.log10(stat_ber[judged]))
    worst = int(np.argmax(decades))
    return float(decades[worst]), float(phases[judged][worst]), int(judged.sum())


def plot(phases, counted, compared, statistical, random_counted, corner, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.semilogy((statistical.phases - statistical.phase) / UI, statistical.bathtub, label="statistical")
    shown = counted > 0
    axes.semilogy((phases[shown] - statistical.phase) / UI, counted[shown] / compared, "o", markersize=3,
                  label=f"counted, {compared:,} bits of PRBS31")
    shown = random_counted > 0
    axes.semilogy((phases[shown] - statistical.phase) / UI, random_counted[shown] / compared, "x", markersize=3,
                  label="counted, as many random bits")
    axes.axhline(FLOOR_BER, color="grey", linewidth=0.6)
    axes.set_ylim(1e-7, 1)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling phase from the statistical eye's centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"PRBS31 through the AMI model and channel fit, {corner}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def run(corner, pre, post, bits_count, folder):
    # Fit the channel from the channel deck's AC run
    print(f"longrun {corner}: channel deck AC run in {folder / 'channel'}", flush=True)
    frequency, transfer = channel_check.run_transfer(folder / "channel")
    channel, _, _ = channel_model.fit_and_check(frequency, transfer)

    # Take the pad swing from the IBIS half
    amplitude = symbol_amplitude(IBIS_FILE, corner)
    _, setting = open_model(corner, pre, post)
    print(f"longrun {corner}: pre {setting[0]} post {setting[1]}, pad symbol +-{amplitude * 1e3:.1f} mV "
          f"from the IBIS half into 100 Ohm", flush=True)

    # Build the statistical bathtub of the same response
    pulse = receiver_pulse(corner, *setting, channel, amplitude)
    statistical = eye.statistical_eye(pulse, ber=FLOOR_BER, noise=NOISE, jitter=JITTER)
    print(f"longrun {corner}: statistical eye at {FLOOR_BER:g}, {statistical.height * 1e3:.1f} mV and "
          f"{statistical.width:.3f} UI", flush=True)

    # Send PRBS31 through the model and the channel
    started = clock.process_time()
    total = bits_count + SETTLING_BITS + 8
    bits = np.array(prbs31_bits(total), dtype=np.int8)
    waveform = far_end(corner, *setting, channel, amplitude, bits)
    print(f"longrun {corner}: {total:,} bits through AMI_GetWave and the channel fit, "
          f"{clock.process_time() - started:.0f} CPU s", flush=True)

    # Count errors at each phase
    phases = statistical.phase + (UI / PHASES_PER_UI) * np.arange(-PHASES_PER_UI, PHASES_PER_UI + 1)
    errors, compared = count_errors(waveform, bits, phases, channel.delay, SETTLING_BITS,
                                    np.random.default_rng(NOISE_SEED), np.random.default_rng(JITTER_SEED))

    # Count the control's errors the same way
    random_bits = np.random.default_rng(RANDOM_SEED).integers(0, 2, total).astype(np.int8)
    random_errors, random_compared = count_errors(far_end(corner, *setting, channel, amplitude, random_bits),
                                                  random_bits, phases, channel.delay, SETTLING_BITS,
                                                  np.random.default_rng(NOISE_SEED),
                                                  np.random.default_rng(JITTER_SEED))
    counted_ber = errors / compared
    figures = {
        "corner": corner, "pre_slices": setting[0], "post_slices": setting[1],
        "bits_compared": compared, "pad_symbol_mv": amplitude * 1e3,
        "noise_mv_rms": NOISE * 1e3, "jitter_ps_rms": JITTER * 1e12,
        "noise_seed": NOISE_SEED, "jitter_seed": JITTER_SEED,
        "errors_at_centre": int(errors[PHASES_PER_UI]),
        "counted_width_ui_at_1e-5": widths(phases, counted_ber, FLOOR_BER) / UI,
        "statistical_width_ui_at_1e-5": statistical.width,
        "statistical_height_mv_at_1e-5": statistical.height * 1e3}
    decades, phase, count = compare(phases, errors, statistical, compared)
    figures |= {"largest_difference_decades": decades, "largest_difference_phase_ui": (phase - statistical.phase) / UI,
                "phases_compared": count,
                "largest_difference_decades_from_1e-4": compare(phases, errors, statistical, compared,
                                                                10 * FLOOR_ERRORS)[0],
                "random_bits_largest_difference_decades": compare(phases, random_errors, statistical,
                                                                  random_compared)[0]}
    for name, value in figures.items():
        print(f"longrun {corner}: {name} = {value}", flush=True)
    return figures, (phases, errors, compared, statistical, random_errors)


def write_record(rows, command, path=RECORD):
    """The figures in the records' form (bench, corner, figure, value, source)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        handle.write(f"# run: {command} on build/ami/notch_tx.so built from the committed tables, PRBS31 from the "
                     f"all-ones register, noise seed {NOISE_SEED}, jitter seed {JITTER_SEED}, control bits seed "
                     f"{RANDOM_SEED}; the link model's "
                     "estimate, not a transistor run\n")
        writer = csv.writer(handle)
        writer.writerow(("bench", "corner", "figure", "value", "source"))
        for figures in rows:
            for name, value in figures.items():
                if name != "corner":
                    writer.writerow(("longrun", figures["corner"], name, f"{value:.6g}", "model"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the errors of a PRBS31 run through the AMI model.")
    parser.add_argument("--corner", default="tt", help="tt, ss_hot or ff_cold, or several with commas")
    parser.add_argument("--pre", type=int, help="pre-cursor slices (default: the .ami default)")
    parser.add_argument("--post", type=int, help="post-cursor slices (default: the .ami default)")
    parser.add_argument("--bits", type=int, default=BITS)
    args = parser.parse_args(argv)

    corners = args.corner.split(",")
    unknown = [corner for corner in corners if corner not in SIM_CORNERS]
    if unknown:
        print(f"longrun: unknown corner {', '.join(unknown)}; choose from {', '.join(SIM_CORNERS)}", file=sys.stderr)
        return 1
    if args.bits < BITS:
        print(f"longrun: {args.bits} bits is short of the {BITS:,} that the record needs; nothing is written",
              flush=True)

    rows = []
    for corner in corners:
        figures, curves = run(corner, args.pre, args.post, args.bits, FOLDER / corner)
        rows.append(figures)
        if corner == corners[0] and args.bits >= BITS:
            plot(*curves, corner)
            print(f"longrun: wrote {PLOT}", flush=True)
    if args.bits >= BITS:
        command = "python3 -m ami.longrun " + " ".join(argv if argv is not None else sys.argv[1:])
        write_record(rows, command.strip())
        print(f"longrun: wrote {RECORD}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
