"""Case runner"""

import hashlib
import json
import logging
import os
import sys
import time
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dll_ctrl.sv"


class ModelError(RuntimeError):
    pass


def build(folder):
    """Compile the controller for cocotb once per folder; the runner recompiles only when the RTL is newer."""
    if not RTL.exists():
        raise ModelError(f"controller source {RTL} is missing")
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)

    # Rebuild whenever the source differs from the one built, whatever its time stamp
    digest = hashlib.sha256(RTL.read_bytes()).hexdigest()
    stamp = folder / "sim_build" / "rtl.sha256"
    fresh = not stamp.exists() or stamp.read_text() != digest
    try:
        runner.build(sources=[RTL], hdl_toplevel="dll_ctrl", build_dir=folder / "sim_build", always=fresh,
                     timescale=("1ps", "1ps"), build_args=["-Wall"], log_file=folder / "build.log")
    except Exception as error:
        raise ModelError(f"the controller did not compile, see {folder / 'build.log'}: {error}") from error
    stamp.write_text(digest)
    return runner


def run_cases(params, cases, folder):
    """Run each case around rtl/dll_ctrl.sv in Icarus Verilog and return one result per case."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise ModelError("case names must be unique")
    runner = build(folder)
    job = folder / "job.json"
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    job.write_text(json.dumps({"params": params.to_dict(), "cases": list(cases), "results": str(results)},
                              default=plain))
    began = time.process_time()
    children = os.times()
    environment = {"LOOP_MODEL_JOB": str(job), "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
                   "PYTHONPATH": os.pathsep.join([str(ROOT), *sys.path])}
    try:
        runner.test(test_module="model.driver", hdl_toplevel="dll_ctrl", build_dir=folder / "sim_build",
                    test_dir=folder, extra_env=environment, results_xml=str(folder / "results.xml"))
    except (Exception, SystemExit) as error:
        raise ModelError(f"the simulation in {folder} stopped: {error}") from error
    found = read_results(results, names)
    after = os.times()
    cpu = after.children_user + after.children_system - children.children_user - children.children_system
    run_cases.cpu_seconds = cpu + time.process_time() - began
    return found


run_cases.cpu_seconds = 0.0


def plain(value):
    """Numbers from numpy as plain Python numbers for the job file."""
    if hasattr(value, "item"):
        return value.item()
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} can't go into a job file")


def read_results(path, names):
    """Results of a job, one per case name in order; a missing, garbled or short file fails."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"the simulation wrote no results in {path.parent}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"garbled results in {path}: {error}") from error
    if not isinstance(found, list) or [result.get("name") for result in found] != list(names):
        raise ModelError(f"{path} does not hold one result for each of the {len(names)} cases")
    return found
