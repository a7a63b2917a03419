"""Draws doc/lock_tt.png and doc/tuning_tt.png from the logs of a sign-off run.

Usage: python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/kettle/spec; the folder of
`signoff sim ... --corner tt` runs, build/signoff/kettle.sim.BENCH/spec, holds the same logs)
The loop bench's log holds the phase error of every reference cycle, the vco bench's log every
band's frequency at both VTUNE ends.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="best")
    figure.tight_layout()
    figure.savefig(HERE / name)


def lock(folder):
    text = (folder / "loop" / "tt" / "command.log").read_text()
    found = re.search(r"phase error by cycle \(ps\): (.*)", text)
    if not found:
        raise SystemExit(f"no phase errors in {folder}/loop/tt/command.log")
    errors = [float(value) for value in found[1].split()]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(range(1, len(errors) + 1), errors, marker=".", linewidth=1)
    axes.axhspan(-10, 10, color="tab:green", alpha=0.15, label="row lock_typical, 10 ps")
    finish(figure, axes, "reference cycle", "phase error (ps)",
           "Whole loop on transistors at tt, 50 ps preset error (schematic)", "lock_tt.png")


def tuning(folder):
    text = (folder / "vco" / "tt" / "command.log").read_text()
    bands = [(int(band), float(low), float(high))
             for band, low, high in re.findall(r"band\s+(\d+): ([\d.]+) \.\. ([\d.]+) GHz", text)]
    if len(bands) != 16:
        raise SystemExit(f"{len(bands)} bands in {folder}/vco/tt/command.log, expected 16")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for band, low, high in bands:
        axes.plot([0.35, 1.35], [low, high], linewidth=1)
        axes.annotate(str(band), (1.36, high), fontsize=6, va="center")
    axes.axhspan(3.84, 4.00, color="tab:green", alpha=0.15, label="3.84-4.00 GHz")
    finish(figure, axes, "VTUNE (V), straight line between the two measured ends", "frequency (GHz)",
           "VCO bands at tt with the real tank loads (schematic)", "tuning_tt.png")


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/kettle/spec")
    lock(run)
    tuning(run)
