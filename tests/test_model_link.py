"""Word-to-pad run model tests"""

import numpy as np
import pytest

from bench import blocks, link_setup, prbs
from model import link
from model.channel import ChannelFit
from model.response import RECONVOLUTION_LIMIT_PCT, UI, ModelError

ORIGIN = 0.4e-9
STEP = 1e-12
PAD_DELAY = 30 * UI
AMPLITUDE = 0.3
EDGE = 12e-12
END = ORIGIN + 140 * UI
WORDS = prbs.words(11)
EDGES = ORIGIN + 16 * UI * np.arange(9)
CHANNEL = ChannelFit([-2e10, -3e10 + 6e10j, -3e10 - 6e10j], [1.2e10, 2e9 - 4e9j, 2e9 + 4e9j], 300e-12)


def pad_pulse(time):
    """One UI at AMPLITUDE with raised-cosine edges of EDGE, zero outside."""
    rise = np.clip((time - PAD_DELAY) / EDGE + 0.5, 0, 1)
    fall = np.clip((time - PAD_DELAY - UI) / EDGE + 0.5, 0, 1)
    return AMPLITUDE * ((1 - np.cos(np.pi * rise)) - (1 - np.cos(np.pi * fall))) / 2


def run_waves(echo=0.0, echo_ui=30):
    """A run whose pad carries the sent bits through pad_pulse, with an echo of the given size echo_ui UI
    later, and whose receiver is CHANNEL's output."""
    time = np.arange(0.0, END, STEP)
    bits = WORDS[:EDGES.size].ravel()
    pad = np.full(time.size, 2e-3)
    for k, bit in enumerate(bits):
        since = time - ORIGIN - k * UI
        pad += (2.0 * bit - 1) * (pad_pulse(since) + echo * pad_pulse(since - echo_ui * UI))
    grid = np.arange(0.0, END, UI / 16)
    receiver = np.interp(time - CHANNEL.delay, grid, CHANNEL.filter(np.interp(grid, time, pad), UI / 16), left=0.0)
    return {"time": time, "pad_p": 0.35 + pad / 2, "pad_n": 0.35 - pad / 2, "receiver_p": receiver / 2,
            "receiver_n": -receiver / 2}


@pytest.fixture(scope="module")
def waves():
    return run_waves()


def test_model_of_a_known_run(waves):
    report = link.model_run(waves, EDGES, WORDS, CHANNEL, choose=False, label="known run")
    print(f"reconvolution {report.response.error_pct:.3f} %, far end {report.far_end_rms * 1e3:.3f} mV rms, "
          f"eyes {report.model_eye * 1e3:.2f} and {report.run_eye * 1e3:.2f} mV")
    assert report.response.error_pct < 1.0
    assert report.response.latency == pytest.approx(PAD_DELAY + UI / 2, abs=UI / 2)
    assert report.far_end_rms < 0.5e-3 and report.far_end_peak < 2e-3
    assert abs(report.eye_error_pct) < 1.0
    assert report.statistical.height > 0
    assert report.choice is None
    figures = report.figures()
    assert figures["model_eye_height_mv"] == pytest.approx(report.model_eye * 1e3)
    assert figures["reconvolution_error_pct"] == report.response.error_pct
    assert figures["truncation_loss_pct"] == report.response.truncation_loss_pct > 0


def test_echo_outside_the_window_fails_the_run():
    print("an 8 % echo 30 UI after the pulse lies outside the response window and must fail the run")
    with pytest.raises(ModelError, match="limit"):
        link.model_run(run_waves(echo=0.08), EDGES, WORDS, CHANNEL, choose=False, label="echo")


def test_blocks_bench_exits_non_zero_on_the_echo(signoff_environment, monkeypatch, capsys):
    print("the blocks bench, its transistor runs stood in for by the echo run, must exit 1 and print no figure")
    monkeypatch.setattr(link_setup, "search", lambda *arguments: {"codes": (49, 47)})
    monkeypatch.setattr(link_setup, "calibrate", lambda *arguments: ((49, 47), None, {"pu_code": 49, "pd_code": 47}))
    monkeypatch.setattr(link_setup, "channel_fit", lambda folder: (CHANNEL, {}))
    monkeypatch.setattr(link_setup, "word_to_pad", lambda *arguments: (run_waves(echo=0.08), EDGES, WORDS))
    assert blocks.main(["--model-only"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert f"above the {RECONVOLUTION_LIMIT_PCT:g} % limit" in output.err


def test_run_without_a_channel_models_the_pad_alone(waves):
    report = link.model_run(waves, EDGES, WORDS, label="pad only")
    assert report.far_end_rms is None and report.statistical is None
    assert "far_end_rms_mv" not in report.figures()


@pytest.mark.parametrize("case", ["missing", "nan", "short", "no edges", "edges apart", "few words", "wide words",
                                  "not bits"])
def test_bad_inputs_raise(waves, case):
    waves = dict(waves)
    edges, words = EDGES, WORDS
    if case == "missing":
        del waves["receiver_n"]
    elif case == "nan":
        waves["pad_p"] = waves["pad_p"].copy()
        waves["pad_p"][100] = np.nan
    elif case == "short":
        waves["receiver_p"] = waves["receiver_p"][:-1]
    elif case == "no edges":
        edges = np.array([])
    elif case == "edges apart":
        edges = EDGES + np.concatenate(([0.0], np.full(EDGES.size - 1, 30e-12)))
    elif case == "few words":
        words = WORDS[:EDGES.size - 1]
    elif case == "wide words":
        words = prbs.prbs7(11 * 8).reshape(11, 8)
    else:
        words = WORDS * 2
    with pytest.raises(ModelError):
        link.model_run(waves, edges, words, CHANNEL, choose=False)
