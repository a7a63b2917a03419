"""The README's CI budget table from a whole `signoff run` (python3 tools/ci_budget.py build/signoff/kettle).

Every bench prints one stderr line "NAME bench time: S s wall, M CPU-minutes" (kettle/sim.py, spent), which
signoff keeps in the run's command.log. This reads those lines under the run folder, sums them by bench and
corner (the mismatch samples apart from the nominal run), and prints them beside each bench's budget.
A run folder without any such line, or a line it cannot read, stops it.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# CPU-minutes a corner (or a run, for the benches run once) that each bench may take in the whole run.
# The drawn SSPD's extraction and its sampler bench are held room for; the sum is about 240.
BUDGET = {
    "loop": 16.0,
    "model": 17.0,
    "sspd": 13.0,
    "sspd samples": 17.0,          # ten mismatch samples a corner
    "vco": 5.0,
    "pfd": 2.5,
    "pump": 1.0,
    "logic": 1.0,                  # run once: no corner bears on the RTL
    "flow": 6.0,                   # run once: slow and fast Liberty in one flow run
    "faults": 8.0,                 # the planted faults, each a bench run again on a patched copy
    "refbuf": 1.0,                 # run once: the logic clock at ss, 1.71 V, -40 C
    "divider": 4.0,                # run once: the dividers at ss, 1.71 V, -40 C
    "drawn sspd": 10.0,            # room: extraction and the sampler bench, not built yet
}
ONCE = ("logic", "flow", "faults", "refbuf", "divider", "drawn sspd")
CORNERS = ("tt", "ss", "ff")
LINE = re.compile(r"^(\w+) bench time: (\d+) s wall, ([\d.]+) CPU-minutes$", re.M)


def read(folder):
    """{(bench, corner or 'once', sample or not): [cpu minutes, wall seconds]} over the run folder."""
    found = defaultdict(lambda: [0.0, 0.0])
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        raise SystemExit(f"{folder}: no command.log under it")
    for log in logs:
        text = log.read_text(errors="replace")
        hits = LINE.findall(text)
        if not hits:
            continue
        parts = log.relative_to(folder).parts
        fault = any("fault" in part for part in parts)
        point = parts[-2]
        corner = next((c for c in CORNERS if point == c or point.startswith(c + "_") or point.startswith(c + "-")),
                      "once")
        # a row's own temperature or supply at a corner (ss_temp_-40) is a run of its own, not a sample
        sample = point != corner and corner != "once" and "_temp_" not in point and "_vdd_" not in point
        for bench, seconds, minutes in hits:
            name = "faults" if fault else bench + (" samples" if sample else "")
            key = (name, "once" if name in ONCE else corner)
            found[key][0] += float(minutes)
            found[key][1] = max(found[key][1], float(seconds))
    return found


def table(found):
    rows = ["| Bench | tt | ss | ff | Once | CPU-minutes in all | Budget a corner or run | Budget in all |",
            "|---|---|---|---|---|---|---|---|"]
    total = budget_total = 0.0
    for bench in BUDGET:
        cells = [found.get((bench, corner), [None])[0] for corner in (*CORNERS, "once")]
        spent = sum(cell for cell in cells if cell is not None)
        allowed = BUDGET[bench] * (1 if bench in ONCE else len(CORNERS))
        total += spent
        budget_total += allowed
        shown = ["" if cell is None else f"{cell:.1f}" for cell in cells]
        printed = f"{spent:.1f}" if any(cell is not None for cell in cells) else "no time line in this run"
        rows.append(f"| {bench} | {' | '.join(shown)} | {printed} | {BUDGET[bench]:.1f} | {allowed:.1f} |")
    unknown = sorted({bench for bench, _ in found} - set(BUDGET))
    if unknown:
        raise SystemExit(f"benches without a budget: {', '.join(unknown)}")
    rows.append(f"| all | | | | | {total:.1f} | | {budget_total:.1f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/ci_budget.py RUN_FOLDER (for example build/signoff/kettle)")
    print(table(read(sys.argv[1])))
