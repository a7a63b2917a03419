"""Dead-zone PFD and FLL pump with their real drivers and loads (pfd bench)."""

import sys

from kettle import sim
from kettle.pfd import fit


def main():
    context = sim.Context()
    result = fit(context, sim.figure)
    print(f"stress at {result['stress'][1]} ({result['stress'][2]}) t={result['stress'][3]}", file=sys.stderr)


if __name__ == "__main__":
    sim.bench("pfd", main)
