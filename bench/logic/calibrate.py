"""Calibration by the logic on measured replicas"""

import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import cocotb

from bench.logic import ROOT, RTL_FILES, TOP
from bench.logic.cases import FOUND_CODES, Bench, code_pair, failure_code
from model.calibration import Replicas

MODULE = "bench.logic.calibrate"
SEED = 1
CASE_TIMEOUT_US = 100


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def calibrate(dut):
    """Bring the logic up on the replicas in CAL_MODEL and write what it found to CAL_RESULT."""
    replicas = Replicas(**json.loads(Path(os.environ["CAL_MODEL"]).read_text()))
    bench = Bench(dut, "calibrate", replicas)
    await bench.start()
    status = await bench.wait_status()

    # Read the codes and the failure code
    found = await bench.read(FOUND_CODES)
    pu_code, pd_code = code_pair(found) if found >= 0 else (-1, -1)
    result = {"status": -1 if status is None else status,
              "failure_code": -1 if status is None else failure_code(status),
              "pu_code": pu_code, "pd_code": pd_code,
              "pins": [bench.number(dut.pu_code), bench.number(dut.pd_code)],
              "comparisons": bench.comparisons, "unsettled": bench.unsettled,
              "pu_balance": replicas.balanced_pu_code(),
              "pd_balance": replicas.balanced_pd_code(pu_code) if pu_code >= 0 else None}
    Path(os.environ["CAL_RESULT"]).write_text(json.dumps(result))


def run(folder, replicas):
    """Run the RTL's calibration in Icarus around replicas. Return the result dict."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    model_path = folder / "cal_model.json"
    result_path = folder / "cal_result.json"
    result_path.unlink(missing_ok=True)
    model_path.write_text(json.dumps(asdict(replicas)))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # Build and run the top
    build = folder / "cocotb_cal"
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL_FILES, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "cal_build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder, seed=SEED,
                    results_xml=str(folder / "cal_results.xml"), log_file=folder / "cal_run.log",
                    extra_env={"CAL_MODEL": str(model_path), "CAL_RESULT": str(result_path),
                               "LOGIC_CHECKS": str(folder / "cal_checks.jsonl"),
                               "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])})
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"the calibration run failed ({error!r}), logs in {folder}") from None
    if not result_path.is_file():
        raise RuntimeError(f"the calibration run wrote no result, log in {folder / 'cal_run.log'}")
    return json.loads(result_path.read_text())
