# PFD: pulses just beyond the narrow zone come out short

An error pulse must cross the error gate, the line, the C-element and two output inverters
before it reaches the pump. A pulse only a few stage delays wide loses width in each stage, so
just beyond the narrow zone the output is shorter than the error, and the narrow zone itself is
set by the shortest pulse that the chain still carries, not by the C-element's window.

The start of the line (L0) follows the set flop's B node, one stage earlier than its end, which
follows the other flop's Q. We let that extra stage carry short pulses through the line and
trimmed it back in the narrow tap's pull-up and the C-element's reset device. The output now
equals the error plus 10 to 45 ps at every corner once the error is 30 ps past the zone edge,
and it steps from zero to 75-130 ps at the narrow edge. The model takes the measured width
against error.
