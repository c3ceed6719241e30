"""Reference streams and calibration search for the logic bench"""

from model.calibration import CODES, too_strong

STRONGEST = CODES - 1

# Failure codes of each leg's end votes: open, short, stuck, any other pattern
PULL_UP_FAILURES = {(2, 2): 5, (0, 0): 6, (1, 1): 7}
PULL_DOWN_FAILURES = {(2, 2): 9, (0, 0): 10, (1, 1): 11}
OTHER_ENDS = {0: 8, 1: 12}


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


def curvature(spacing):
    """Curvature term of the search in codes, as tabulated in the logic."""
    return (spacing * spacing * 105 + 32768) >> 16


def found_code(first, second):
    """Halfway between the edges, rounded down, less the curvature term; crossed edges take the plain
    midpoint."""
    midpoint = (first + second) // 2
    return midpoint if second < first else midpoint - curvature(second - first)


def pair_votes(replicas, code, pulldown, pu_code, repeats):
    """Majority votes of the unswapped and the swapped comparisons of one code, in the logic's order."""
    pu, pd = (pu_code, code) if pulldown else (code, 0)
    majorities = []
    for swap in (0, 1):
        tally = sum(too_strong(replicas.decision(pu, pd, pulldown, swap), swap, pulldown) for _ in range(repeats))
        majorities.append(int(tally > repeats // 2))
    return majorities


def leg_search(replicas, pulldown, pu_code, repeats):
    """(code, failure, edges) of one leg: end checks, then the lowest code whose votes reach 1 and the
    lowest whose votes reach 2, by binary search over the same trial codes as the logic."""
    ends = tuple(sum(pair_votes(replicas, code, pulldown, pu_code, repeats)) for code in (0, STRONGEST))
    if ends != (0, 2):
        failures = PULL_DOWN_FAILURES if pulldown else PULL_UP_FAILURES
        return None, failures.get(ends, OTHER_ENDS[pulldown]), None

    edges = []
    for both in (False, True):
        low, high = 0, STRONGEST
        while high - low > 1:
            trial = (low + high) // 2
            first, second = pair_votes(replicas, trial, pulldown, pu_code, repeats)
            reached = (first and second) if both else (first or second)
            if reached:
                high = trial
            else:
                low = trial
        edges.append(high)

    return found_code(*edges), 0, tuple(edges)


def calibration(replicas, repeats):
    """Codes, failure code and edges that the logic's search gives on replicas, drawing the
    comparator's noise in the logic's order. Pass replicas with a fresh generator. A leg that
    fails its end check leaves its code None."""
    pu_code, failure, pu_edges = leg_search(replicas, 0, None, repeats)
    if failure:
        return {"pu_code": None, "pd_code": None, "failure": failure, "edges": (None, None)}
    pd_code, failure, pd_edges = leg_search(replicas, 1, pu_code, repeats)
    return {"pu_code": pu_code, "pd_code": pd_code, "failure": failure, "edges": (pu_edges, pd_edges)}
