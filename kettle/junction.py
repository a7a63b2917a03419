"""Forward bias of the junctions in a netlist: MOS drains and sources against their bulk, and kit diodes."""

import re
from typing import NamedTuple

import numpy as np

from . import netlist
from .measure import MeasureError, node_voltage

# Kit diodes whose first port is the p side; the esd diodes (ports c0 c1) are left out.
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_(pw2nd|pd2nw|ps2dn|pw2dn|ps2nw)\w*$")


class Junction(NamedTuple):
    """One pn junction, forward biased when V(anode) > V(cathode)."""
    name: str
    anode: str
    cathode: str


def junctions(text, base_dir="."):
    """Every junction under the top-level instances of TEXT, with flat node names."""
    subckts, body, globals_ = netlist._parse(netlist._statements(text, netlist.Path(base_dir), set()))
    found = []
    for tokens in body:
        _expand(tokens, "", {}, subckts, globals_, found, 0)
    return found


def _expand(tokens, prefix, nets, subckts, globals_, found, depth):
    if tokens[0][0] != "x":
        return
    name = prefix + tokens[0]
    words = [token for token in tokens[1:] if "=" not in token]
    model, nodes = words[-1], [netlist._net(node, prefix, nets, globals_) for node in words[:-1]]
    if re.match(r"sky130_fd_pr__nfet", model) and len(nodes) == 4:
        found += [Junction(f"{name}:d", nodes[3], nodes[0]), Junction(f"{name}:s", nodes[3], nodes[2])]
    elif re.match(r"sky130_fd_pr__pfet", model) and len(nodes) == 4:
        found += [Junction(f"{name}:d", nodes[0], nodes[3]), Junction(f"{name}:s", nodes[2], nodes[3])]
    elif DIODE.match(model) and len(nodes) == 2:
        found.append(Junction(name, nodes[0], nodes[1]))
    elif model in subckts and depth < netlist.MAX_DEPTH:
        ports, lines = subckts[model]
        if len(ports) != len(nodes):
            raise netlist.NetlistError(f"{name}: {model} has {len(ports)} ports, {len(nodes)} connected")
        inner = dict(zip(ports, nodes))
        for line in lines:
            _expand(line, name + ".", inner, subckts, globals_, found, depth + 1)


def worst_forward(found, waves):
    """Largest V(anode) - V(cathode) of any junction over the run: (volts, junction, time)."""
    found = list(found)
    if not found:
        raise MeasureError("no junctions")
    if "time" not in waves:
        raise MeasureError("waveforms have no time vector")
    time = np.asarray(waves["time"], dtype=float)
    worst = (-np.inf, None, None)
    for junction in found:
        bias = node_voltage(waves, junction.anode) - node_voltage(waves, junction.cathode)
        if not np.all(np.isfinite(bias)):
            raise MeasureError(f"{junction.name}: bias holds nan or inf")
        index = int(np.argmax(bias))
        if bias[index] > worst[0]:
            worst = (float(bias[index]), junction.name, float(time[index]))
    return worst
