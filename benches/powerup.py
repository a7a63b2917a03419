"""Gate stress at power-up: the supply's step with the reference running, the first reference edges
against the supply's arrival, and the VCO's first swing from its tail held off (powerup bench).

Every deck is the VCO's deck with every tank load as placed (kettle.tank.deck): the reference buffer,
the SSPD with its pump, the dividers, the output buffer and ks_bias, without the filter, the PFD and
the FLL pump. VTUNE and VCTRL sit at the filter's preset level, as PRESET holds them from reset.
"""

import sys

from kettle import jobs, lockpoint, measure, netlist, sim
from kettle import tank as vco
from kettle.stimulus import REF_EDGE, REF_PERIOD, REF_SWING

SUPPLY_RISE = 2e-9            # the supply's step, 0 to VDD
SUPPLY_REF_START = 0.1e-9     # the reference runs through the supply's step
SUPPLY_RUN = 200e-9           # ks_bias needs microseconds to start: this covers the samplers' first edges
START_REF = 2e-9              # the VCO's start: the reference from here
START_KICK = 10e-6            # A, the kick that starts the tank
START_RUN = 300e-9            # the tank grows, overshoots and is brought to its held amplitude
# The reference against the supply's arrival. A reference can start while the chip powers up, and one
# that runs through it can have its edges at any instant of its period.
# - edge decks: the reference at rest low through the supply's step, its first rise EDGE_STEP later
#   than the deck before, over one period from the step's end;
# - phase decks: the reference running from before the step, its phase swept alike over the part of
#   the period where it falls after the supply's start and before its first rise, which the edge
#   decks leave out (the rest are the edge decks' own).
# Each runs through one period after its first rise and the next rise.
EDGE_STEP = 0.25e-9
EDGE_FIRSTS = [SUPPLY_RISE + k * EDGE_STEP for k in range(int(REF_PERIOD / EDGE_STEP) + 1)]
PHASE_FIRSTS = [first for first in EDGE_FIRSTS if first > REF_PERIOD / 2 + REF_EDGE / 2]
EDGE_AFTER = REF_PERIOD + 2e-9
EDGE_RUNS = 4                 # edge and phase decks side by side, one thread each


def supply_deck(context, band, preset):
    """The supply stepped from 0 to VDD, with every control that follows it stepped alike."""
    def step(level):
        return f"pwl(0 0 {SUPPLY_RISE:.3e} {level:.4f})"
    bits = [step(level) if level else "0" for level in vco.bits_of(band, context.vdd)]
    body = vco.deck(context, SUPPLY_RUN, bits, step(preset), SUPPLY_REF_START, {})
    body = replaced(body, "vdd vdd 0 {vdd}", f"vdd vdd 0 {step(context.vdd)}")
    body = replaced(body, "vddvco vddvco 0 {vdd}", f"vddvco vddvco 0 {step(context.vdd)}")
    body = replaced(body, "vctrl vctrl 0 0.9", f"vctrl vctrl 0 {step(preset)}")
    return without_start(body)


def edge_deck(context, band, preset, first, running=False):
    """The supply deck with its reference's first rise after the supply's step at FIRST: at rest low
    until then, or RUNNING from before the step, its edges written out (no repeat)."""
    body = supply_deck(context, band, preset)
    source = [line for line in body.splitlines() if line.startswith("vrefsrc ")]
    if len(source) != 1:
        raise measure.MeasureError("the VCO's deck has no single reference source")
    top, half = REF_SWING / 2, REF_EDGE / 2
    edges = [(first + k * REF_PERIOD / 2, top if k % 2 == 0 else -top) for k in range(-2 if running else 0, 3)]
    if any(abs(edge) < half for edge, _ in edges):
        raise measure.MeasureError(f"a reference edge of the deck at {first:.3e} s straddles the supply's start")
    kept = [(edge, level) for edge, level in edges if edge > 0]
    points = [(0, -kept[0][1])]
    for edge, level in kept:
        points += [(edge - half, -level), (edge + half, level)]
    wave = " ".join(f"{time:.6e} {volts:g}" for time, volts in points)
    form = "running from before the supply's step" if running else "at rest low, then one period"
    body = body.replace(source[0], f"vrefsrc refsrc 0 pwl({wave}) $ {form}")
    tran = [line for line in body.splitlines() if line.startswith(".tran ")]
    step = f"{vco.STEP:.3e}"
    return body.replace(tran[0], f".tran {step} {first + EDGE_AFTER:.6e} 0 {step}")


