"""Lint and synthesis check of the logic"""

import json
import re
import subprocess
import sys
from pathlib import Path

from bench.logic import ROOT, RTL_FILES, TOP

FOLDER = ROOT / "build" / "logic"

# Warnings that fail the check. ABC's note that a network is combinational is not
# one of them, because synth passes ABC the logic between flip-flops.
VERILATOR_WARNING = re.compile(r"^%(Warning|Error)", re.M)
YOSYS_WARNING = re.compile(r"^Warning:|Latch inferred|\$_?DLATCH|\$dlatch|multiple conflicting drivers|"
                           r"has no driver|logic loop", re.M | re.I)
KINDS = {"latch": re.compile(r"latch|logic loop", re.I),
         "multiple driver": re.compile(r"multiple|multidriven", re.I),
         "undriven": re.compile(r"undriven|no driver|not driven", re.I)}


def classify(line):
    for kind, pattern in KINDS.items():
        if pattern.search(line):
            return kind
    return "other"


def verilator_findings(log):
    """Warning and error lines of a Verilator lint log."""
    return [line for line in log.splitlines() if VERILATOR_WARNING.match(line)]


def yosys_findings(log):
    """Lines of a Yosys log that report a latch, a multiple driver, a missing driver or any other warning."""
    lines = []
    for line in log.splitlines():
        if "PROC_DLATCH pass" in line:
            continue
        if YOSYS_WARNING.search(line) and not re.search(r"\b0 warnings\b", line):
            lines.append(line)
    return lines


def undriven_outputs(netlist, top=TOP):
    """Output bits of the synthesised top that nothing drives, from Yosys's JSON netlist."""
    module = netlist["modules"][top]
    driven = set()
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(bit for bit in port["bits"] if isinstance(bit, int))
    for cell in module["cells"].values():
        for name, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                driven.update(bit for bit in cell["connections"][name] if isinstance(bit, int))
    missing = []
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if bit == "x" or bit == "z" or (isinstance(bit, int) and bit not in driven):
                missing.append(f"{name}[{index}]")
    return missing


def run(command, log_path):
    print(f"lint: running {command[0]}, log in {log_path}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log_path.write_text(text)
    return done.returncode, text


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in RTL_FILES]
    problems = []

    # Verilator lint
    try:
        code, log = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *sources],
                        FOLDER / "verilator.log")
        findings = verilator_findings(log)
        if code != 0 and not findings:
            findings = [f"verilator exited with {code}"]
        problems += [f"verilator {classify(line)}: {line}" for line in findings]
    except OSError as error:
        problems.append(f"verilator could not run: {error}")

    # Yosys synthesis through read_slang
    netlist_path = FOLDER / f"{TOP}.json"
    netlist_path.unlink(missing_ok=True)
    script = f"read_slang {' '.join(sources)} --top {TOP}; synth -top {TOP}; check; stat; write_json {netlist_path}"
    try:
        code, log = run(["yosys", "-p", script], FOLDER / "yosys.log")
        findings = yosys_findings(log)
        if code != 0:
            findings.append(f"yosys exited with {code}")
        problems += [f"yosys {classify(line)}: {line}" for line in findings]
        if netlist_path.exists():
            problems += [f"yosys undriven: output {bit} has no driver"
                         for bit in undriven_outputs(json.loads(netlist_path.read_text()))]
        else:
            problems.append("yosys wrote no netlist")
    except OSError as error:
        problems.append(f"yosys could not run: {error}")

    for problem in problems:
        print(f"lint: {problem}", flush=True)
    print(f"lint: {len(problems)} problems in {len(sources)} files", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
