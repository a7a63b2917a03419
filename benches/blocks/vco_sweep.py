#!/usr/bin/env python3
"""Sweep ks_vco over band and VTUNE on the vco_tb.sp circuit and print tuning, gain and stress figures."""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"
CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
LIBRARY = Path("/opt/pdk/sky130A/libs.tech/combined")
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet_\S+", re.I)


def mos_terminals(path, prefix="", portmap=None):
    """Yield (name, d, g, s, b) for every kit MOS in a netlist, nodes named as the testbench sees them."""
    for line in Path(path).read_text().splitlines():
        match = MOS.match(line.strip())
        if not match:
            continue
        name, *nodes = (item.lower() for item in match.groups())
        if portmap is not None:
            nodes = [portmap.get(node, f"{prefix}.{node}") for node in nodes]
        yield (f"{prefix}.{name}" if prefix else name), *nodes


def stress_devices(deck_text):
    """Every MOS of the testbench and of the ks_vco instance, with its terminal nodes."""
    ports = re.search(r"^\.subckt\s+ks_vco\s+(.*)$", (CELLS / "ks_vco.spice").read_text(), re.M | re.I).group(1).split()
    inst = re.search(r"^(xvco)\s+(.*?)\s+ks_vco\s*$", deck_text, re.M | re.I)
    nets = inst.group(2).split()
    portmap = {port.lower(): net.lower() for port, net in zip(ports, nets)}
    devices = list(mos_terminals(CELLS / "ks_vco.spice", inst.group(1).lower(), portmap))
    top = [line for line in deck_text.splitlines() if not line.lower().startswith("xvco")]
    for line in top:
        match = MOS.match(line.strip())
        if match:
            name, *nodes = (item.lower() for item in match.groups())
            devices.append((name, *nodes))
    return devices


def ground(node):
    return node in ("0", "gnd")


def vec(node):
    return f"v({node})"


