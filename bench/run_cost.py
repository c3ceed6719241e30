"""Sign-off run cost"""

import argparse
import re
import resource
import sys
import time as clock
from contextlib import contextmanager
from pathlib import Path

from bench import cores

MARK = "run cost:"
LINE = re.compile(r"^run cost: (?P<bench>\S+) (?P<corner>\S+) (?P<cpu>[0-9.]+) CPU s (?P<wall>[0-9.]+) s wall"
                  r"(?:, (?P<waiting>[0-9.]+) s waiting for a core)?\s*$", re.M)

# CI's work budget: 30 minutes of the 8 cores in all, and each bench's serial chain at most 12 minutes
BUDGET_CPU_SECONDS = 14400
BUDGET_CHAIN_SECONDS = 12 * 60
BUDGET_WALL_SECONDS = 30 * 60


class CostError(RuntimeError):
    pass


def cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def line(bench, corner, cpu, wall, waiting=0.0):
    return f"{MARK} {bench} {corner} {cpu:.1f} CPU s {wall:.1f} s wall, {waiting:.1f} s waiting for a core"


@contextmanager
def metered(bench, corner):
    """Print the bench's CPU seconds, its children's included, its wall time and the part of it in which
    the bench waited for a core with none held (bench.cores) when it ends, failed or not."""
    started, cpu, waiting = clock.monotonic(), cpu_seconds(), cores.stalled_seconds()
    try:
        yield
    finally:
        print(line(bench, corner, cpu_seconds() - cpu, clock.monotonic() - started,
                   cores.stalled_seconds() - waiting), flush=True)


def read_costs(text):
    """Every cost line of a log, as (bench, corner, cpu, wall, waiting for a core)."""
    return [(found["bench"], found["corner"], float(found["cpu"]), float(found["wall"]),
             float(found["waiting"] or 0.0)) for found in LINE.finditer(text)]


def phase_of(path, run):
    """The sign-off phase of a log: the benches, or the planted fault whose folder holds it."""
    parts = Path(path).relative_to(run).parts
    if parts[0] == "faults":
        return "fault " + (parts[1] if len(parts) > 2 else Path(parts[1]).stem)
    return "benches"


def collect(run):
    """(phase, bench, corner, cpu, wall, waiting) of every cost line in the logs of a sign-off run folder."""
    run = Path(run)
    if not run.is_dir():
        raise CostError(f"{run} is not a sign-off run folder")
    rows = []
    for path in sorted(run.rglob("*.log")):
        for cost in read_costs(path.read_text(errors="replace")):
            rows.append((phase_of(path, run), *cost))
    if not any(phase == "benches" for phase, *_ in rows):
        raise CostError(f"no bench of {run} printed its run cost")
    return rows


def summary(rows, wall=None):
    """Lines of the cost table, with each phase's total, the whole total and the longest chain. A bench's
    chain is its wall time less the time in which it waited for a core with none held."""
    lines = [f"{'phase':<32} {'bench':<10} {'corner':<8} {'CPU s':>9} {'wall s':>8} {'waiting s':>10} {'chain s':>8}"]
    totals = {}
    for phase, bench, corner, cpu, seconds, waiting in rows:
        lines.append(f"{phase:<32} {bench:<10} {corner:<8} {cpu:>9.0f} {seconds:>8.0f} {waiting:>10.0f} "
                     f"{seconds - waiting:>8.0f}")
        totals[phase] = totals.get(phase, 0.0) + cpu
    for phase, cpu in totals.items():
        lines.append(f"total of {phase}: {cpu:.0f} CPU s")
    total = sum(totals.values())
    longest = max(rows, key=lambda row: row[4] - row[5])
    lines.append(f"total: {total:.0f} CPU s against a budget of {BUDGET_CPU_SECONDS}")
    lines.append(f"longest chain: {longest[1]} {longest[2]} ({longest[0]}), {longest[4] - longest[5]:.0f} s "
                 f"against {BUDGET_CHAIN_SECONDS} ({longest[4]:.0f} s of wall time, {longest[5]:.0f} s of it "
                 "waiting for a core)")
    if wall is not None:
        lines.append(f"wall time of make test: {wall:.0f} s against {BUDGET_WALL_SECONDS}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU and wall time of a sign-off run's benches and faults.")
    parser.add_argument("run", help="the sign-off run folder, build/signoff/NAME")
    parser.add_argument("--since", type=float, help="the epoch second at which make test started")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.run)
    except (CostError, OSError) as failure:
        print(f"run cost: {failure}", file=sys.stderr)
        return 1
    wall = None if args.since is None else clock.time() - args.since
    print("\n".join(summary(rows, wall)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
