"""Logic bench reference tests"""

import math
import re
from dataclasses import replace

import numpy as np
import pytest

from bench import prbs
from bench.logic import REPEATS, RTL_DIR, reference
from model.calibration import Replicas

# First 28 bits of x^7 + x^6 + 1 from the all-ones state, worked out by hand
PRBS7_FIRST = "1111111000000100000110000101"


def test_prbs7_first_bits_and_lane_stream():
    print("checking the reference PRBS7 against hand-worked bits and the lane's stream")
    assert "".join(map(str, reference.prbs7_bits(len(PRBS7_FIRST)))) == PRBS7_FIRST
    assert np.array_equal(reference.prbs7_bits(1000), prbs.prbs7(1000))


def test_prbs31_first_bits():
    print("checking the reference PRBS31 start")
    # 31 seed ones; bits 31 to 58 xor two ones; bit 59 is bit 31 xor bit 28, 0 xor 1
    bits = reference.prbs31_bits(60)
    assert bits[:31] == [1] * 31
    assert bits[31:59] == [0] * 28
    assert bits[59] == 1


def test_prbs31_recursion():
    print("checking bit n = bit n-28 xor bit n-31 over 4,000 bits")
    bits = reference.prbs31_bits(4000)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 4000))


def test_words_take_bit_zero_first():
    print("checking that word bit 0 is the earliest bit")
    assert reference.words([1, 0, 0, 0, 0, 0, 0, 1], 4) == [1, 8]
    assert reference.words(reference.prbs7_bits(32), 32) == [0x8A18207F]


# Calibration search

def test_curvature_table_values():
    print("checking the curvature term at spacings 0, 25, 40 and 127 against d*d/624")
    assert [reference.curvature(spacing) for spacing in (0, 1, 25, 40, 127)] == [0, 0, 1, 3, 26]


def test_found_code_subtracts_curvature_unless_the_edges_cross():
    print("checking the midpoint less the curvature, and the plain midpoint when the edges cross")
    assert reference.found_code(28, 68) == 45
    assert reference.found_code(73, 74) == 73
    assert reference.found_code(74, 73) == 73
    assert reference.found_code(80, 70) == 75
    assert reference.found_code(70, 80) == 75


def test_search_on_nominal_replicas():
    print("checking the reference search on the nominal model with and without repeats")
    for repeats in (1, 3):
        result = reference.calibration(Replicas(), repeats)
        assert (result["pu_code"], result["pd_code"], result["failure"]) == (47, 47, 0)
        assert result["edges"] == ((47, 47), (47, 48))


@pytest.mark.parametrize("offset", [0.015, -0.015])
def test_search_cancels_an_offset_of_either_sign(offset):
    print(f"checking that a {offset * 1e3:+.0f} mV offset spreads the edges and lands within a step")
    replicas = Replicas(offset=offset)
    result = reference.calibration(replicas, 1)
    (pu_first, pu_second), (pd_first, pd_second) = result["edges"]
    assert pu_second - pu_first > 20 and pd_second - pd_first > 30
    assert abs(result["pu_code"] - replicas.balanced_pu_code()) <= 1
    assert abs(result["pd_code"] - replicas.balanced_pd_code(result["pu_code"])) <= 1


@pytest.mark.parametrize("replicas, failure", [
    (Replicas(rref=math.inf), 5), (Replicas(rref=0.0), 6), (Replicas(mode="stuck1"), 7),
    (Replicas(pu_gain=0.72, pd_gain=0.72, spread=1.2, offset=0.015), 8), (Replicas(pd_gain=0.3), 10),
])
def test_search_failure_codes(replicas, failure):
    print(f"checking failure code {failure}")
    result = reference.calibration(replicas, 1)
    assert result["failure"] == failure
    assert (result["pd_code"] is None) and (failure > 8 or result["pu_code"] is None)


def test_noisy_search_repeats_with_its_seed():
    print("checking that a seeded noisy search repeats exactly and that another seed draws otherwise")
    noisy = Replicas(noise=2e-3, seed=5)
    first = reference.calibration(replace(noisy), 1)
    again = reference.calibration(replace(noisy), 1)
    assert first == again
    others = [reference.calibration(replace(noisy, seed=seed), 1)["edges"] for seed in range(6, 16)]
    assert any(edges != first["edges"] for edges in others)


def test_repeats_match_the_logic():
    print("checking REPEATS against the localparam of impedance_cal.sv")
    text = (RTL_DIR / "impedance_cal.sv").read_text()
    found = re.findall(r"localparam int REPEATS = (\d+);", text)
    assert found == [str(REPEATS)] and REPEATS % 2 == 1
