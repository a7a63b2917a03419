#!/usr/bin/env python3
"""Largest |Vgs|, |Vgd|, |Vgb| of every MOS in a deck, from its ngspice raw file."""
import re
import sys
from pathlib import Path

import numpy as np

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_01v8")
KIT_CELLS = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def read_lines(path):
    text = Path(path).read_text().lower().splitlines()
    lines = []
    for line in text:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [l.split("$")[0].strip() for l in lines if l.strip() and not l.startswith("*")]


def read_subckts(lines, subckts):
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = (words[2:], [])
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return subckts


def expand(instances, subckts, prefix, nodes, devices):
    """Append (name, d, g, s, b) with flat node names for every MOS below."""
    def flat(n):
        if n in nodes:
            return nodes[n]
        if n in ("0", "gnd"):
            return "0"
        return prefix + n
    for words in instances:
        if not words[0].startswith("x"):
            continue
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1]
        pins = args[:-1]
        if MOS_MODEL.fullmatch(model):
            devices.append((prefix + words[0], *[flat(p) for p in pins[:4]]))
        elif model in subckts:
            ports, body = subckts[model]
            inner = {p: flat(n) for p, n in zip(ports, pins)}
            expand(body, subckts, prefix + words[0] + ".", inner, devices)


def read_raw(path):
    """Binary or ascii ngspice transient raw file: dict of name -> array."""
    data = Path(path).read_bytes()
    head_end = data.index(b"Binary:\n") if b"Binary:\n" in data else data.index(b"Values:\n")
    header = data[:head_end].decode()
    nvars = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    npoints = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = []
    var_block = header.split("Variables:\n")[1].splitlines()[:nvars]
    for line in var_block:
        names.append(line.split()[1].lower())
    if b"Binary:\n" in data:
        body = np.frombuffer(data[head_end + 8:], dtype=np.float64, count=nvars * npoints)
        table = body.reshape(npoints, nvars)
    else:
        values = data[head_end + 8:].decode().split()
        numbers = [float(v) for i, v in enumerate(values) if i % (nvars + 1) != 0]
        table = np.array(numbers).reshape(npoints, nvars)
    return {n: table[:, i] for i, n in enumerate(names)}


def voltage(waves, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key in waves:
        return waves[key]
    if node in waves:
        return waves[node]
    raise KeyError(f"node {node} not saved")


def main():
    args = sys.argv[1:]
    only = None
    if args and args[0].startswith("--only="):
        only = args.pop(0).split("=", 1)[1].lower()
    if len(args) < 2:
        sys.exit("usage: sspd_stress.py [--only=INSTANCE] DECK RAW [CELLFILE ...]")
    deck, raw, cells = args[0], args[1], args[2:]
    subckts = {}
    for cell in cells:
        read_subckts(read_lines(cell), subckts)
    kit = read_lines(KIT_CELLS)
    read_subckts(kit, subckts)
    top = [l.split() for l in read_lines(deck) if l.startswith("x")]
    devices = []
    expand(top, subckts, "", {}, devices)
    if only:
        devices = [d for d in devices if d[0].startswith(only + ".")]
    if not devices:
        sys.exit("no MOS found")
    waves = read_raw(raw)
    time = waves["time"]
    worst = (0.0, "", "", 0.0)
    for name, d, g, s, b in devices:
        vg = voltage(waves, g)
        for label, other in (("gs", s), ("gd", d), ("gb", b)):
            span = np.abs(vg - voltage(waves, other)) * np.ones_like(time)
            peak = float(np.max(span))
            if peak > worst[0]:
                worst = (peak, name, label, float(time[np.argmax(span)]))
    print(f"stress_v {worst[0]:.4f} {worst[1]} v{worst[2]} at {worst[3] * 1e9:.3f} ns, devices {len(devices)}")


if __name__ == "__main__":
    main()
