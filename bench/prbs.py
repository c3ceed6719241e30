"""PRBS7 bits and words"""

import numpy as np

PERIOD = 127
WORD_BITS = 16


def prbs7(count):
    """PRBS7 (x^7 + x^6 + 1) from the all-ones state: bit n = bit n-6 XOR bit n-7."""
    if count < 0:
        raise ValueError("bit count must not be negative")
    bits = np.ones(max(count, 7), dtype=np.int8)
    for n in range(7, count):
        bits[n] = bits[n - 6] ^ bits[n - 7]
    return bits[:count]


def words(count):
    """count words of WORD_BITS bits cut from one PRBS7 stream; column i is word bit i, sent i-th."""
    return prbs7(count * WORD_BITS).reshape(count, WORD_BITS)
