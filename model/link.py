"""Word-to-pad run through the model"""

from dataclasses import dataclass
from typing import Optional

import numpy as np

from model import eye, ffe, response, sampling
from model.response import UI, ModelError, Pulse

WAVES = ("time", "pad_p", "pad_n", "receiver_p", "receiver_n")
WORD_BITS = sampling.WORD_BITS
EDGE_TOLERANCE = UI / 4


@dataclass
class LinkReport:
    """Model figures from one word-to-pad run. Voltages in V, the eye width in UI.

    Every far-end field is None when no channel fit was given.
    """
    response: response.Response
    setting: tuple
    bits: int
    receiver_pulse: Optional[Pulse] = None
    far_end_rms: Optional[float] = None
    far_end_peak: Optional[float] = None
    compared_bits: Optional[tuple] = None
    model_eye: Optional[float] = None
    run_eye: Optional[float] = None
    eye_error_pct: Optional[float] = None
    statistical: Optional[eye.StatisticalEye] = None
    truncated_statistical: Optional[eye.StatisticalEye] = None
    choice: Optional[ffe.Choice] = None
    off_pulse: Optional[Pulse] = None
    off_residual_pct: Optional[float] = None
    off_level_vppd: Optional[float] = None

    def figures(self):
        """Named figures in mV, UI and percent, as a bench prints them."""
        pulse = self.response.pulse
        found = {"pad_latency_ui": self.response.latency / UI,
                 "response_lambda": self.response.lam,
                 "response_span_ui": (pulse.stop - pulse.start) / UI,
                 "reconvolution_error_pct": self.response.error_pct,
                 "truncation_loss_pct": self.response.truncation_loss_pct}
        if self.statistical is not None:
            found |= {"far_end_rms_mv": self.far_end_rms * 1e3,
                      "far_end_peak_mv": self.far_end_peak * 1e3,
                      "model_eye_height_mv": self.model_eye * 1e3,
                      "run_eye_height_mv": self.run_eye * 1e3,
                      "model_eye_error_pct": self.eye_error_pct,
                      "statistical_eye_height_mv": self.statistical.height * 1e3,
                      "statistical_eye_width_ui": self.statistical.width}
        if self.choice is not None:
            found |= {"ffe_pre": self.choice.pre,
                      "ffe_post": self.choice.post,
                      "ffe_eye_height_mv": self.choice.height * 1e3,
                      "ffe_eye_width_ui": self.choice.width,
                      "off_pulse_residual_pct": self.off_residual_pct,
                      "off_pulse_level_vppd": self.off_level_vppd}
        return found


def check_inputs(waves, edges, words):
    """Waveforms, launch edges and sent bits, checked against each other."""
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise ModelError(f"the waveforms lack {', '.join(missing)}")
    time = waves["time"]
    checked = {name: response.check_waveform(time, waves[name], name)[1] for name in WAVES[1:]}
    time = np.asarray(time, dtype=float)

    # Check that the edges lie one word apart in the run
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ModelError("expected a non-empty row of launch edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ModelError("a launch edge lies outside the run")
    if np.any(np.abs(np.diff(edges) - WORD_BITS * UI) > EDGE_TOLERANCE):
        raise ModelError("the launch edges are not one word apart")

    # Take one word of bits for every edge
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise ModelError(f"expected words of {WORD_BITS} bits, got shape {words.shape}")
    if words.shape[0] < edges.size:
        raise ModelError(f"{edges.size} launch edges for {words.shape[0]} words")
    bits = words[:edges.size].ravel()
    response.symbols(bits)
    return time, checked, edges, bits


def far_end(channel, pulse, offset, time, pad, bits, origin):
    """Times and values of the model's receiver waveform, and the time from which it is the model's own.

    The serializer's start-up pattern reaches the pad before the first sent bit and is not among
    the sent bits, so the run's own pad waveform stands in for the model's until the window of the
    first sent bit has passed.
    """
    step = pulse.step
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step)) + 1)
    model_times, model_pad = response.reconvolve(pulse, bits, offset)
    switch = origin + pulse.stop
    inputs = np.where(grid < switch, np.interp(grid, time, pad),
                      np.interp(grid, origin + model_times, model_pad, left=offset, right=offset))
    return grid + channel.delay, channel.filter(inputs, step), switch + channel.delay


