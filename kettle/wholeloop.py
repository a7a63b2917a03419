"""The whole PLL's decks on transistors, for the loop and handover benches: the start state (filter nodes
held through the operating point, the SSPD pump's window shut, the amplitude loop at its settled state),
the nodes to save, the dead-zone PFD's pulses, the phase-error line, and t_ap."""

from . import measure, netlist, pll, sim
from .stimulus import ADC_LOAD

PRESET_ERROR = 50e-12         # the phase error aimed at, at the first sample of the sub-sampling loop
# What ks_pll's outputs drive: the ADC's clock input and the control logic's inputs
PLL_LOADS = f"""{ADC_LOAD}
Clog_ck cklog 0 5f $ logic clock input, estimate
Clog_div divck 0 5f $ logic input, estimate
Clog_tap tap16 0 5f $ logic counter input, estimate
Clog_up up 0 3f $ lock detector input, estimate
Clog_dn dn 0 3f $ lock detector input, estimate"""


def amplitude_hold(context):
    """The VCO's amplitude loop held at its settled state while the tank grows from its kick, as the sspd
    bench's tank decks start.

    From the DC operating point the tail runs at full current and the tank swings to 1.8 V before the loop
    pulls it back (2.157 V on the peak detector's follower at ff). The state is the sspd bench's settled
    one at the cold start's point of its corner (kettle.pll.SAMPLE_STATE), in the band this bench locks
    on; the loop lets go at its HOLD_UNTIL.
    """
    if context.corner not in pll.SAMPLE_STATE:
        raise measure.MeasureError(f"no settled amplitude-loop state at {context.corner} in kettle.pll")
    state = pll.SAMPLE_STATE[context.corner]
    return pll.held_at_start({f"xpll.{node}": level for node, level in state.items()}, pll.HOLD_UNTIL)


# The SSPD pump's window shut at the operating point, as the pulser leaves it between reference edges.
# Until DIVRST lets the divide-by-2 go, CK2 never clocks the pulser's flops, and the operating
# point of the closed deck left flop B's slave with NQB high and QA high, so PUMP stayed high until the
# first REFCK fall cleared QA at 47 ns: 1.74 uA of the pump's zero-input current into VCTRL at ff (its DC
# point held at the lock VTUNE), VCTRL 5-6 mV above the open-loop run's and the tank 8.9 ps ahead at the
# first counted edge (design note on the loop check's start at band 11). NQB low is the flop's state
# once CK2 runs with ARM high; the open-loop decks (SSEN low) take the same start.
WINDOW_SHUT = {"xpll.xsspd.xpul.nqb": 0.0}


def start_at(levels, until=0.0):
    """Holds each node at its level while ngspice solves the operating point and up to UNTIL, and lets go
    (at the first time step when UNTIL is 0).

    It does what .ic should do: at some corners the operating point needs source stepping, and then
    ngspice scales the .ic values down with the sources (at ff the filter started at 0.08-0.26 V).
    """
    return "\n".join(f"bstart{index} {node} 0 i = time > {until:.4e} ? 0 : v({node}) - {volts:.6f}"
                     for index, (node, volts) in enumerate(levels.items()))


def saved_nodes(context, body, measured):
    """The flattened devices of the deck BODY, and every node of them with MEASURED as ngspice save vectors."""
    devices = netlist.flatten(f'.include "{context.netlist}"\n{body}', base_dir=context.folder)
    nodes = sorted({node for device in devices for node in device[1:]} - {"0", "gnd"} | set(measured))
    return devices, [f"v({node})" for node in nodes]


def pfd_pulses(context, waves, start, stop, names=("v(up)", "v(dn)")):
    """Rising edges of the dead-zone PFD's UP and DN within START .. STOP."""
    return sum(len(measure.crossings_in(waves["time"], waves[name], context.vdd / 2, "rise", start, stop))
               for name in names)


def report(label, errors):
    """The phase error of every reference cycle on one stderr line."""
    sim.note(f"{label} phase error by cycle (ps): {' '.join(f'{e * 1e12:.1f}' for e in errors)}")


def sampler_aperture(context):
    """t_ap and the stress of its runs: the sspd bench's table at a corner that it holds (its nominal run
    fails when its own aperture run has left it), else measured as the sspd bench measures it."""
    if context.corner in pll.SAMPLE_T_AP:
        sim.note(f"t_ap from the sspd bench's table at {context.corner} (kettle.pll.SAMPLE_T_AP)")
        return pll.SAMPLE_T_AP[context.corner], (0.0, "", "", 0.0)
    run = pll.Run(context)
    t_ap, _, _ = pll.shared_aperture(context, run, False)
    return t_ap, run.worst
