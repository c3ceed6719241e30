"""Channel loss check"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bench import spice_env

AC_BENCH = spice_env.ROOT / "bench" / "channel_ac_tb.sp"
TRANSFER_BENCH = spice_env.ROOT / "bench" / "channel_transfer_tb.sp"
PLOT = spice_env.ROOT / "doc" / "img" / "channel_loss.png"
REPORT_FREQUENCIES = {"il_db_1g": 1e9, "il_db_6g25": 6.25e9, "il_db_12g5": 12.5e9, "il_db_25g": 25e9}

# 40 ps differential pulse (1 V) with 8 ps edges, starting at 100 ps
PULSE_START = 100e-12
PULSE_EDGE = 8e-12
PULSE_TOP = 32e-12
STEP = 1e-12
STOP = 16e-9

PULSE_BENCH = f"""channel pulse response
.include bench/channel.sp
Vsource_p source_p 0 pulse(0 0.5 {PULSE_START} {PULSE_EDGE} {PULSE_EDGE} {PULSE_TOP} 1)
Vsource_n source_n 0 pulse(0 -0.5 {PULSE_START} {PULSE_EDGE} {PULSE_EDGE} {PULSE_TOP} 1)
Rsource_p source_p inp 50
Rsource_n source_n inn 50
Xchannel inp inn outp outn channel
Rload_p outp 0 50
Rload_n outn 0 50
.save v(outp) v(outn)
.tran {STEP} {STOP} 0 {STEP}
.control
run
rusage
let out = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt out
.endc
.end
"""


def run_bench(text, folder, corner):
    """Run one channel deck in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = text.partition("\n")
    deck = folder / "channel.sp"
    deck.write_text("\n".join([title, spice_env.header(corner), body]))
    spice_env.write_spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return spice_env.run_ngspice(deck, env)


def read_table(path, columns):
    """Read a wrdata table with a name row; raise ValueError if it is not a clean numeric table."""
    path = Path(path)
    lines = path.read_text(errors="replace").split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not lines[0].split() or lines[0].split()[0] not in ("frequency", "time"):
        raise ValueError(f"{path}: no wrdata name row")
    if len(rows) < 2 or any(len(row) != columns for row in rows):
        raise ValueError(f"{path}: expected rows of {columns} numbers")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: non-finite values or a scale that does not rise")
    return data


def read_ac(path):
    """Frequency, differential S21 and S11 from the AC bench."""
    data = read_table(path, 5)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loss_db(response):
    return -20 * np.log10(np.abs(response))


def figures(frequency, s21, s11):
    insertion = loss_db(s21)
    result = {}
    for name, point in REPORT_FREQUENCIES.items():
        result[name] = float(np.interp(point, frequency, insertion))
    band = (frequency >= 0.1e9) & (frequency <= 12.5e9)
    result["rl_db_12g5"] = float(np.interp(12.5e9, frequency, loss_db(s11)))
    result["rl_db_min"] = float(loss_db(s11[band]).min())
    return result


