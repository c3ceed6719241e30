"""Logic lint log tests"""

import json
from pathlib import Path

from bench.logic import lint

CASES = Path(__file__).parent / "cases"


def test_clean_logs_pass():
    print("reading clean Verilator and Yosys logs of the logic")
    assert lint.verilator_findings((CASES / "logic_verilator_clean_log.txt").read_text()) == []
    assert lint.yosys_findings((CASES / "logic_yosys_clean_log.txt").read_text()) == []


def test_verilator_latch_found():
    print("finding an inferred latch in a Verilator log")
    findings = lint.verilator_findings((CASES / "logic_verilator_latch_log.txt").read_text())
    assert any(lint.classify(line) == "latch" for line in findings)


def test_yosys_latch_found():
    print("finding a latch cell in a Yosys log")
    findings = lint.yosys_findings((CASES / "logic_yosys_latch_log.txt").read_text())
    assert findings and all(lint.classify(line) == "latch" for line in findings)


def test_yosys_multiple_driver_found():
    print("finding a multiple driver in a Yosys log")
    findings = lint.yosys_findings((CASES / "logic_yosys_multiple_log.txt").read_text())
    assert [lint.classify(line) for line in findings] == ["multiple driver"]


def test_undriven_output_found():
    print("finding an undriven output in a Yosys netlist")
    netlist = json.loads((CASES / "logic_undriven.json").read_text())
    assert lint.undriven_outputs(netlist, "undriven_top") == ["z[0]"]


def test_output_driven_by_a_cell_passes():
    print("checking that an output driven by a cell or an input passes, and a loose net does not")
    netlist = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3, 2, "0"]},
                  "z": {"direction": "output", "bits": [4]}},
        "cells": {"inverter": {"port_directions": {"A": "input", "Y": "output"},
                               "connections": {"A": [2], "Y": [3]}}}}}}
    assert lint.undriven_outputs(netlist, "top") == ["z[0]"]
