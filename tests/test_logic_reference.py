"""Logic bench PRBS reference tests"""

import numpy as np

from bench import prbs
from bench.logic import reference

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
