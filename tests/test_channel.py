"""Bench channel loss"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import channel_check  # noqa: E402


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    print(f"\nrunning the channel AC bench in {folder}", flush=True)
    return channel_check.run_ac(folder, "tt")


def test_loss_at_nyquist(sweep):
    frequency, s21, s11 = sweep
    loss = channel_check.figures(frequency, s21, s11)["il_db_12g5"]
    print(f"il_db_12g5 = {loss:.3f}")
    assert loss == pytest.approx(14.0, abs=0.2)


def test_loss_rises_with_frequency(sweep):
    frequency, s21, _ = sweep
    loss = channel_check.loss_db(s21)
    print(f"loss from {loss[0]:.3f} dB at {frequency[0] / 1e6:g} MHz to {loss[-1]:.3f} dB at {frequency[-1] / 1e9:g} GHz")
    assert np.all(np.diff(loss) > 0)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel_check.read_ac(tmp_path / "channel_ac.txt")


@pytest.mark.parametrize("text", [
    "",
    "frequency s21 s21 s11 s11\n",
    "frequency s21 s21 s11 s11\n1e7 0.9 -0.1 0.01 0.02\n2e7 0.9 -0.2 nan 0.03\n",
    "frequency s21 s21 s11 s11\n1e7 0.9 -0.1 0.01 0.02\n2e7 0.9 -0.2 0.03\n",
    "frequency s21 s21 s11 s11\n1e7 0.9 -0.1 0.01 0.02\n2e7 0.9 -0.2 0.0x3 0.03\n",
    "frequency s21 s21 s11 s11\n2e7 0.9 -0.1 0.01 0.02\n1e7 0.9 -0.2 0.03 0.03\n",
    "Error: no such vector s21\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "channel_ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel_check.read_ac(path)
