"""The control logic's RTL in Icarus with cocotb around the model's plant (tests/logic): the runner of its
cases, and the cold start with the band search on a LoopParams model, for kettle.lockpoint and the logic and
model benches."""

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic"
TOP = "ks_logic"


class LogicError(RuntimeError):
    """A simulation of the logic that did not run to its end."""


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_cases(work, environment):
    """Builds the RTL for Icarus and runs the cocotb cases; returns their outcomes."""
    from cocotb_tools.runner import get_runner

    results = work / "cases.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "icarus", timescale=("1ps", "1ps"), always=True,
                 log_file=work / "build.log")
    # The runner hands the simulator this interpreter's sys.path as PYTHONPATH.
    for entry in (str(ROOT), str(CASES)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=work / "icarus", test_dir=work,
                results_xml=str(work / "results.xml"), log_file=work / "cases.log", seed=1,
                extra_env={**environment, "LOGIC_RESULTS": str(results)})
    if not results.exists():
        raise LogicError(f"the cases wrote no outcomes; see {work / 'cases.log'}")
    written = json.loads(results.read_text())
    outcomes = written["outcomes"]
    if len(outcomes) != written["planned"]:
        raise LogicError(f"{len(outcomes)} of {written['planned']} cases ran; see {work / 'cases.log'}")
    return outcomes


def cold_start(params, f_ref, divider_offsets):
    """Worst lock time (s) of cold starts with the search, one for each divider start offset, and each outcome.

    PARAMS is a model.params.LoopParams or the path of its JSON file. A start that does not lock
    counts as an infinite lock time, and its outcome lists why.
    """
    work = folder() / "cold_start"
    work.mkdir(exist_ok=True)
    if not isinstance(params, (str, Path)):
        params.to_json(work / "params.json")
        params = work / "params.json"
    outcomes = run_cases(work, {"LOGIC_MODE": "cold_start", "LOGIC_PARAMS": str(Path(params).resolve()),
                                "LOGIC_FREF": repr(float(f_ref)),
                                "LOGIC_OFFSETS": ",".join(repr(float(offset)) for offset in divider_offsets)})
    if len(outcomes) != len(divider_offsets):
        raise LogicError(f"{len(outcomes)} cold starts ran of {len(divider_offsets)}")
    worst = max(outcome["lock_time_s"] if outcome["passed"] else math.inf for outcome in outcomes)
    return worst, outcomes
