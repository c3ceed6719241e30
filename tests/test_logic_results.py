"""Logic bench counting tests"""

import json
from pathlib import Path

import pytest

from bench.logic import results

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "logic_reset_known.txt"
THREE_UNKNOWN = CASES / "logic_reset_three_unknown.txt"


def test_listing_without_unknown_bits():
    print("counting a reset listing with every bit known")
    assert results.unknown_outputs(KNOWN.read_text()) == 0


def test_listing_with_three_unknown_bits():
    print("counting a reset listing with two x bits and one z bit")
    assert results.unknown_outputs(THREE_UNKNOWN.read_text()) == 3


def test_listing_after_other_lines():
    print("reading a listing that follows the simulator's own lines")
    text = "reset released at 2560 ps\n" + THREE_UNKNOWN.read_text() + "reset_tb.sv:81: $finish called\n"
    assert results.unknown_outputs(text) == 3


def test_missing_listing_fails():
    print("checking that a run without a listing fails")
    with pytest.raises(ValueError):
        results.unknown_outputs("")
    with pytest.raises(ValueError):
        results.unknown_outputs("reset released at 2560 ps\n")


def test_cut_listing_fails():
    print("checking that a listing without its end line fails")
    lines = KNOWN.read_text().splitlines()
    with pytest.raises(ValueError):
        results.unknown_outputs("\n".join(lines[:-1]))


def test_garbled_listing_fails():
    print("checking that garbled, short and repeated lines fail")
    text = KNOWN.read_text()
    for broken in (text.replace("pu_code 0000000", "pu_code 00?0000"),
                   text.replace("pu_code 0000000", "pu_code"),
                   text.replace("pu_code 0000000", "pu_code 000000"),
                   text.replace("pd_code 0000000", "pu_code 0000000"),
                   text.replace("outputs end 112", "outputs end 113")):
        with pytest.raises(ValueError):
            results.unknown_outputs(broken)


def test_empty_listing_fails():
    with pytest.raises(ValueError):
        results.unknown_outputs("outputs begin\noutputs end 0\n")


def write_checks(path, records):
    path.write_text("".join(json.dumps({"case": case, "check": check, "passed": passed, "detail": ""}) + "\n"
                            for case, check, passed in records))


def write_results(path, outcome):
    cases = "".join(f'<testcase name="{name}" classname="bench.logic.cases">'
                    + ("" if passed else '<failure message="missed"/>') + "</testcase>"
                    for name, passed in outcome.items())
    path.write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')


def test_summary_counts_checks_and_misses(tmp_path):
    print("summing checks of two cases, one missed")
    write_checks(tmp_path / "checks.jsonl", [("a", "one", True), ("a", "two", True), ("b", "one", False)])
    write_results(tmp_path / "results.xml", {"a": True, "b": False})
    records = results.read_checks(tmp_path / "checks.jsonl")
    outcome = results.read_results(tmp_path / "results.xml")
    checks, failures, misses = results.summarize(records, outcome, ["a", "b"])
    assert (checks, failures) == (3, 1)
    assert misses == ["b: one"]


def test_summary_counts_crashed_and_unrun_cases(tmp_path):
    print("counting a case that crashed, one that never ran and one without checks")
    write_checks(tmp_path / "checks.jsonl", [("a", "one", True), ("b", "one", True)])
    write_results(tmp_path / "results.xml", {"a": True, "b": False, "d": True})
    records = results.read_checks(tmp_path / "checks.jsonl")
    outcome = results.read_results(tmp_path / "results.xml")
    checks, failures, misses = results.summarize(records, outcome, ["a", "b", "c", "d"])
    assert (checks, failures) == (5, 3)
    assert misses == ["b: ended without finishing its checks", "c: did not run", "d: recorded no check"]


def test_summary_without_cases_or_checks_fails():
    print("checking that a bench without cases or without any check fails")
    with pytest.raises(ValueError):
        results.summarize([("a", "one", True)], {"a": True}, [])
    with pytest.raises(ValueError):
        results.summarize([], {"a": False}, ["a"])


def test_missing_or_garbled_records_fail(tmp_path):
    print("checking that missing and garbled result files fail")
    with pytest.raises(ValueError):
        results.read_checks(tmp_path / "absent.jsonl")
    with pytest.raises(ValueError):
        results.read_results(tmp_path / "absent.xml")
    (tmp_path / "checks.jsonl").write_text('{"case": "a", "check": "one"}\n')
    with pytest.raises(ValueError):
        results.read_checks(tmp_path / "checks.jsonl")
    (tmp_path / "checks.jsonl").write_text("case a passed\n")
    with pytest.raises(ValueError):
        results.read_checks(tmp_path / "checks.jsonl")
    (tmp_path / "results.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(ValueError):
        results.read_results(tmp_path / "results.xml")