def edge_sweep(context, band, preset):
    """The worst stress of each edge and phase deck, by the instant of its first reference rise."""
    work = jobs.Jobs(EDGE_RUNS)
    names = {}
    for kind, firsts, running in (("edge", EDGE_FIRSTS, False), ("phase", PHASE_FIRSTS, True)):
        for first in firsts:
            name = f"{kind}_{first * 1e12:.0f}ps"
            names[kind, first] = work.add(name, lambda first=first, name=name, running=running: stress_of(
                context, name, edge_deck(context, band, preset, first, running), quiet=True)[1])
    try:
        return {key: work.get(name) for key, name in names.items()}
    finally:
        work.close()


def replaced(body, line, new):
    """BODY with its one LINE (a source of the VCO's deck) replaced; a deck without it fails."""
    if body.count(line) != 1:
        raise measure.MeasureError(f"the VCO's deck has not one '{line}' source to replace")
    return body.replace(line, new)


def start_deck(context, band, preset):
    """The bias on, the amplitude loop's tail gate and the VCO's soft start at VDD as the supply's rise
    leaves them (each on a capacitor to VDD), and a small kick into the tank."""
    body = vco.deck(context, START_RUN, vco.bits_of(band, context.vdd), f"{preset:.4f}", START_REF,
                    {"xvco.pbias": context.vdd, "xvco.soft": context.vdd})
    body = replaced(body, "vctrl vctrl 0 0.9", f"vctrl vctrl 0 {preset:.4f}")
    kick = [line for line in body.splitlines() if line.startswith("ikick ")]
    if len(kick) != 1:
        raise measure.MeasureError("the VCO's deck has no single kick source")
    return body.replace(kick[0], f"ikick vcop vcon pwl(0 {START_KICK:.3g} 1n 0) $ a small kick, the tank grows from it")


def without_start(body):
    """The deck without its kick (the VCO's deck of an empty start has no initial values): every node
    from the supply's 0."""
    kick = [line for line in body.splitlines() if line.startswith("ikick ")]
    if len(kick) != 1:
        raise measure.MeasureError("the VCO's deck has no single kick source")
    return body.replace(kick[0] + "\n", "")


def stress_of(context, name, body, quiet=False):
    """The waves and the worst stress of the deck, with each block's worst printed (the worst block's
    alone if QUIET)."""
    waves = sim.run(context, name, body, klu=True)
    devices = netlist.flatten_deck(context.folder / f"{name}.sp")
    blocks = {}
    for device in devices:
        blocks.setdefault(".".join(device[0].split(".")[:2]), []).append(device)
    found = {block: measure.stress(members, waves) for block, members in blocks.items()}
    for block, worst in sorted(found.items(), key=lambda item: -item[1][0])[:1 if quiet else 8]:
        print(f"{name}: {block}: {worst[0]:.3f} V at {worst[1]} ({worst[2]}) t={worst[3]:.4g}", file=sys.stderr)
    return waves, max(found.values(), key=lambda item: item[0])


def main():
    context = sim.Context()
    point = lockpoint.of_context(context)
    band = point.band
    preset = lockpoint.preset_level(context, point)
    sim.note(f"band {band}: the logic's lock band on the committed model ({point.describe()}); preset "
             f"{preset:.4f} V")

    waves, worst = stress_of(context, "supply", supply_deck(context, band, preset))
    sim.figure("supply_stress_v", worst[0])
    print(f"supply step: stress at {worst[1]} ({worst[2]}) t={worst[3]:.4g}", file=sys.stderr)

    waves, worst = stress_of(context, "start", start_deck(context, band, preset))
    sim.figure("start_stress_v", worst[0])
    diff = waves["v(vcop)"] - waves["v(vcon)"]
    sim.figure("start_peak_v", float(abs(diff).max()))
    t = waves["time"]
    sim.figure("start_end_v", vco.amplitude(t, diff, START_RUN - 10e-9, START_RUN))
    print(f"VCO start: stress at {worst[1]} ({worst[2]}) t={worst[3]:.4g}", file=sys.stderr)

    found = edge_sweep(context, band, preset)
    for (kind, first), worst in found.items():
        print(f"{kind} deck, first rise {first * 1e9:.2f} ns: {worst[0]:.4f} V at {worst[1]} ({worst[2]}) "
              f"t={worst[3]:.4g}", file=sys.stderr)
    for kind in ("edge", "phase"):
        first, worst = max(((first, worst) for (named, first), worst in found.items() if named == kind),
                           key=lambda item: item[1][0])
        sim.figure(f"{kind}_stress_v", worst[0])
        sim.note(f"{kind} decks: worst at the first rise at {first * 1e9:.2f} ns, {worst[1]} ({worst[2]}) "
                 f"t={worst[3]:.4g}")


if __name__ == "__main__":
    sim.bench("powerup", main)
