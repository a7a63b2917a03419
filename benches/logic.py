"""Logic bench: the RTL in Icarus closed around the model's plant, and the reset test."""

import json
import math
import re
import subprocess
import sys
import time

from kettle import sim
from kettle.coldstart import CASES, RTL, ROOT, LogicError, folder, run_cases

CORNERS = ROOT / "model" / "corners"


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
    began = time.monotonic()
    try:
        main()
    except (LogicError, subprocess.SubprocessError, OSError, json.JSONDecodeError) as error:
        sim.spent("logic", began)   # before the reason, which stays the last line that signoff shows
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    sim.spent("logic", began)
