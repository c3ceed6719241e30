"""Counting of the logic bench results"""

import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

LISTING_BEGIN = "outputs begin"
LISTING_END = re.compile(r"^outputs end (\d+)$")
LISTING_LINE = re.compile(r"^(\w+) ([01xzXZ]+)$")


def unknown_outputs(text):
    """Output bits that are x or z in the reset test's listing.

    The listing opens with 'outputs begin', gives one 'NAME BITS' line per port and
    closes with 'outputs end N', N being the total bit count. Anything else fails.
    """
    lines = [line.strip() for line in text.splitlines()]
    if LISTING_BEGIN not in lines:
        raise ValueError("the reset test printed no output listing")
    body = lines[lines.index(LISTING_BEGIN) + 1:]

    unknown = 0
    bits = 0
    names = set()
    for line in body:
        end = LISTING_END.match(line)
        if end:
            if int(end.group(1)) != bits:
                raise ValueError(f"the listing holds {bits} bits, its last line says {end.group(1)}")
            if not names:
                raise ValueError("the output listing is empty")
            return unknown
        match = LISTING_LINE.match(line)
        if not match:
            raise ValueError(f"garbled line in the output listing: {line!r}")
        name, value = match.groups()
        if name in names:
            raise ValueError(f"output {name} is listed twice")
        names.add(name)
        bits += len(value)
        unknown += sum(value.lower().count(state) for state in "xz")
    raise ValueError("the output listing has no end line")


def read_checks(path):
    """Check records of the cocotb cases, one JSON object a line."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"the cases wrote no checks ({path})")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records.append((str(record["case"]), str(record["check"]), bool(record["passed"])))
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"garbled check record on line {number} of {path}: {error}") from None
    return records


def read_results(path):
    """{case: passed} from cocotb's xUnit results."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"cocotb wrote no results ({path})")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"unreadable results {path}: {error}") from None
    outcome = {}
    for testcase in root.iter("testcase"):
        failed = any(child.tag in ("failure", "error", "skipped") for child in testcase)
        outcome[testcase.get("name")] = not failed
    return outcome


def summarize(records, outcome, cases):
    """(checks, failures, misses) over every case.

    A case that cocotb failed without a failed check of its own (a crash or a time-out)
    counts as one more failed check, and so does a case that never ran.
    """
    if not cases:
        raise ValueError("the bench holds no cases")
    if not records:
        raise ValueError("the cases recorded no check")
    checks = len(records)
    misses = [f"{case}: {check}" for case, check, passed in records if not passed]
    failed_cases = {case for case, _, passed in records if not passed}
    checked_cases = {case for case, _, _ in records}
    for case in cases:
        if case not in outcome:
            misses.append(f"{case}: did not run")
        elif case not in checked_cases:
            misses.append(f"{case}: recorded no check")
        elif not outcome[case] and case not in failed_cases:
            misses.append(f"{case}: ended without finishing its checks")
        else:
            continue
        checks += 1
    return checks, len(misses), misses
