"""Logic bench: cocotb cases around the calibration model, and the reset test"""

import json
import os
import subprocess
import sys
from pathlib import Path

from bench import run_cost
from bench.logic import RESET_BENCH, ROOT, RTL_FILES, TOP, results, trace

CASES_MODULE = "bench.logic.cases"
SEED = 1
NOISE_FILE = "noise_restarts.json"


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_cases(folder):
    """Build and run the cocotb cases in Icarus. Returns (checks, failures, misses)."""
    from cocotb_tools.runner import get_runner

    from bench.logic import cases

    build = folder / "cocotb_build"
    checks_path = folder / "checks.jsonl"
    results_path = folder / "results.xml"
    trace_path = folder / trace.FILE
    noise_path = folder / NOISE_FILE
    for path in (checks_path, results_path, trace_path, noise_path):
        path.unlink(missing_ok=True)

    # Build the top
    print(f"logic: building {TOP} for cocotb in {build}", flush=True)
    try:
        runner = get_runner("icarus")
        runner.build(sources=RTL_FILES, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "cocotb_build.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"the cocotb build failed ({error}), log in {folder / 'cocotb_build.log'}") from None

    # Run every case; a simulator that stops early leaves its cases unrun, and they count as misses
    print(f"logic: running {len(cases.CASES)} cases, log in {folder / 'cases.log'}", flush=True)
    try:
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results_path), seed=SEED, log_file=folder / "cases.log",
                    extra_env={"LOGIC_CHECKS": str(checks_path), "LOGIC_TRACE": str(trace_path),
                               "LOGIC_NOISE": str(noise_path)})
    except (RuntimeError, SystemExit) as error:
        print(f"logic: the simulator stopped with {error!r}", file=sys.stderr, flush=True)
        raise RuntimeError("the cocotb simulation did not finish") from None

    records = results.read_checks(checks_path)
    outcome = results.read_results(results_path)
    for name in cases.CASES:
        own = [passed for case, _, passed in records if case == name]
        print(f"logic: case {name}: {len(own)} checks, {own.count(False)} missed", flush=True)
    if trace_path.is_file():
        print(f"logic: calibration trace in {trace_path}", flush=True)
    else:
        print(f"logic: the cases left no calibration trace, see {folder / 'cases.log'}", flush=True)
    print_noise(noise_path, folder)
    return results.summarize(records, outcome, cases.CASES)


def print_noise(path, folder):
    """Print each noisy restart's distances from balance and the spread of each leg. A missing or
    garbled file is reported here, and the noise case's own checks count it as missed."""
    try:
        noise = json.loads(path.read_text())
        restarts, summary = noise["restarts"], noise["summary"]
        print(f"logic: {len(restarts)} restarts with {summary['noise_mv']:g} mV rms of comparator noise, "
              f"{summary['repeats']} comparisons a vote, codes {summary['quiet_codes']} without noise", flush=True)
        for row in restarts:
            print(f"logic: seed {row['seed']:2d}: codes {row['pu_code']} {row['pd_code']}, pull-up "
                  f"{row['pu_steps']:+.2f} and pull-down {row['pd_steps']:+.2f} steps from balance"
                  + (f", {row['crossed']} search with crossed edges" if row["crossed"] else ""), flush=True)
        for leg in ("pull_up", "pull_down"):
            figures = summary[leg]
            print(f"logic: {leg.replace('_', '-')} over the restarts: rms {figures['rms_steps']:.2f} steps, "
                  f"sigma {figures['sigma_steps']:.2f} steps, 3 sigma {figures['three_sigma_pct']:.2f} % of the leg",
                  flush=True)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"logic: no noise restarts to print ({error}), see {folder / 'cases.log'}", flush=True)


def run_reset_test(folder):
    """Icarus run of the top through reset. Returns the count of unknown output bits."""
    program = folder / "reset_tb.vvp"
    print(f"logic: reset test in {folder}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, RTL_FILES), str(RESET_BENCH)],
                   cwd=folder, check=True)
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}")
    return results.unknown_outputs(done.stdout)


def main():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    folder = run_folder()
    print(f"logic: working in {folder}", flush=True)
    figures = {}
    complete = True

    try:
        checks, failures, misses = run_cases(folder)
        for miss in misses:
            print(f"logic: missed {miss}", flush=True)
        figures["checks"] = checks
        figures["failures"] = failures
    except (OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"logic: the cases could not run: {error}", file=sys.stderr, flush=True)
        complete = False

    try:
        figures["unknown_outputs"] = run_reset_test(folder)
    except (OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"logic: the reset test could not run: {error}", file=sys.stderr, flush=True)
        complete = False

    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0 if complete else 1


if __name__ == "__main__":
    with run_cost.metered("logic", "tt"):
        status = main()
    sys.exit(status)
