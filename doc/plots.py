"""Draws doc/lock_tt.png and doc/tuning_tt.png from the logs of a sign-off run."""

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


def errors_of(text, label):
    found = re.search(rf"^{label} phase error by cycle \(ps\): (.*)$", text, re.M)
    return [float(value) for value in found[1].split()] if found else None


def lock(folder):
    text = (folder / "loop" / "tt" / "command.log").read_text()
    settling, model = errors_of(text, "settling run"), errors_of(text, "model")
    if settling is None:
        raise SystemExit(f"no settling run in {folder}/loop/tt/command.log")
    period_us = 1 / 122.5e6 * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    cycles = [index * period_us for index in range(len(settling))]
    axes.plot(cycles, settling, marker=".", markersize=3, linewidth=1,
              label="transistor SSPD, pumps, PFD and filter; fitted VCO and dividers")
    if model is not None:
        axes.plot(cycles[:len(model)], model, linewidth=1, linestyle="--", label="z-domain model")
    axes.axhspan(-10, 10, color="tab:green", alpha=0.15, label="residual row, 10 ps")
    finish(figure, axes, "time from the first reference edge (us)", "phase error (ps)",
           "Settling from a 50 ps preset error at tt", "lock_tt.png")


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
