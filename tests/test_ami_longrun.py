"""PRBS31 long run tests"""

import numpy as np
import pytest

from ami import longrun
from model import channel as channel_model
from model import eye
from model.response import UI, Pulse

STEP = longrun.STEP


def test_quantities():
    print("reading IBIS numbers with their scale letters")
    assert longrun.quantity("-18.59mA") == pytest.approx(-18.59e-3)
    assert longrun.quantity("0.7V") == pytest.approx(0.7)
    assert longrun.quantity("60.49fF") == pytest.approx(60.49e-15)
    assert longrun.quantity("-0.7350") == pytest.approx(-0.735)
    with pytest.raises(ValueError):
        longrun.quantity("NA")


def test_symbol_amplitude_of_linear_tables(tmp_path):
    print("a 50 Ohm pull-up and pull-down into 100 Ohm give half the supply as the pad symbol")
    voltages = np.linspace(-0.7, 1.4, 22)

    def rows(sign):
        return "\n".join(f"{v:.4f}" + f" {sign * v / 50 * 1e3:.6g}mA" * 3 for v in voltages)

    # the pull-up's voltages are taken from the supply, and its current into the pin is negative
    path = tmp_path / "linear.ibs"
    path.write_text("[Model] linear\n[Voltage Range] 0.7V 0.665V 0.735V\n"
                    f"[Pulldown]\n{rows(1)}\n[Pullup]\n{rows(-1)}\n[End]\n")
    assert longrun.symbol_amplitude(path, "tt") == pytest.approx(0.35, rel=1e-6)
    assert longrun.symbol_amplitude(path, "ff_cold") == pytest.approx(0.3675, rel=1e-6)


def test_missing_table_fails(tmp_path):
    print("an IBIS file without a pull-up table gives no pad swing")
    path = tmp_path / "half.ibs"
    path.write_text("[Voltage Range] 0.7V 0.665V 0.735V\n[Pulldown]\n0 0mA 0mA 0mA\n1 20mA 20mA 20mA\n")
    with pytest.raises(ValueError, match="pullup"):
        longrun.symbol_amplitude(path, "tt")


def test_counted_bathtub_follows_the_statistical_one():
    print("20,000 random bits through a one-pole channel: counted BER against the statistical bathtub")
    channel = channel_model.ChannelFit(poles=[-2 * np.pi * 8e9], residues=[2 * np.pi * 8e9], delay=0.0)
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 20_200).astype(np.int8)
    amplitude = 0.02
    wave = np.repeat(amplitude * (2.0 * bits - 1), longrun.SAMPLES_PER_UI)
    received = channel.filter(wave, STEP)
    single = np.zeros(64 * longrun.SAMPLES_PER_UI)
    single[:longrun.SAMPLES_PER_UI] = amplitude
    pulse = Pulse(0.0, STEP, channel.filter(single, STEP))
    statistical = eye.statistical_eye(pulse, ber=1e-3, noise=longrun.NOISE, jitter=longrun.JITTER)
    phases = statistical.phase + (UI / 16) * np.arange(-16, 17)
    errors, compared = longrun.count_errors(received, bits, phases, 0.0, 100, np.random.default_rng(1),
                                            np.random.default_rng(2))
    counted = errors / compared
    expected = np.interp(phases, statistical.phases, statistical.bathtub)
    judged = errors >= 50
    print(f"{judged.sum()} phases with 50 errors or more, largest distance "
          f"{np.max(np.abs(np.log10(counted[judged] / expected[judged]))):.3f} decades")
    assert judged.sum() >= 4
    assert np.all(np.abs(np.log10(counted[judged] / expected[judged])) < 0.15)
