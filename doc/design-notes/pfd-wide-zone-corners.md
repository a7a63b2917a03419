# PFD: the wide zone shrank at ff

## What failed
The wide zone was four MIM-loaded inverters after the narrow tap. No bench printed either zone;
the first pfd bench runs read a wide zone of 0.563 ns at tt, 0.804 ns at ss and 0.410 ns at ff
(-27 %), so the margin over narrow + T_vco/2 + 10 ps + 0.1 ns was 0.183, 0.373 and 0.061 ns.
Slowing the error gates' pull-ups against the C-element kick (see the note on kicks on floating
dynamic nodes) lengthens the error that the C-element sees and cut the ff zone below 0.385 ns,
a margin near zero.

## Cause
The line's delay is set by inverters loaded with MIMs: the caps hardly move over corners but the
inverters' current does, so the delay follows the process like any gate delay.

## Fix
Six stages (three identical pairs) instead of four, so the zone is long enough at ff, where the
stages are fastest. It is not trimmed at one corner: the ss zone grows with it and the row has no
upper limit; the sequencer's hand-over only needs the zone to cover the SSPD's pull-in.

## Run that shows it
`signoff sim signoff/kettle.toml pfd --corner C --samples 0`, figures dz_wide_ns and
dz_wide_margin_ns at each corner (datasheet rows of the pfd bench). The planted slip
of the wide tap on the second stage (the project's wide-delay fault) fails the margin row: on a
copy at ff the wide zone read at most 0.211 ns and the margin at most -0.148 ns.
