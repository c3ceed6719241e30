"""Calibration model tests"""

import math

import numpy as np
import pytest

from model import calibration
from model.calibration import Replicas

VDD = calibration.VDD


def test_leg_conductance_ends():
    print("checking the trim ends, 2501 and 890 Ohm, and the gain and spread")
    assert calibration.leg_conductance(0) == pytest.approx(1 / 2501)
    assert calibration.leg_conductance(127) == pytest.approx(1 / 890)
    assert calibration.leg_conductance(127, gain=2.0) == pytest.approx(2 / 890)
    assert calibration.leg_conductance(127, spread=2.0) == pytest.approx(0.5 / 890)
    assert calibration.leg_code(calibration.leg_conductance(40.5)) == pytest.approx(40.5)


def test_replica_a_divider():
    print("checking replica A at balance, open and shorted")
    assert calibration.replica_a(1 / 1500, 4500, VDD) == pytest.approx(0.75 * VDD)
    assert calibration.replica_a(1 / 4500, 4500, VDD) == pytest.approx(0.5 * VDD)
    assert calibration.replica_a(1 / 1500, math.inf, VDD) == pytest.approx(VDD)
    assert calibration.replica_a(1 / 1500, 0.0, VDD) == 0.0


def test_replica_b_divider():
    print("checking replica B with equal legs and a stronger pull-down")
    assert calibration.replica_b(1 / 1500, 1 / 1500, VDD) == pytest.approx(VDD / 2)
    assert calibration.replica_b(1 / 1500, 1 / 750, VDD) == pytest.approx(0.3)
    assert calibration.replica_b(1 / 750, 1 / 1500, VDD) == pytest.approx(0.4)


def test_comparator_and_swap():
    print("checking the comparator's sign, offset and fault modes")
    assert calibration.comparator(0.53, 0.52) == 1
    assert calibration.comparator(0.52, 0.53) == 0
    assert calibration.comparator(0.520, 0.524, offset=0.005) == 1
    assert calibration.comparator(0.524, 0.520, offset=-0.005) == 0
    assert calibration.comparator(0.1, 0.6, mode="stuck1") == 1
    assert calibration.comparator(0.6, 0.1, mode="stuck0") == 0
    assert calibration.comparator(0.6, 0.1, offset=-0.001, mode="shorted") == 0
    assert calibration.comparator(0.1, 0.6, offset=0.001, mode="shorted") == 1
    assert calibration.input_swap("a", "b", 0) == ("a", "b")
    assert calibration.input_swap("a", "b", 1) == ("b", "a")
    with pytest.raises(ValueError):
        calibration.comparator(0.5, 0.4, mode="nokit")


def test_too_strong_sense():
    print("checking the too-strong vote of each leg in both swap states")
    # Pull-up: node above 3/4 VDD is too strong
    assert calibration.too_strong(1, swap=0, pulldown=0) == 1
    assert calibration.too_strong(1, swap=1, pulldown=0) == 0
    # Pull-down: midpoint below VDD/2 is too strong
    assert calibration.too_strong(0, swap=0, pulldown=1) == 1
    assert calibration.too_strong(0, swap=1, pulldown=1) == 0


def test_nominal_balance():
    print("checking the nominal balanced codes and nodes")
    replicas = Replicas()
    pu = replicas.balanced_pu_code()
    assert pu == pytest.approx(46.82, abs=0.01)
    assert replicas.nodes(pu, 0, 0)[0] == pytest.approx(0.75 * VDD)
    pd = replicas.balanced_pd_code(47)
    assert pd == pytest.approx(47.0)
    node, reference = replicas.nodes(47, pd, 1)
    assert node == pytest.approx(reference) and reference == pytest.approx(VDD / 2)


def test_votes_rise_with_code():
    print("checking that votes rise with the code on both legs, with offsets of each sign")
    for offset in (0.0, 0.01, -0.01):
        replicas = Replicas(offset=offset)
        for pulldown in (0, 1):
            votes = [replicas.votes(code, pulldown, pu_code=47) for code in range(128)]
            assert votes[0] == 0 and votes[127] == 2
            assert all(later >= earlier for earlier, later in zip(votes, votes[1:]))
            if offset:
                assert votes.count(1) >= 5


def test_failure_end_votes():
    print("checking the end votes of an open and a shorted reference and of a stuck comparator")
    assert [Replicas(rref=math.inf).votes(code, 0) for code in (0, 127)] == [2, 2]
    assert [Replicas(rref=0.0).votes(code, 0) for code in (0, 127)] == [0, 0]
    for mode in ("stuck1", "stuck0", "shorted"):
        replicas = Replicas(mode=mode)
        assert [replicas.votes(code, pulldown, 47) for code in (0, 127) for pulldown in (0, 1)] == [1, 1, 1, 1]


def test_spread_moves_balance():
    print("checking that weaker legs balance at a higher code")
    weak = Replicas(pu_gain=0.75, pd_gain=0.75, spread=1.2).balanced_pu_code()
    strong = Replicas(pu_gain=1.2, pd_gain=1.2, spread=0.8).balanced_pu_code()
    assert weak == pytest.approx(117.0, abs=0.1)
    assert strong == pytest.approx(7.8, abs=0.1)


