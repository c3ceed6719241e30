"""Reference PRBS streams for the logic bench"""


def lfsr_bits(length, tap, count):
    """Bits of x^length + x^tap + 1 from the all-ones register, the seed bits first.

    The register holds the last `length` bits with the newest in bit 0, so bit n of
    the stream is bit n-tap xor bit n-length.
    """
    mask = (1 << length) - 1
    register = mask
    bits = [1] * min(length, count)
    while len(bits) < count:
        new = ((register >> (tap - 1)) ^ (register >> (length - 1))) & 1
        register = ((register << 1) | new) & mask
        bits.append(new)
    return bits


def prbs7_bits(count):
    return lfsr_bits(7, 6, count)


def prbs31_bits(count):
    return lfsr_bits(31, 28, count)


def words(bits, width):
    """Cut a stream into words of `width` bits, the earliest bit in bit 0."""
    return [sum(bit << index for index, bit in enumerate(bits[start:start + width]))
            for start in range(0, len(bits) - width + 1, width)]
