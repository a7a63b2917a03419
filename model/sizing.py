"""Loop filter sizing from the fitted corners: bandwidth and margin over every band in use."""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import loop
from .params import LoopParams

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "ks_lpf.spice"
F_REFS = (120e6, 125e6)
F_CENTRE_REF = 122.5e6

# Kit layout rules as the cell states them
MIM_DENSITY = 2e-15          # F/um2 on (side + 0.15)^2
MIM_EDGE = 0.15
RES_OFFSET = 221.0           # res_high_po w=1.41: R = 221 + 230.7 (l + 0.247)
RES_PER_UM = 230.7
RES_END = 0.247


# THE CELL

def drawn(text=None):
    """Element values drawn in ks_lpf (R, C1, C2, R3, C3), from its device lines."""
    text = CELL.read_text() if text is None else text

    def device(name):
        found = re.search(rf"^{name}\s.*$", text, re.M)
        if not found:
            raise ValueError(f"ks_lpf has no {name}")
        fields = dict(re.findall(r"(\w+)=([\d.]+)", found.group(0)))
        return {key: float(value) for key, value in fields.items()}

    def resistor(name):
        return RES_OFFSET + RES_PER_UM * (device(name)["l"] + RES_END)

    def capacitor(name):
        fields = device(name)
        return MIM_DENSITY * (fields["w"] + MIM_EDGE) * (fields["l"] + MIM_EDGE) * fields.get("m", 1)

    return {"r": resistor("XR1"), "c1": capacitor("XC1"), "c2": capacitor("XC2"), "r3": resistor("XR3"),
            "c3": capacitor("XC3")}


def geometry(values, c1_squares=10):
    """Resistor lengths and square MIM sides that draw VALUES."""
    def length(r):
        return (r - RES_OFFSET) / RES_PER_UM - RES_END

    def side(c, count=1):
        return np.sqrt(c / count / MIM_DENSITY) - MIM_EDGE
    return {"XR1 l": length(values["r"]), "XC1 side": side(values["c1"], c1_squares), "XC2 side": side(values["c2"]),
            "XR3 l": length(values["r3"]), "XC3 side": side(values["c3"])}


def area_um2(values, c1_squares=10):
    sides = geometry(values, c1_squares)
    return (c1_squares * (sides["XC1 side"] + MIM_EDGE) ** 2 + (sides["XC2 side"] + MIM_EDGE) ** 2
            + (sides["XC3 side"] + MIM_EDGE) ** 2)


# A FILTER AT A CORNER

def at_corner(params, old, new):
    """PARAMS with the filter NEW in place of OLD, both drawn values: the corner's fitted values move by
    the same ratios, and the part of C3 that is not the MIM (varactors, wire) stays."""
    r_ratio = params.r / old["r"]
    c_ratio = params.c1 / old["c1"]
    load = params.c3 - old["c3"] * c_ratio
    return replace(params, r=new["r"] * r_ratio, c1=new["c1"] * c_ratio, c2=params.c2 / old["c2"] * new["c2"],
                   r3=new["r3"] * params.r3 / old["r3"], c3=new["c3"] * c_ratio + load)


def sweep(params):
    """(band, vtune, f_ref, kvco, bw, pm) for every band the search can pick, VTUNE end and reference end."""
    rows = []
    for band, low, high in loop.bands_in_use(params):
        for vtune in (low, high):
            if vtune is None:
                raise ValueError(f"band {band} flattens out before a frequency it can be picked for")
            for f_ref in F_REFS:
                rows.append((band, vtune, f_ref, params.kvco(band, vtune),
                             loop.bandwidth_mhz(params, band, vtune, f_ref),
                             loop.phase_margin_deg(params, band, vtune, f_ref)))
    return rows


def centre(params):
    band, vtune = loop.lock_state(params, F_CENTRE_REF)
    return (band, vtune, loop.bandwidth_mhz(params, band, vtune, F_CENTRE_REF),
            loop.phase_margin_deg(params, band, vtune, F_CENTRE_REF),
            loop.crossover_mhz(params, band, vtune, F_CENTRE_REF))


def design(corners, old, ratio, pole, target_mhz=3.1, total_c=None):
    """C1/C2 = RATIO and R3 C3 at POLE times the crossover, C1 + C2 + C3 = TOTAL_C, R set for TARGET_MHZ
    at the typical corner's centre."""
    total_c = old["c1"] + old["c2"] + old["c3"] if total_c is None else total_c
    typical = corners["tt"]

    def values(r):
        c3 = old["c3"]
        c2 = (total_c - c3) / (1 + ratio)
        return {"r": r, "c1": ratio * c2, "c2": c2, "r3": old["r3"], "c3": c3}

    def with_pole(r):
        first = values(r)
        crossover = centre(at_corner(typical, old, first))[4] * 1e6
        c3_total = 1 / (2 * np.pi * pole * crossover * first["r3"])
        load = typical.c3 - old["c3"] * typical.c1 / old["c1"]
        first["c3"] = max(c3_total - load, 0.1e-12)
        first["c2"] = (total_c - first["c3"]) / (1 + ratio)
        first["c1"] = ratio * first["c2"]
        return first

    r = brentq(lambda r: centre(at_corner(typical, old, with_pole(r)))[2] - target_mhz, 1e3, 40e3, xtol=1.0)
    return with_pole(r)


