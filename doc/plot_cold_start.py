"""Draws doc/cold_start_tt.png from the logic bench's trace of the cold start at tt, 122.5 MHz.

Usage: python3 doc/plot_cold_start.py [TRACE]   (default: the trace of `make logic`,
build/signoff/kettle.sim.logic/spec/logic/tt/cold_start_tt.csv)
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
TRACE = HERE.parent / "build" / "signoff" / "kettle.sim.logic" / "spec" / "logic" / "tt" / "cold_start_tt.csv"
STATES = {1: ("search", "tab:gray"), 2: ("acquire", "tab:orange"), 3: ("hand-over", "tab:blue"),
          4: ("locked", "tab:green")}


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else TRACE
    if not path.exists():
        raise SystemExit(f"no trace at {path}: run make logic first")
    with path.open() as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    rows = [row for row in rows if row["time_us"] >= 0]
    time = [row["time_us"] for row in rows]

    figure, (frequency, phase) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for axes in (frequency, phase):
        start = 0
        for index in range(1, len(rows) + 1):
            if index == len(rows) or rows[index]["state"] != rows[start]["state"]:
                label, colour = STATES.get(int(rows[start]["state"]), ("reset", "white"))
                axes.axvspan(time[start], time[min(index, len(rows) - 1)], color=colour, alpha=0.12,
                             label=label if axes is frequency else None)
                start = index

    frequency.plot(time, [row["offset_mhz"] for row in rows], linewidth=1, color="black", label="VCO - 32 fref")
    frequency.set_ylabel("offset (MHz)")
    frequency.set_ylim(-120, 120)
    tune = frequency.twinx()
    tune.plot(time, [row["vtune_v"] for row in rows], linewidth=1, color="tab:red")
    tune.set_ylabel("VTUNE (V)", color="tab:red")
    tune.set_ylim(0.3, 1.4)
    frequency.legend(loc="lower right", fontsize=7, ncol=3)
    frequency.set_title("Cold start at tt, 122.5 MHz: model with the RTL")
    frequency.grid(alpha=0.3)

    # The phase error only means something once the dividers run with the FLL.
    phase.plot(time, [row["phase_error_ps"] if row["state"] >= 2 else float("nan") for row in rows],
               linewidth=1, color="black")
    phase.axhspan(-10, 10, color="tab:green", alpha=0.2)
    phase.set_ylim(-130, 130)
    phase.set_ylabel("phase error (ps)")
    phase.set_xlabel("time from reset release (us)")
    phase.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(HERE / "cold_start_tt.png")


if __name__ == "__main__":
    main()
