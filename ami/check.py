"""Export check against the transistors"""

import argparse
import csv
import os
import sys
from ctypes import c_double
from pathlib import Path

import numpy as np

from ami import eyes, ibis_file, ibis_half, runs

ROOT = runs.ROOT
TOUCHSTONE = ROOT / "build" / "ami_check" / "notch_channel.s4p"
LIBRARY = ROOT / "build" / "ami" / ibis_file.LIBRARY
BUILT_IBIS = ROOT / "build" / "ami" / ibis_file.FILE_NAME
RECORD = ROOT / "doc" / "runs" / "ami.csv"
FIGURE = ROOT / "doc" / "img" / "ami_check_eyes.png"
SETTING = runs.INDEPENDENT_SETTING
LIMIT_PCT = 3.0
COMMAND = "make ami-check (python3 -m ami.check)"
UI = ibis_half.UI
STEP = ibis_half.STEP


class CheckError(RuntimeError):
    pass


# Touchstone file

def write_touchstone(path, frequency, scattering, ports=runs.PORTS, ohms=runs.PORT_OHMS, comments=()):
    """A Touchstone file of an N-port with every port against ohms, its ports named in the comments."""
    import skrf

    frequency = np.asarray(frequency, dtype=float)
    scattering = np.asarray(scattering, dtype=complex)
    if scattering.shape != (frequency.size, len(ports), len(ports)):
        raise CheckError(f"{scattering.shape} S-parameters for {frequency.size} frequencies and {len(ports)} ports")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=scattering, z0=ohms)
    lines = list(comments) + [f"port {index + 1}: {name}" for index, name in enumerate(ports)]
    lines.append(f"every port against {ohms:g} Ohm")
    network.comments = "\n".join(lines)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=path.with_suffix("").name, dir=path.parent, skrf_comment=False, form="ri")
    return path.with_suffix(f".s{len(ports)}p")


def read_touchstone(path, ohms=runs.PORT_OHMS):
    import skrf

    network = skrf.Network(str(path))
    if not np.allclose(network.z0, ohms):
        raise CheckError(f"{path} is not against {ohms:g} Ohm on every port")
    return network.f, network.s


def differential_loss_db(frequency, scattering, at=12.5e9):
    """Differential insertion loss from (padp, padn) to (chp, chn) at the frequency at."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - at)))
    if abs(frequency[index] / at - 1) > 1e-6:
        raise CheckError(f"the four-port holds no point at {at / 1e9:g} GHz")
    s = scattering[index]
    return float(-20 * np.log10(abs((s[2, 0] - s[2, 1] - s[3, 0] + s[3, 1]) / 2)))


# AMI filter

def numpy_filter(far_increments, symbol, pre, post):
    """Far-end symbol response of the IBIS half through the channel and the AMI filter, in numpy."""
    shaped = ibis_half.ffe(symbol, pre, post)
    return np.convolve(far_increments, shaped)[:far_increments.size]


def ami_parameters(pre, post, corner):
    from pyibisami.ami.configurator import AMIParamConfigurator

    ami_path = BUILT_IBIS.parent / ibis_file.AMI_FILE
    config = AMIParamConfigurator(ami_path.read_text())

    # The corner parameter follows the simulator's IBIS column, as a simulator sends it
    config.sim_corner = ibis_file.COLUMNS[ibis_file.CORNERS.index(corner)]
    for name, value in (("pre_slices", pre), ("post_slices", post)):
        config.set_param_val(["Model_Specific", name], value)
    return config


def library_filter(far_increments, corner, pre, post):
    """Far-end symbol response through AMI_Init of the built library, found through the built IBIS
    file's [Algorithmic Model] as a simulator finds it, then a one-UI hold."""
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    from pyibisami.ibis.file import IBISModel

    ibis = IBISModel(str(BUILT_IBIS))
    library = Path(ibis.dll_file)
    if not library.is_absolute():
        library = BUILT_IBIS.parent / library
    if not library.is_file():
        raise CheckError(f"the IBIS file names {library}, which is not built")
    config = ami_parameters(pre, post, corner)
    model = AMIModel(str(library))
    initializer = AMIModelInitializer(config.input_ami_params, info_params=config.info_ami_params,
                                      sample_interval=c_double(STEP), bit_time=c_double(UI))
    initializer.channel_response = far_increments / STEP
    model.initialize(initializer)
    message = model.msg.decode(errors="replace") if isinstance(model.msg, bytes) else str(model.msg or "")
    filtered = np.array(model.initOut, dtype=float)[:far_increments.size]
    if filtered.size != far_increments.size or not np.all(np.isfinite(filtered)):
        raise CheckError(f"AMI_Init at {corner} returned no usable impulse: {message}")
    if f"corner {corner}," not in message:
        raise CheckError(f"AMI_Init was asked for {corner} and answered {message!r}")
    return ibis_half.hold(filtered * STEP), message


