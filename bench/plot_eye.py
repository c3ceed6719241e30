"""Lane eye plot"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bench import lane, lane_deck, link_setup, measure, prbs


def folded(time, signal, center, first_bit, last_bit):
    """Time within two UI around each sampling instant, and the signal, over the compared bits."""
    start = center + (first_bit - 0.5) * measure.UI
    stop = center + (last_bit + 0.5) * measure.UI
    inside = (time >= start) & (time <= stop)
    offset = (time[inside] - center + measure.UI) % (2 * measure.UI) - measure.UI
    return offset, signal[inside]


def plot_statistical_eye(statistical, path, title):
    """Contours of a statistical eye beside its bathtub, both against the time from the best phase."""
    offset = (statistical.phases - statistical.phase) * 1e12
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)

    # Draw the open part of each contour, 1s above and their mirror below
    colors = plt.cm.viridis(np.linspace(0, 0.85, len(statistical.inner)))
    for color, (ber, inner) in zip(colors, sorted(statistical.inner.items(), reverse=True)):
        opening = np.where(inner >= 0, inner, np.nan) * 1e3
        axes[0].plot(offset, opening, color=color, linewidth=1, label=f"{ber:.0e}")
        axes[0].plot(offset, -opening, color=color, linewidth=1)
    axes[0].axvline(0, color="gray", linewidth=0.6)
    axes[0].set_xlim(-0.6 * measure.UI * 1e12, 0.6 * measure.UI * 1e12)
    axes[0].set_title(f"eye height {statistical.height * 1e3:.1f} mV at {statistical.ber:.0e}", fontsize=9)
    axes[0].set_xlabel("time from best phase (ps)", fontsize=8)
    axes[0].set_ylabel("differential voltage (mV)", fontsize=8)
    axes[0].legend(title="BER", fontsize=7, title_fontsize=7)

    # Draw the bathtub
    axes[1].semilogy(offset / (measure.UI * 1e12), statistical.bathtub, color="tab:blue")
    axes[1].axhline(statistical.ber, color="tab:red", linewidth=0.8)
    axes[1].set_xlim(-0.6, 0.6)
    axes[1].set_ylim(max(statistical.ber / 100, 1e-15), 1)
    axes[1].set_title(f"eye width {statistical.width:.3f} UI at {statistical.ber:.0e}", fontsize=9)
    axes[1].set_xlabel("time from best phase (UI)", fontsize=8)
    axes[1].set_ylabel("bit error ratio", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.4)

    # Save
    figure.suptitle(f"{title}, {statistical.noise * 1e3:g} mV rms noise, {statistical.jitter * 1e12:g} ps rms jitter",
                    fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


SETTING = re.compile(r"grouped by segment and tap at pre (\d+) post (\d+)")


def run_setting(folder):
    """FFE setting of a run, from the title of the grouped driver that it ran."""
    path = Path(folder) / f"{lane_deck.GROUPED_DRIVER}.sp"
    if not path.is_file():
        raise measure.MeasureError(f"{path} not found")
    found = SETTING.search(path.read_text())
    if not found:
        raise measure.MeasureError(f"{path} names no FFE setting")
    return int(found.group(1)), int(found.group(2))


def statistical_plot(run, corner, output):
    """Statistical eye and bathtub of a word-to-pad run, through the model."""
    from model.link import model_run

    stop = link_setup.WORD_TO_PAD_STOP
    setting = run_setting(run)
    waves = lane_deck.read_waves(run / "lane.dat", stop)
    estimates = lane_deck.launch_estimates(stop)
    edges = lane_deck.launch_edges(waves, estimates)
    channel, _ = link_setup.channel_fit(run / "channel_plot")
    report = model_run(waves, edges, prbs.words(estimates.size), channel, setting, choose=False)
    plot_statistical_eye(report.statistical, output,
                         f"model at {corner}, pre {setting[0]} post {setting[1]}, BER 1e-12")


def main():
    parser = argparse.ArgumentParser(description="Draw the pad and far-end eyes of one lane run, or the "
                                                 "statistical eye of one word-to-pad run.")
    parser.add_argument("run", type=Path, help="lane or word-to-pad run folder holding lane.dat")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--statistical", action="store_true", help="the run is a word-to-pad run of the blocks bench")
    parser.add_argument("--output", type=Path, default=lane.spice_env.ROOT / "doc" / "img" / "lane_eye_tt.png")
    args = parser.parse_args()
    if args.statistical:
        statistical_plot(args.run, args.corner, args.output)
        return

    # measure the run again
    waveform = args.run / "lane.dat"
    estimates = lane_deck.launch_estimates()
    words = prbs.words(estimates.size)
    figures = lane.measure_run(waveform, estimates, words)
    waves = lane_deck.read_waves(waveform)
    time = waves["time"]
    origin = figures["first_launch_ns"] * 1e-9
    first_bit = prbs.WORD_BITS
    last_bit = first_bit + figures["bits_compared"] - 1
    print(f"eye plot: {figures['bits_compared']} bits from {waveform}", flush=True)

    # draw both ends
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    ends = (("pad", waves["pad_p"] - waves["pad_n"], figures["pad_delay_ui"], figures["pad_eye_height_mv"]),
            ("far end", waves["receiver_p"] - waves["receiver_n"], figures["receiver_delay_ui"],
             figures["lane_eye_height_mv"]))
    for axis, (name, signal, delay_ui, height) in zip(axes, ends):
        offset, values = folded(time, signal, origin + delay_ui * measure.UI, first_bit, last_bit)
        order = np.argsort(offset)
        axis.plot(offset[order] * 1e12, values[order] * 1e3, ",", color="tab:blue", alpha=0.5)
        axis.axvline(0, color="gray", linewidth=0.6)
        axis.set_title(f"{name}, eye height {height:.0f} mV", fontsize=9)
        axis.set_xlabel("time from sampling instant (ps)", fontsize=8)
        axis.set_ylabel("differential voltage (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    pre, post = run_setting(args.run)
    figure.suptitle(f"transistor lane at {args.corner}, pre {pre} post {post}, {figures['bits_compared']} PRBS7 bits",
                    fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