def test_measured_tables_stand_in_for_the_trim():
    print("checking that measured leg tables take the place of the linear trim")
    codes = range(calibration.CODES)
    linear = Replicas(spread=1.2, pu_gain=0.9)
    table = Replicas(spread=1.2, pu_table=[float(linear.pu_conductance(code)) for code in codes],
                     pd_table=[float(linear.pd_conductance(code)) for code in codes])
    assert table.balanced_pu_code() == pytest.approx(linear.balanced_pu_code(), abs=0.01)
    assert table.balanced_pd_code(60) == pytest.approx(linear.balanced_pd_code(60), abs=0.01)
    for code in (0, 40, 80, 127):
        assert table.votes(code, pulldown=False) == linear.votes(code, pulldown=False)
        assert table.votes(code, pulldown=True, pu_code=60) == linear.votes(code, pulldown=True, pu_code=60)

    # a table twice as strong balances at a lower code
    doubled = Replicas(pu_table=[2 * float(linear.pu_conductance(code)) for code in codes])
    assert doubled.balanced_pu_code() < table.balanced_pu_code() - 20


def test_measured_tables_must_be_whole_and_rising():
    print("checking that a short, falling or negative leg table is refused")
    rising = [1e-4 * (1 + code / 100) for code in range(calibration.CODES)]
    with pytest.raises(ValueError):
        Replicas(pu_table=rising[:-1])
    with pytest.raises(ValueError):
        Replicas(pd_table=rising[::-1])
    with pytest.raises(ValueError):
        Replicas(pu_table=[-value for value in rising])
    with pytest.raises(ValueError):
        Replicas(pu_table=rising[:-1] + [float("nan")])


def test_pulldown_level_takes_its_own_offset():
    print("checking that the VDD/2 comparisons take their own offset when one is given")
    at_balance = Replicas()
    pu_code = round(at_balance.balanced_pu_code())
    pd_code = round(at_balance.balanced_pd_code(pu_code))
    node, reference = at_balance.nodes(pu_code, pd_code, pulldown=True)
    margin = node - reference
    shifted = Replicas(offset=0.0, offset_pulldown=-margin - 0.002)
    plain = Replicas(offset=-margin - 0.002)
    assert shifted.decision(pu_code, pd_code, 1, 0) == plain.decision(pu_code, pd_code, 1, 0) == 0
    assert shifted.decision(pu_code, 0, 0, 0) == Replicas().decision(pu_code, 0, 0, 0)


def test_noise_defaults_to_none():
    print("checking that replicas without noise draw nothing and decide as before")
    replicas = Replicas()
    assert replicas.noise == 0.0 and replicas.generator is None
    node, reference = replicas.nodes(47, 0, 0)
    assert [replicas.decision(47, 0, 0, swap) for swap in (0, 1)] == [int(node > reference), int(reference > node)]


@pytest.mark.parametrize("step_mv, share", [(1.0, 0.841), (-1.0, 0.159), (0.5, 0.691), (2.0, 0.977)])
def test_noise_rms_known_answer(step_mv, share):
    print(f"checking the share of ones {step_mv:+g} mV from the threshold with 1 mV rms of noise")
    replicas = Replicas(noise=1e-3, seed=3)
    node, reference = replicas.nodes(47, 0, 0)

    # An offset puts the input step_mv above the threshold, unswapped
    replicas.offset = step_mv * 1e-3 - (node - reference)
    ones = np.mean([replicas.decision(47, 0, 0, 0) for _ in range(20000)])
    assert ones == pytest.approx(share, abs=0.012)


def test_noise_is_input_referred_in_both_swap_states():
    print("checking that the node 0.5 mV above its reference gives 69 % ones unswapped and 31 % swapped")
    node, _ = Replicas().nodes(47, 0, 0)
    replicas = Replicas(fraction_a=(node - 0.5e-3) / VDD, noise=1e-3, seed=4)
    unswapped = np.mean([replicas.decision(47, 0, 0, 0) for _ in range(20000)])
    swapped = np.mean([replicas.decision(47, 0, 0, 1) for _ in range(20000)])
    assert unswapped == pytest.approx(0.691, abs=0.012)
    assert swapped == pytest.approx(0.309, abs=0.012)


def test_noise_repeats_with_its_seed():
    print("checking that one seed repeats its decisions and another differs")
    def draws(seed):
        replicas = Replicas(noise=2e-3, seed=seed)
        return [replicas.decision(47, 0, 0, swap) for swap in (0, 1) * 100]
    assert draws(7) == draws(7)
    assert draws(7) != draws(8)


def test_noise_needs_a_seed_and_a_valid_rms():
    print("checking that noise without a seed, or with a negative or garbled rms, is refused")
    with pytest.raises(ValueError):
        Replicas(noise=1e-3)
    for noise in (-1e-3, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            Replicas(noise=noise, seed=1)


def test_stuck_comparator_ignores_noise():
    print("checking that a stuck comparator stays stuck with noise")
    replicas = Replicas(mode="stuck1", noise=5e-3, seed=1)
    assert {replicas.decision(0, 0, 0, swap) for swap in (0, 1) * 50} == {1}