def table(corners, old, new):
    """Lines of the sweep for the design note, and the extremes."""
    lines = ["| corner | band | VTUNE (V) | fref (MHz) | Kvco (MHz/V) | bw (MHz) | pm (deg) |",
             "|---|---|---|---|---|---|---|"]
    everything = []
    for name, params in corners.items():
        moved = at_corner(params, old, new)
        for band, vtune, f_ref, kvco, bw, pm in sweep(moved):
            lines.append(f"| {name} | {band} | {vtune:.3f} | {f_ref / 1e6:.1f} | {kvco / 1e6:.1f} | {bw:.2f} | {pm:.1f} |")
            everything.append((bw, pm))
    bws, pms = np.array(everything).T
    return lines, (bws.min(), bws.max(), pms.min())


def passives_moved(typical, corner):
    """The typical fit with the filter and supply of another corner's fit: its passives alone."""
    return replace(typical, r=corner.r, c1=corner.c1, c2=corner.c2, r3=corner.r3, c3=corner.c3, vdd=corner.vdd,
                   corner=f"{corner.corner} (passives)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", help="fit.json of a model bench run at tt (default model/corners/tt.json)")
    parser.add_argument("--corners", nargs="+", default=["ss", "ff"], help="other corners from model/corners")
    parser.add_argument("--passives-only", action="store_true",
                        help="other corners move only the filter and supply of the tt fit")
    parser.add_argument("--gain", type=float, default=1.0, help="K_ss scaled by this")
    parser.add_argument("--ratio", type=float, nargs="+", default=[30.0])
    parser.add_argument("--pole", type=float, nargs="+", default=[12.0])
    parser.add_argument("--target", type=float, default=3.1)
    parser.add_argument("--total-pf", type=float, nargs="+", default=[None],
                        help="C1 + C2 + C3 in pF (default: the drawn filter's)")
    parser.add_argument("--fits", nargs="+", help="fit.json of model bench runs, one a corner, in place of model/corners")
    parser.add_argument("--table", action="store_true", help="print the sweep of the best design")
    arguments = parser.parse_args()

    if arguments.fits:
        fits = [LoopParams.from_json(path) for path in arguments.fits]
        corners = {fit.corner: replace(fit, kss_a_per_rad={v: k * arguments.gain for v, k in fit.kss_a_per_rad.items()})
                   for fit in fits}
        typical = corners["tt"]
    else:
        typical = LoopParams.from_json(arguments.fit or ROOT / "model" / "corners" / "tt.json")
        typical = replace(typical, kss_a_per_rad={v: k * arguments.gain for v, k in typical.kss_a_per_rad.items()})
        corners = {"tt": typical}
        for name in arguments.corners:
            other = LoopParams.from_json(ROOT / "model" / "corners" / f"{name}.json")
            corners[name] = passives_moved(typical, other) if arguments.passives_only else other
    old = drawn()
    print("drawn: " + ", ".join(f"{key} {value:.4g}" for key, value in old.items()))
    lines, (low, high, worst) = table(corners, old, old)
    band, vtune, bw, pm, crossover = centre(typical)
    print(f"drawn filter: centre band {band} at {vtune:.3f} V, {bw:.2f} MHz, {pm:.1f} deg; "
          f"sweep {low:.2f}-{high:.2f} MHz, pm >= {worst:.1f} deg")

    best = None
    for ratio, pole, total in ((r, p, t) for r in arguments.ratio for p in arguments.pole for t in arguments.total_pf):
        new = design(corners, old, ratio, pole, arguments.target, None if total is None else total * 1e-12)
        lines, (low, high, worst) = table(corners, old, new)
        band, vtune, bw, pm, crossover = centre(at_corner(typical, old, new))
        print(f"C1/C2 {ratio:4.0f}, pole {pole:4.1f}x: R {new['r'] / 1e3:.2f}k C1 {new['c1'] * 1e12:.1f}p "
              f"C2 {new['c2'] * 1e12:.2f}p R3 {new['r3'] / 1e3:.2f}k C3 {new['c3'] * 1e12:.2f}p | centre {bw:.2f} MHz "
              f"{pm:.1f} deg | sweep {low:.2f}-{high:.2f} MHz, pm >= {worst:.1f} | area {area_um2(new):.0f} um2")
        if best is None or worst > best[0]:
            best = (worst, new, lines)
    if arguments.table:
        print("\n".join(best[2]))
        print(geometry(best[1]))


if __name__ == "__main__":
    sys.exit(main())
