"""Calibration search trace"""

import csv
from pathlib import Path

from bench.logic import REPEATS
from model.calibration import too_strong

FILE = "calibration_trace.csv"
COLUMNS = ("case", "leg", "step", "code", "votes")
LEGS = ("pull_up", "pull_down")


def search_steps(comparisons, repeats=REPEATS):
    """(leg, step, code, votes) for each code that the search compared.

    comparisons holds (pu_code, pd_code, swap, pulldown, decision) in the order clocked. Each code
    is compared repeats times unswapped and then repeats times swapped, and each swap state's
    majority counts as one vote as the logic counts it, so comparisons out of that order raise
    ValueError.
    """
    comparisons = list(comparisons)
    if not comparisons:
        raise ValueError("the case clocked no comparison")
    group = 2 * repeats
    if len(comparisons) % group:
        raise ValueError(f"{len(comparisons)} comparisons do not make whole codes of {group}")

    steps = []
    counts = dict.fromkeys(LEGS, 0)
    for index in range(0, len(comparisons), group):
        code = comparisons[index:index + group]
        first = code[0]
        order = [(0 if position < repeats else 1) for position in range(group)]
        if any(item[:2] != first[:2] or item[3] != first[3] for item in code) or [item[2] for item in code] != order:
            raise ValueError(f"comparisons {index + 1} to {index + group} are not one code {repeats} times unswapped "
                             f"then swapped: {[item[:4] for item in code]}")
        pu_code, pd_code, _, pulldown, _ = first
        leg = LEGS[pulldown]
        counts[leg] += 1
        votes = 0
        for swap in (0, 1):
            tally = sum(too_strong(decision, swap, pulldown) for _, _, state, _, decision in code if state == swap)
            votes += int(tally > repeats // 2)
        steps.append((leg, counts[leg], pd_code if pulldown else pu_code, votes))
    return steps


def write(path, case, comparisons, repeats=REPEATS):
    """Write the search steps of one case as CSV and return their count."""
    steps = search_steps(comparisons, repeats)
    path = Path(path)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for step in steps:
            writer.writerow((case, *step))
    return len(steps)