def plot_loss(frequency, s21, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    insertion = loss_db(s21)
    marked = float(np.interp(12.5e9, frequency, insertion))
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(frequency / 1e9, insertion, color="tab:blue")
    axis.plot([12.5], [marked], "o", color="tab:red")
    axis.annotate(f"{marked:.2f} dB at 12.5 GHz", (12.5, marked), xytext=(10, 6), textcoords="offset points")
    axis.set_xlim(0, 25)
    axis.set_ylim(bottom=0)
    axis.invert_yaxis()
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Differential insertion loss (dB)")
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def source_pulse(times):
    """The differential source voltage of the pulse bench."""
    corners = PULSE_START + np.array([0, PULSE_EDGE, PULSE_EDGE + PULSE_TOP, 2 * PULSE_EDGE + PULSE_TOP])
    return np.interp(times, corners, [0, 1, 1, 0], left=0, right=0)


def fft_pulse(frequency, s21, points=2 ** 15):
    """Far-end pulse from the AC data, on a 1 ps grid over the transient window."""
    grid = np.fft.rfftfreq(points, STEP)
    omega = 2 * np.pi * frequency

    # take the bulk delay out before interpolating, so the phase is slow
    mid = (frequency > 1e9) & (frequency < 10e9)
    delay = -np.polyfit(omega[mid], np.unwrap(np.angle(s21))[mid], 1)[0]
    flat = s21 * np.exp(1j * omega * delay)
    flat_grid = np.interp(grid, frequency, flat.real) + 1j * np.interp(grid, frequency, flat.imag)
    flat_grid[0] = abs(flat[0])
    flat_grid[grid > frequency[-1]] = 0

    # matched ports, so the load sees half of S21 times the source
    transfer = 0.5 * flat_grid * np.exp(-2j * np.pi * grid * delay)
    times = np.arange(points) * STEP
    response = np.fft.irfft(np.fft.rfft(source_pulse(times)) * transfer, points)
    keep = times <= STOP
    return times[keep], response[keep]


def band_limit(values, highest, points=2 ** 15):
    """Drop every component of a 1 ps waveform above the highest frequency."""
    spectrum = np.fft.rfft(values, points)
    spectrum[np.fft.rfftfreq(points, STEP) > highest] = 0
    return np.fft.irfft(spectrum, points)[:len(values)]


def pulse_check(frequency, s21, folder, corner):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = usage.ru_utime + usage.ru_stime
    log = run_bench(PULSE_BENCH, folder, corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = usage.ru_utime + usage.ru_stime - started
    match = re.search(r"Total analysis time \(seconds\) =\s*([\d.]+)", log)
    analysis = float(match.group(1)) if match else float("nan")

    data = read_table(Path(folder) / "channel_pulse.txt", 2)
    times, reference = fft_pulse(frequency, s21)
    transient = np.interp(times, data[:, 0], data[:, 1])

    # The IFFT holds nothing above the last AC point, so the transient is
    # cut at the same frequency before the shapes are compared.
    limited = band_limit(transient, frequency[-1])
    peak = int(np.argmax(reference))
    window = np.abs(times - times[peak]) <= 200e-12
    return {
        "pulse_peak_tran_mv": 1e3 * transient.max(),
        "pulse_peak_tran_band_mv": 1e3 * limited.max(),
        "pulse_peak_fft_mv": 1e3 * reference[peak],
        "pulse_peak_error_pct": 100 * (limited.max() / reference[peak] - 1),
        "pulse_peak_error_full_band_pct": 100 * (transient.max() / reference[peak] - 1),
        "pulse_peak_shift_ps": 1e12 * (times[np.argmax(limited)] - times[peak]),
        "pulse_rms_error_pct": 100 * np.sqrt(np.mean((limited - reference)[window] ** 2)) / reference[peak],
        "tran_16ns_analysis_s": analysis,
        "tran_16ns_cpu_s": process,
    }


def run_ac(folder, corner="tt"):
    run_bench(AC_BENCH.read_text(), folder, corner)
    return read_ac(Path(folder) / "channel_ac.txt")


def run_transfer(folder, corner="tt"):
    """Frequency and complex v(rx)/v(pad) of the channel and receiver, with the pads driven by an
    ideal differential source."""
    result = Path(folder) / "channel_transfer.txt"
    if result.exists():
        result.unlink()
    run_bench(TRANSFER_BENCH.read_text(), folder, corner)
    data = read_table(result, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    parser = argparse.ArgumentParser(description="Differential loss of the bench channel, and an optional pulse check.")
    parser.add_argument("--corner", default="tt", choices=sorted(spice_env.corners()))
    parser.add_argument("--dir", type=Path, default=spice_env.ROOT / "build" / "runs" / "channel_check")
    parser.add_argument("--pulse", action="store_true", help="also run the 16 ns pulse transient")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args()

    # AC sweep
    print(f"running {AC_BENCH.name} at {args.corner} in {args.dir / 'ac'}", flush=True)
    frequency, s21, s11 = run_ac(args.dir / "ac", args.corner)
    for name, value in figures(frequency, s21, s11).items():
        print(f"{name} = {value:.3f}")

    # loss plot
    plot_loss(frequency, s21, args.plot)
    print(f"wrote {args.plot}", flush=True)

    # pulse against the IFFT of S21
    if args.pulse:
        print(f"running the 16 ns pulse transient in {args.dir / 'pulse'}", flush=True)
        for name, value in pulse_check(frequency, s21, args.dir / "pulse", args.corner).items():
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
