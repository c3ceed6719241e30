"""PRBS7 tests"""

import numpy as np
import pytest

from bench import prbs

# First 28 bits of x^7 + x^6 + 1 from the all-ones state, worked out by hand
FIRST_BITS = "1111111000000100000110000101"


def test_first_bits():
    print("checking the first PRBS7 bits")
    bits = "".join(str(bit) for bit in prbs.prbs7(len(FIRST_BITS)))
    assert bits == FIRST_BITS


def test_period_and_balance():
    print("checking the period of 127 and the balance of ones")
    bits = prbs.prbs7(3 * prbs.PERIOD)
    assert np.array_equal(bits[:prbs.PERIOD], bits[prbs.PERIOD:2 * prbs.PERIOD])
    assert np.count_nonzero(bits[:prbs.PERIOD]) == 64

    # No shorter period divides the stream
    for period in range(1, prbs.PERIOD):
        assert not np.array_equal(bits[:prbs.PERIOD], bits[period:period + prbs.PERIOD])


def test_every_state_once():
    print("checking that every nonzero 7-bit state occurs once a period")
    bits = prbs.prbs7(prbs.PERIOD + 6)
    states = {tuple(bits[n:n + 7]) for n in range(prbs.PERIOD)}
    assert len(states) == prbs.PERIOD
    assert (0,) * 7 not in states


def test_words_send_bit_zero_first():
    print("checking that word bit 0 is the earlier bit of the stream")
    words = prbs.words(10)
    assert words.shape == (10, 16)
    assert np.array_equal(words.ravel(), prbs.prbs7(160))
    assert "".join(str(bit) for bit in words[1, :12]) == FIRST_BITS[16:28]


def test_negative_count_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
