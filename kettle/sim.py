"""Running ngspice decks inside a bench run of the sign-off tool."""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import measure, netlist, raw


class SimulationError(RuntimeError):
    """A simulation that did not run to its end, or ran with errors."""


# A singular matrix that ngspice reports as a warning inside gmin or source stepping is one failed step of
# the operating point, which goes on to its next method (the loop bench's settling deck at ff); anywhere
# else it is an error, as is every warning that ngspice follows by stopping the analysis.
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open input file|undefined parameter|too (few|many) parameters for subcircuit|"
    r"could not find a valid modelname|^(?!warning: singular matrix).*singular matrix", re.I | re.M)
STEPPING_SINGULAR = re.compile(r"^warning: singular matrix.*\n(.*\n)?\s*warning: (source|gmin|dynamic gmin|true gmin) stepping failed", re.I | re.M)


# The tank decks' operating point: Newton, gmin and source stepping fail on them, and ngspice falls back
# to its transient operating point (10 us in 100 ns steps). With the trapezoidal rule the tank can start
# oscillating inside it (at ff), and then it runs for half an hour. With Gear's method its large steps
# damp the tank, and the fallback, here 1 us in 10 ns steps (in 100 ns steps it ran past 5 minutes on
# search_b9 at ff), ends at the DC solution in under a minute. dc_start finds that
# solution in a deck of its own; the deck that follows, still trapezoidal, starts from it (.nodeset) and
# converges by Newton.
DC_METHOD = ".option method=gear"
# 1 Tohm from every node to ground in transient decks (and their DC starts): at -40 C the SSPD's holds and
# boost nodes are held only by junction leakage, and the operating point of a tank deck ran past 15 minutes
# at ff (design note on the ff operating point with the dummy samplers). 1 pA at 1 V moves a 15 fF hold by
# 0.3 uV over a 4 ns hold. AC and noise decks go without it: it moved the filter fit's C3 by 17-55 %.
SHUNT = ".option rshunt=1e12"
DC_TRANSIENT = "optran 1 1 1 10n 1u 0"
# A raw file is read once and then removed: the whole run of d0d5c38 left 11 GB of them, and the CI run of
# 08742e3 stopped when its machine's disk filled. KETTLE_KEEP_RAW=1 keeps them, to look at the waves.
KEEP_RAW = os.environ.get("KETTLE_KEEP_RAW", "") not in ("", "0")
BALANCED = 0.02     # V across the tank at the start: the earlier deck's start was a DC solution