def corner_library(corner, mim, outdir):
    """A copy of the kit's corner section with the MIM capacitance at its high or low limit."""
    text = (LIBRARY / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {corner}\n(.*?)^\.endl {corner}", text, re.M | re.S).group(1)
    section = section.replace("parameters_cap_nom", f"parameters_cap_{mim}")
    section = re.sub(r"^\.include (\S+)", lambda match: f".include {LIBRARY / match.group(1)}", section, flags=re.M)
    path = outdir / f"{corner}_mim_{mim}.spice"
    path.write_text(section)
    return path


def build_deck(corner, points, stop_ns, step_ps, save_nodes, outdir, mim="nom"):
    supply, temp = CORNERS[corner]
    text = (HERE / "vco_tb.sp").read_text()
    text = text.replace("../../cells", str(CELLS))
    if mim == "nom":
        text = re.sub(r"(sky130\.lib\.spice)\s+\w+", rf"\1 {corner}", text)
    else:
        text = re.sub(r"^\.lib .*$", f".include {corner_library(corner, mim, outdir)}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^\.param supply=.*$", f".param supply={supply}", text, flags=re.M)
    text = "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith((".tran", ".meas", ".end")))
    lines = [text, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "save " + " ".join(vec(node) for node in save_nodes) + " i(vdd)"]
    for index, (band, vtune) in enumerate(points):
        for bit in range(4):
            lines.append(f"alter vb{bit} dc={supply if band >> bit & 1 else 0}")
        lines.append(f"alter vtune dc={vtune}")
        lines.append(f"tran {step_ps}p {stop_ns}n")
        lines.append(f"wrdata {outdir}/run{index}.txt " + " ".join(vec(node) for node in save_nodes) + " i(vdd)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(time_s, signal):
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time_s[index] - signal[index] * (time_s[index + 1] - time_s[index]) / (signal[index + 1] - signal[index])


def analyse(path, devices, t_from):
    data = np.loadtxt(path, skiprows=1)
    names = Path(path).read_text().split("\n", 1)[0].split()
    column = {name.lower(): data[:, i] for i, name in enumerate(names)}
    time_s = column["time"]
    vcop, vcon = column["v(vcop)"], column["v(vcon)"]
    diff = vcop - vcon
    rising = crossings(time_s, diff)
    late = rising[rising >= t_from]
    if len(late) < 10:
        return None
    freq = (len(late) - 1) / (late[-1] - late[0])
    window = (time_s >= late[0]) & (time_s <= late[-1])
    amp_se = (vcop[window].max() - vcop[window].min()) / 2
    amp_diff = np.abs(diff[window]).max()
    idd = -np.trapezoid(column["i(vdd)"][window], time_s[window]) / (late[-1] - late[0])
    # start-up: first rising crossing after which every cycle's peak stays within 5 % of the final peak
    peaks = np.array([np.abs(diff[(time_s >= a) & (time_s < b)]).max() for a, b in zip(rising[:-1], rising[1:])])
    final = peaks[-10:].mean()
    settled = np.where(np.abs(peaks - final) > 0.05 * final)[0]
    t_start = rising[settled[-1] + 1] if len(settled) else rising[0]
    worst = (0.0, "")
    for name, d, g, s, b in devices:
        volt = {node: (np.zeros_like(time_s) if ground(node) else column[vec(node)]) for node in (d, g, s, b)}
        for label, other in (("gs", s), ("gd", d), ("gb", b)):
            peak = np.abs(volt[g] - volt[other]).max()
            if peak > worst[0]:
                worst = (peak, f"{name} v{label}")
    return dict(f=freq, amp_se=amp_se, amp_diff=amp_diff, idd=idd, t_start=t_start, stress=worst,
                cm=vcop[window].mean())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--mim", choices=("nom", "high", "low"), default="nom", help="MIM capacitance corner")
    parser.add_argument("--bands", default="0-15")
    parser.add_argument("--vtune", default="0.35,0.85,1.35")
    parser.add_argument("--stop-ns", type=float, default=20)
    parser.add_argument("--from-ns", type=float, default=8)
    parser.add_argument("--step-ps", type=float, default=5)
    parser.add_argument("--run-dir", default="/tmp/ks_vco/sweep")
    args = parser.parse_args()

    bands = []
    for item in args.bands.split(","):
        first, _, last = item.partition("-")
        bands += range(int(first), int(last or first) + 1)
    vtunes = [float(v) for v in args.vtune.split(",")]
    points = [(band, vtune) for band in bands for vtune in vtunes]
    outdir = Path(args.run_dir) / (args.corner if args.mim == "nom" else f"{args.corner}_mim_{args.mim}")
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    tb_text = (HERE / "vco_tb.sp").read_text()
    devices = stress_devices(tb_text)
    nodes = sorted({node for _, *terms in devices for node in terms if not ground(node)} | {"vcop", "vcon"})
    deck = outdir / "sweep.sp"
    deck.write_text(build_deck(args.corner, points, args.stop_ns, args.step_ps, nodes, outdir, args.mim))
    start = time.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=outdir, capture_output=True, text=True)
    elapsed = time.time() - start
    if result.returncode != 0:
        sys.exit(result.stdout[-3000:] + result.stderr[-3000:])

    table = {}
    print(f"corner {args.corner}, MIM {args.mim}: {len(points)} points, {elapsed:.1f} s, {elapsed / len(points):.2f} s a point")
    print("band vtune  f_GHz  amp_se  amp_diff  cm   idd_mA  t_start_ns  stress_V (device)")
    for index, (band, vtune) in enumerate(points):
        figures = analyse(outdir / f"run{index}.txt", devices, args.from_ns * 1e-9)
        if figures is None:
            print(f"{band:4d} {vtune:5.2f}  no oscillation")
            continue
        table[band, vtune] = figures["f"]
        print(f"{band:4d} {vtune:5.2f} {figures['f'] / 1e9:7.4f} {figures['amp_se']:6.3f} {figures['amp_diff']:8.3f} "
              f"{figures['cm']:5.3f} {figures['idd'] * 1e3:6.2f} {figures['t_start'] * 1e9:8.2f}   "
              f"{figures['stress'][0]:.3f} ({figures['stress'][1]})")

    low, high = min(vtunes), max(vtunes)
    full = [band for band in bands if (band, low) in table and (band, high) in table]
    if not full:
        return
    spans = {band: table[band, high] - table[band, low] for band in full}
    print(f"reach {min(table[band, low] for band in full) / 1e9:.4f} - "
          f"{max(table[band, high] for band in full) / 1e9:.4f} GHz")
    print("span MHz: " + " ".join(f"{spans[band] / 1e6:.0f}" for band in full))
    pairs = [band for band in full if band + 1 in full]
    if pairs:
        # band + 1 sits lower: the shared range runs from the upper band's bottom to the lower band's top
        steps = [table[band, high] - table[band + 1, high] for band in pairs]
        overlaps = [((table[band + 1, high] - table[band, low]) / spans[band + 1], band) for band in pairs]
        print("step MHz: " + " ".join(f"{step / 1e6:.0f}" for step in steps))
        print("overlap %: " + " ".join(f"{value * 100:.0f}" for value, _ in overlaps))
        worst = min(overlaps)
        print(f"overlap least {worst[0] * 100:.1f} % (bands {worst[1]}/{worst[1] + 1})")
    target = 3.92e9
    for band in full:
        curve = sorted((vtune, table[band, vtune]) for vtune in vtunes if (band, vtune) in table)
        for (v0, f0), (v1, f1) in zip(curve[:-1], curve[1:]):
            if f0 <= target <= f1:
                print(f"kvco at 3.92 GHz, band {band}, VTUNE {v0 + (target - f0) / (f1 - f0) * (v1 - v0):.2f} V: "
                      f"{(f1 - f0) / (v1 - v0) / 1e6:.0f} MHz/V")

if __name__ == "__main__":
    main()