# Eyes

def export_eye(pulse, bits, compared):
    """Noiseless eye of the far-end symbol response over the run's bits."""
    sent = np.asarray(bits)
    waveform = np.convolve(upsampled(2.0 * sent - 1.0), pulse)
    time = STEP * np.arange(waveform.size)
    top = np.nonzero(pulse >= pulse.max() * (1 - 1e-9))[0]
    center = float(top[top.size // 2]) * STEP
    return eyes.eye_opening(time, waveform, sent, 0.0, compared, center)


def upsampled(symbols, samples=ibis_half.SAMPLES_PER_UI):
    train = np.zeros(symbols.size * samples)
    train[::samples] = symbols
    return train


def percent(export, transistor):
    if not transistor > 0:
        raise CheckError(f"the transistor eye is closed ({transistor:g})")
    return 100 * (export / transistor - 1)


# Check

def check_corner(corner, symbol, half, frequency, scattering, use_library):
    """The export's far-end eye at pre 4 post 8 against the independent transistor run."""
    arrays, figures = runs.load(runs.RUNS / corner / "independent_result")
    far = ibis_half.channel_increments(half, frequency, scattering)
    pre, post = SETTING
    if use_library:
        pulse, message = library_filter(far, corner, pre, post)
        path = f"AMI_Init of {LIBRARY.relative_to(ROOT)} through pyibis-ami"
        print(f"ami-check {corner}: AMI_Init says: {message.strip()}", flush=True)
    else:
        pulse = numpy_filter(far, symbol, pre, post)
        path = "the same filter in numpy"
    compared = (figures["first_bit"], figures["last_bit"])
    eye = export_eye(pulse, arrays["bits"], compared)
    result = {"corner": corner, "first_bit": compared[0], "last_bit": compared[1],
              "transistor_height_mv": figures["height_v"] * 1e3, "export_height_mv": eye["height"] * 1e3,
              "height_difference_pct": percent(eye["height"], figures["height_v"]),
              "transistor_width_ps": figures["width_s"] * 1e12, "export_width_ps": eye["width"] * 1e12,
              "width_difference_pct": percent(eye["width"], figures["width_s"])}
    result["within_limit"] = int(abs(result["height_difference_pct"]) <= LIMIT_PCT
                                 and abs(result["width_difference_pct"]) <= LIMIT_PCT)
    result["ami_path"] = path
    print(f"ami-check {corner}: far-end eye over bits {compared[0]} to {compared[1]} at pre {pre} post {post}, "
          f"transistors {result['transistor_height_mv']:.2f} mV and {result['transistor_width_ps']:.2f} ps, export "
          f"{result['export_height_mv']:.2f} mV and {result['export_width_ps']:.2f} ps "
          f"({result['height_difference_pct']:+.2f} % and {result['width_difference_pct']:+.2f} %), {path}",
          flush=True)
    curves = {"transistor": (arrays["phases"], arrays["opening"]), "export": (eye["phases"], eye["opening"])}
    return result, curves


def eye_centre(phases, opening):
    """Midpoint of the open span around the widest opening, or the best delay of a closed eye."""
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return float(phases[best])
    return float((eyes.crossing(phases, opening, best, -1) + eyes.crossing(phases, opening, best, 1)) / 2)


def plot(curves, path=None, note=""):
    path = FIGURE if path is None else path
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(9, 2.8), dpi=90, sharey=True)
    for axis, (corner, pair) in zip(np.atleast_1d(axes), curves.items()):
        for name, style in (("transistor", "-"), ("export", "--")):
            phases, opening = pair[name]
            phases = phases - eye_centre(phases, opening)
            axis.plot(phases / UI, opening * 1e3, style, label={"transistor": "transistor run",
                                                                 "export": "IBIS-AMI export"}[name])
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(corner)
        axis.set_xlabel("Delay from eye centre (UI)")
        axis.set_xticks([-0.5, -0.25, 0, 0.25, 0.5])
        axis.set_xlim(-0.6, 0.6)
        peak = max(float(np.max(opening)) for _, opening in pair.values())
        axis.set_ylim(-0.3 * peak * 1e3, 1.15 * peak * 1e3)
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("Noiseless eye opening (mV)")
    np.atleast_1d(axes)[0].legend(fontsize=7, loc="lower center")
    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def write_record(rows, lines, path=None):
    path = RECORD if path is None else path
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(rows[0])
    with open(path, "w", newline="") as stream:
        for line in lines:
            stream.write(f"# {line}\n")
        writer = csv.DictWriter(stream, fieldnames=names, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.4g}" if isinstance(value, float) else value)
                             for name, value in row.items()})
    print(f"ami-check: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the IBIS-AMI export against the independent transistor runs.")
    parser.add_argument("--numpy", action="store_true", help="apply the filter in numpy instead of the built library")
    args = parser.parse_args(argv)
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    os.environ.setdefault("OMP_NUM_THREADS", "1")

    # The export's figures come from the generator, which reads the same reduced results
    from ami import generate

    inputs, channel, model, export = generate.build()

    # Write the channel deck as a Touchstone file and read it back as a simulator would
    arrays, _ = runs.load(runs.RUNS / "channel_result")
    lines = generate.provenance(inputs, channel)
    touchstone = write_touchstone(TOUCHSTONE, arrays["frequency"], arrays["s"],
                                  comments=[f"generated by {COMMAND} from the channel deck's AC run, "
                                            f"{channel['folder']}"])
    frequency, scattering = read_touchstone(touchstone)
    loss = differential_loss_db(frequency, scattering)
    print(f"ami-check: channel deck as {touchstone}, {frequency.size} points to {frequency[-1] / 1e9:g} GHz, "
          f"differential insertion loss {loss:.2f} dB at 12.5 GHz", flush=True)

    use_library = not args.numpy
    if use_library and not (LIBRARY.is_file() and BUILT_IBIS.is_file()):
        print(f"ami-check failed: {LIBRARY} or {BUILT_IBIS} is missing; make ami-model builds them", file=sys.stderr,
              flush=True)
        return 1
    if not use_library:
        print("ami-check: the AMI filter is applied in numpy, not through the library", flush=True)
    rows, curves, failures = [], {}, []
    for corner in ibis_file.CORNERS:
        item = export[corner]
        try:
            result, curves[corner] = check_corner(corner, item["symbol"], item["half"], frequency, scattering,
                                                  use_library)
        except (CheckError, ValueError, OSError) as failure:
            failures.append(f"{corner}: {failure}")
            print(f"ami-check {corner} failed: {failure}", file=sys.stderr, flush=True)
            continue
        half, points, figures = item["half"], item["points"], item["figures"]
        rise, fall = model["ramp_rise"][corner], model["ramp_fall"][corner]
        calibration = inputs[corner]["calibration"][1]
        rows.append({"corner": corner, "pu_code": calibration["pu_code"], "pd_code": calibration["pd_code"],
                     "r_out_ohm": half.r, "r_pullup_ohm": points["r_high_ohm"], "r_pulldown_ohm": points["r_low_ohm"],
                     "swing_vppd": 2 * (points["high_v"] - points["low_v"]),
                     "ramp_rise_v": rise[0], "ramp_rise_ps": rise[1] * 1e12,
                     "ramp_fall_v": fall[0], "ramp_fall_ps": fall[1] * 1e12, "c_comp_ff": half.c_comp * 1e15,
                     "run_level_mv": figures["run_level_mv"], "half_level_mv": figures["half_level_mv"],
                     "reconvolution_error_pct": figures["reconvolution_error_pct"],
                     "ui_ripple_pct": figures["ui_ripple_pct"], "gain_rise": figures["gain_rise"]}
                    | {name: value for name, value in result.items() if name != "corner"})

    # Record, then fail on what could not be checked or missed the limit
    if rows:
        write_record(rows, [f"generated at commit {generate.WRITTEN_AT} by {COMMAND}; do not edit",
                            "eyes are noiseless far-end eyes at pre 4 post 8 over the same bits: transistors from the "
                            "independent run, export from the IBIS half over the Touchstone channel and the AMI filter",
                            f"the channel's Touchstone file loses {loss:.2f} dB differentially at 12.5 GHz"]
                     + lines[1:])
        plot(curves, note="Noiseless far-end eye at pre 4 post 8 over the same bits: schematic transistor runs\n"
                          "(build/ami_runs/CORNER/independent) against the IBIS-AMI export over the channel's Touchstone file")
        print(f"ami-check: wrote {FIGURE}", flush=True)
    missed = [row["corner"] for row in rows if not row["within_limit"]]
    if failures or missed:
        print(f"ami-check: {len(missed)} corners outside {LIMIT_PCT:g} % ({', '.join(missed) or 'none'}), "
              f"{len(failures)} not checked", file=sys.stderr, flush=True)
        return 1
    print(f"ami-check: every corner within {LIMIT_PCT:g} % in eye height and width", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