def run_eye(time, receiver, bits, origin, center, first_bit=eye.FIRST_BIT):
    """Lane measurement of the run's receiver eye over the bits that fit in the run, as measure_lane
    chooses them, and those bits."""
    last_time = time[-1] - UI / 2 - sampling.END_MARGIN_UI * UI - center - origin
    last_bit = min(int(np.floor(last_time / UI)), bits.size - 2)
    compared = eye.compared_bits(bits.size, first_bit, last_bit)
    _, height = sampling.best_phase(time, receiver, bits, origin, compared, center)
    return float(height), compared


def model_run(waves, edges, words, channel=None, setting=(0, 0), choose=False, ber=eye.BER,
              noise=eye.NOISE, jitter=eye.JITTER, label="model"):
    """Response, far end, eyes and FFE choice from one word-to-pad run.

    waves holds time, pad_p, pad_n, receiver_p and receiver_n (the keys of the lane's WAVES),
    edges the launch edges and words the 16-bit words sent, one row for each edge. With choose set,
    the FFE-off pulse is taken out of the run's own setting and the FFE setting chosen from it.
    """
    time, waveforms, edges, bits = check_inputs(waves, edges, words)
    origin = edges[0]
    pad = waveforms["pad_p"] - waveforms["pad_n"]
    receiver = waveforms["receiver_p"] - waveforms["receiver_n"]
    print(f"{label}: {bits.size} bits from {edges.size} launch edges, the first at {origin * 1e9:.4f} ns, "
          f"pre {setting[0]} post {setting[1]}", flush=True)

    # Deconvolve the pad response
    found = response.extract(time, pad, bits, origin, label=f"{label} response")
    report = LinkReport(found, tuple(setting), int(bits.size))
    if channel is None:
        print(f"{label}: no channel fit given, so the far end, eyes and FFE choice were not modelled", flush=True)
        return report

    # Cascade with the channel and compare the far end
    report.receiver_pulse = channel.cascade(found.pulse)
    times, modelled, start = far_end(channel, found.pulse, found.offset, time, pad, bits, origin)
    inside = (times >= start) & (times <= time[-1])
    if np.count_nonzero(inside) < 2:
        raise ModelError("the run ends before the model's far end starts")
    error = modelled[inside] - np.interp(times[inside], time, receiver)
    report.far_end_rms = float(np.sqrt(np.mean(error ** 2)))
    report.far_end_peak = float(np.max(np.abs(error)))
    print(f"{label}: far end against the run from {(start - origin) / UI:.1f} UI after launch, "
          f"{report.far_end_rms * 1e3:.2f} mV rms, {report.far_end_peak * 1e3:.2f} mV peak", flush=True)

    # Compare noiseless eyes over the same bits
    center = response.estimate_latency(time, receiver, bits, origin)
    report.run_eye, compared = run_eye(time, receiver, bits, origin, center)
    report.compared_bits = (int(compared[0]), int(compared[-1]))
    report.model_eye, _ = eye.noiseless_eye(report.receiver_pulse, bits, compared[0], compared[-1])
    report.eye_error_pct = 100 * (report.model_eye / report.run_eye - 1)
    print(f"{label}: noiseless far-end eye over bits {compared[0]} to {compared[-1]}, model "
          f"{report.model_eye * 1e3:.1f} mV, run {report.run_eye * 1e3:.1f} mV "
          f"({report.eye_error_pct:+.1f} %)", flush=True)

    # Compute the statistical eye from the untruncated window, whose tail level the truncation drops
    report.statistical = eye.statistical_eye(channel.cascade(found.full), ber, noise, jitter)
    report.truncated_statistical = eye.statistical_eye(report.receiver_pulse, ber, noise, jitter)
    print(f"{label}: statistical eye at BER {ber:g} with {noise * 1e3:g} mV rms noise and "
          f"{jitter * 1e12:g} ps rms jitter, {report.statistical.height * 1e3:.1f} mV and "
          f"{report.statistical.width:.3f} UI ({report.truncated_statistical.height * 1e3:.1f} mV from the "
          f"truncated response)", flush=True)

    # Take the FFE-off pulse out of the run's taps and choose the FFE setting by superposition
    if choose:
        pre, post = setting
        if (pre, post) == (0, 0):
            report.off_pulse, report.off_residual_pct = found.full, 0.0
        else:
            report.off_pulse, report.off_residual_pct = ffe.off_pulse(found.full, pre, post)
        report.off_level_vppd = ffe.level_vppd(report.off_pulse)
        print(f"{label}: FFE-off pulse taken out of pre {pre} post {post}, refit residual "
              f"{report.off_residual_pct:.3f} %, level {report.off_level_vppd * 1e3:.1f} mVppd", flush=True)
        report.choice = ffe.choose(channel.cascade(report.off_pulse), ber, noise, jitter, label=f"{label} ffe")
    return report
