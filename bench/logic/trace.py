"""Calibration search trace"""

import csv
from pathlib import Path

from model.calibration import too_strong

FILE = "calibration_trace.csv"
COLUMNS = ("case", "leg", "step", "code", "votes")
LEGS = ("pull_up", "pull_down")


def search_steps(comparisons):
    """(leg, step, code, votes) for each swapped pair of comparator clocks.

    comparisons holds (pu_code, pd_code, swap, pulldown, decision) in the order clocked. Each code
    is compared unswapped and then swapped, and the pair's votes are counted as the logic counts
    them, so a pair out of that order raises ValueError.
    """
    comparisons = list(comparisons)
    if not comparisons:
        raise ValueError("the case clocked no comparison")
    if len(comparisons) % 2:
        raise ValueError(f"{len(comparisons)} comparisons do not make whole swapped pairs")

    steps = []
    counts = dict.fromkeys(LEGS, 0)
    for index in range(0, len(comparisons), 2):
        first, second = comparisons[index], comparisons[index + 1]
        if first[:2] != second[:2] or first[3] != second[3] or (first[2], second[2]) != (0, 1):
            raise ValueError(f"comparisons {index + 1} and {index + 2} are not one code unswapped then swapped: "
                             f"{first[:4]} and {second[:4]}")
        pu_code, pd_code, _, pulldown, _ = first
        leg = LEGS[pulldown]
        counts[leg] += 1
        votes = sum(too_strong(decision, swap, pulldown) for _, _, swap, _, decision in (first, second))
        steps.append((leg, counts[leg], pd_code if pulldown else pu_code, votes))
    return steps


def write(path, case, comparisons):
    """Write the search steps of one case as CSV and return their count."""
    steps = search_steps(comparisons)
    path = Path(path)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for step in steps:
            writer.writerow((case, *step))
    return len(steps)
