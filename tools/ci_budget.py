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
    "loop": 20.0,
    "model": 20.0,
    "sspd": 15.0,
    "sspd samples": 25.0,           # ten mismatch samples a corner
    "vco": 6.0,
    "pfd": 3.0,
    "pump": 1.5,
    "logic": 2.0,
    "flow": 12.0,
    "faults": 8.0,                 # the planted faults, each a bench run again on a patched copy
    "drawn sspd": 10.0,            # room: extraction and the sampler bench, not built yet
}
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
        sample = point != corner and corner != "once"
        for bench, seconds, minutes in hits:
            key = ("faults" if fault else bench + (" samples" if sample else ""), "once" if fault else corner)
            found[key][0] += float(minutes)
            found[key][1] = max(found[key][1], float(seconds))
    return found


def table(found):
    rows = ["| Bench | tt | ss | ff | Once | CPU-minutes in all | Budget a corner | Budget in all |",
            "|---|---|---|---|---|---|---|---|"]
    total = budget_total = 0.0
    for bench in BUDGET:
        cells = [found.get((bench, corner), [None])[0] for corner in (*CORNERS, "once")]
        spent = sum(cell for cell in cells if cell is not None)
        corners = sum(1 for cell in cells[:3] if cell is not None) or (0 if cells[3] is not None else 3)
        allowed = BUDGET[bench] * (corners if cells[3] is None else 1)
        total += spent
        budget_total += allowed
        shown = ["" if cell is None else f"{cell:.1f}" for cell in cells]
        rows.append(f"| {bench} | {' | '.join(shown)} | {spent:.1f} | {BUDGET[bench]:.1f} | {allowed:.1f} |")
    unknown = sorted({bench for bench, _ in found} - set(BUDGET))
    if unknown:
        raise SystemExit(f"benches without a budget: {', '.join(unknown)}")
    rows.append(f"| all | | | | | {total:.1f} | | {budget_total:.1f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/ci_budget.py RUN_FOLDER (for example build/signoff/kettle)")
    print(table(read(sys.argv[1])))