class Context:
    """Where a bench run keeps its files, and what the sign-off tool handed it."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set: run the bench through `signoff sim` or `signoff run`")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.root = Path.cwd().resolve()
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.cells = self.netlist.read_text()

    def include(self, name):
        """A cell file that the tool does not list as a cell (a level above the leaves)."""
        return f'.include "{self.root / "cells" / name}.spice"'


# A short run's own time-out only catches a hang: three times the slowest short run of the whole runs of
# 1dbe304, c6ee3c8, 9cd1656, 972c109 and 5d16242 (the ISF run, 13.6 minutes in 5d16242's); each bench's
# minutes bound it too
RUN_MINUTES = 42


def run(context, name, body, saves=("all",), minutes=RUN_MINUTES, nominal=False, sweep=None, klu=False,
        guess=None, operating_point=False):
    """Write NAME.sp from the header, the cells and BODY, run it, and return its waves.

    BODY holds the circuit and one .tran; SAVES are the vectors kept and written to NAME.raw.
    NOMINAL switches mismatch off, for a measurement that must not move with the sample.
    SWEEP, a list of lists of ngspice commands (alter ...), runs the .tran once for each entry in one
    ngspice session, so the models load once; the waves then come back as a list.
    KLU selects the KLU solver, faster on the large transients (it breaks .noise, so it is not the default).
    GUESS, node voltages from dc_start or dc_guess of a deck with the same nodes, starts the operating point.
    OPERATING_POINT runs only the DC operating point, by Gear's method (see dc_start).
    """
    folder = context.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    points = sweep if sweep is not None else [[]]
    rawfiles = [folder / (f"{name}.raw" if sweep is None else f"{name}_{index}.raw") for index in range(len(points))]
    for path in rawfiles:
        path.unlink(missing_ok=True)

    lines = [f"* {name} at {context.corner or 'hand'}", f'.include "{context.header}"']
    if ".tran" in body:
        lines.append(SHUNT)
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    if klu:
        lines.append(".option klu")
    if operating_point:
        lines.append(DC_METHOD)
    lines += [f'.include "{context.netlist}"', body]
    if guess:
        items = [f"{key}={value:.5f}" for key, value in sorted(guess.items())]
        lines += [".nodeset " + " ".join(items[start:start + 20]) for start in range(0, len(items), 20)]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    if operating_point:
        lines.append(DC_TRANSIENT)
    if tuple(saves) != ("all",):
        lines += [f"save {' '.join(saves[start:start + 40])}" for start in range(0, len(saves), 40)]
    for commands, path in zip(points, rawfiles):
        lines += [*commands, "op" if operating_point else "run", f"write {path.name}", "destroy all"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")

    began = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    seconds = time.monotonic() - began

    bad = log_errors(text)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); see {log}")
    results = []
    for path in rawfiles:
        if not path.exists():
            raise SimulationError(f"{name}: ngspice wrote no {path.name}; see {log}")
        waves = raw.read(path)
        if not KEEP_RAW:
            path.unlink()
        waves["_seconds"] = seconds / len(rawfiles)
        results.append(waves)
    return results if sweep is not None else results[0]


def log_errors(text):
    """The lines of an ngspice log that make its run a failure."""
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    warned = len(re.findall(r"^warning: singular matrix", text, re.I | re.M))
    if warned > len(STEPPING_SINGULAR.findall(text)):
        bad.append("Warning: singular matrix outside the operating point's stepping")
    return bad


def dc_start(context, name, body, saves, nominal=False, minutes=15):
    """The DC solution of the deck BODY (its .tran is not run), as node voltages for run's GUESS."""
    waves = run(context, name, body, saves=saves, nominal=nominal, minutes=minutes, operating_point=True)
    return {key: float(values[0]) for key, values in waves.items() if key.startswith("v(")}


def dc_guess(waves, tank):
    """The node voltages at the start of WAVES, if that start was a DC solution (the tank at rest).

    TANK names the two tank vectors; None when the start was a snapshot of a running tank.
    """
    first, second = (waves[name][0] for name in tank)
    if abs(first - second) > BALANCED:
        return None
    return {key: float(values[0]) for key, values in waves.items() if key.startswith("v(")}


def figure(name, value):
    """Print one figure the way the sign-off tool reads it: name = number."""
    print(f"{name} = {value:.6g}", flush=True)   # a run stopped by a time-out keeps what it printed


PRINTING = threading.Lock()


def shared_figure(name, value):
    """A figure printed whole while another thread of the same bench prints too."""
    with PRINTING:
        figure(name, value)


def note(text):
    """A line on stderr printed whole while another thread of the same bench prints too."""
    with PRINTING:
        print(text, file=sys.stderr, flush=True)


def spent(name, began):
    """One stderr line of the run's wall time and CPU time (this process and every simulator it ran), which
    the README's CI budget is read from."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    note(f"{name} bench time: {time.monotonic() - began:.0f} s wall, {cpu / 60:.2f} CPU-minutes")


def bench(name, main):
    """Run a bench's main; a failed simulation or measurement exits 1 with one line on stderr."""
    began = time.monotonic()
    try:
        main()
    except (SimulationError, measure.MeasureError, netlist.NetlistError) as error:
        spent(name, began)      # before the reason, which stays the last line that signoff shows
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
    except BaseException:
        spent(name, began)
        raise
    spent(name, began)
