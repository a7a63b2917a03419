"""Logic bench: the RTL in Icarus closed around the model's plant, and the reset test."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kettle import sim

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic"
CORNERS = ROOT / "model" / "corners"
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


def reset_test(work):
    """Icarus reset test; returns the number of outputs unknown after reset."""
    binary = work / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", *map(str, RTL),
                            str(CASES / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / "reset_tb.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^reset_unknown = (\d+)$", done.stdout, re.M)
    if not found:
        raise LogicError(f"the reset test printed no count; see {work / 'reset_tb.log'}")
    return int(found.group(1))


def main():
    work = folder()

    sim.figure("reset_unknown", reset_test(work))

    missing = [corner for corner in ("tt", "ss", "ff") if not (CORNERS / f"{corner}.json").exists()]
    if missing:
        raise LogicError(f"no fitted model for {', '.join(missing)} in {CORNERS}")
    outcomes = run_cases(work, {"LOGIC_MODE": "bench", "LOGIC_CORNERS": str(CORNERS)})

    flagged = [outcome for outcome in outcomes if outcome["kind"] == "out_of_range" and outcome.get("flagged")]
    failed = [outcome for outcome in outcomes if not outcome["passed"]]
    sim.figure("cases", len(outcomes))
    sim.figure("failures", len(failed))
    sim.figure("calfail_flagged", len(flagged))
    locks = [outcome["lock_time_s"] for outcome in outcomes if outcome["kind"] == "cold_start" and outcome["passed"]]
    if locks:
        sim.figure("cold_start_worst_us", max(locks) * 1e6)

    for outcome in outcomes:
        line = f"{outcome['name']}: {'pass' if outcome['passed'] else 'MISS ' + '; '.join(outcome['misses'])}"
        if math.isfinite(outcome.get("lock_time_s", math.nan)):
            line += f" (lock {outcome['lock_time_s'] * 1e6:.2f} us)"
        if outcome.get("note"):
            line += f"; {outcome['note']}"          # e.g. the share of a step a band-edge case reached
        print(line, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.SubprocessError, OSError, json.JSONDecodeError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
