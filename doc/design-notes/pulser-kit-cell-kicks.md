# Pulser: kicks on lightly loaded kit-cell outputs at ff

## What failed
The vco bench read 2.048 V at ff (signoff sim of bfa5d0d) on the pulser's XPO, gate to drain. Its
gate PWIN, the output of the pump window's NOR, rose to 2.05 V at the end of the window and fell
to -0.16 V at its start. The pulser's other kit-cell outputs that drive one small gate overshoot
too, by less: SAMPI 1.996 V, REFD 1.990 V and REFB 1.984 V at ff, all on the sampling path.

## Cause
A NOR output that is high is held only by its two series pull-ups. When the input on the
output-side pull-up rises, that device turns off and leaves the output free, and the input's
fast edge (an inv_1 driving one gate, about 30 ps at ff) couples into it through both devices'
gate capacitance before the pull-down takes over. The same happens, mirrored, at the other
input's falling edge. With VDD at 1.89 V at ff, 90 mV of overshoot is the whole margin.

## Fix (pump window)
- PSTARTB and PEND each carry a 2 x 2 um MIM, so that their edges are no faster than the NOR's
  output.
- PEND drives the NOR's rail-side pull-up, so that its rising edge couples mainly into the
  NOR's inner node, which the other pull-up still ties to the output.
- PWINB carries a 1.5 x 1.5 um MIM. Making XPO2 an inv_4 instead took the pump's enable gate
  in ks_sscp from 1.964 to 1.985 V, so XPO2 stays an inv_2.
- The window grew from 391 to 492 ps at tt, so the two window MIMs went from 4.1 to 3.47 um,
  which gives 391 ps again. The window now opens 78 ps later after the REFCK edge, still far
  inside the hold phase. Cutting the gap MIM to pull the start back raised XW1 to
  1.963 V at ff and moved the switch-off edge by 0.5 ps, so the gap stays as it was.

Pulser deck with ks_refbuf, ks_sspd and ideal tank sines: the REFCK-to-CKB delay is 766.46 ps at
tt and 537.79 ps at ff before and after (the sampling edge does not move), and the window is
390.9 -> 391 ps at tt and 245.8 -> 258 ps at ff. The vco bench at ff (signoff sim of cc47b43,
12 minutes beside one other ngspice run) puts the pump-window devices at 1.948 V; all vco rows
except stress_vco are met. The sspd bench at tt (signoff sim of 0d9bf96, stopped after its walk)
reads t_ap 783.477 ps, switch-off 766.671 ps, track 393.848 ps and window 390.81 ps; the note on
the track length has 783.5 and 393.8 ps for the same track MIMs, so the sampler's timing has not
moved. t_pump_ps, sampling instant to window centre, is now 434.2 ps.

## Still open: the sampling path
SAMPI (1.996 V), REFD (1.990 V) and REFB (1.984 V) at ff are on the edge that sets the sampling
instant, or on its stages. Attempts, each in the pulser deck:
- XSN's inputs swapped (TEND on the rail-side pull-up): SAMPI drops under 1.985 V, but the
  sampling edge moves +5.1 ps at tt and REFD rises to 1.996 V.
- XSB an inv_4 instead of an inv_2 (more load on SAMPI): SAMPI drops under 1.985 V, but the
  sampling edge moves -3.9 ps at tt (-11.9 ps at ff).
- XIN as two devices with half the kit inv_2's pull-up (1 um hvt PMOS, 1.3 um NMOS), so that
  REFB rises slower at REFCK's falling edge, which is not the sampling edge: REFD's kick drops from
  1.991 to 1.979 V at ff and the sampling edge moves +0.2 ps at tt, but SAMPI stays at 1.997 V.
  Not run in the vco bench for lack of time, so not kept; it is the next step for REFD.
The first two move t_ap by more than the 1 ps that the sspd figures allow, so neither is kept. REFB and
REFD are kicked by REFCK's edges, which in the vco bench drive only the pulser (no PFD and no
wire on REFCK), so they are faster there than in the PLL.

The vco bench's worst device at ff is now the sampling switch's XMBN in ks_bootsw (2.017 V at
18.75 ns of the band change run). The band change deck with the pulser of b926771 reads the same
2.017 V there, so the pulser change does not cause it.

The vco bench at tt (a544799) and ss (50f93df), same circuits: stress 1.958 and 1.893 V, both in
ks_bootsw; the pulser's worst at tt is SAMPI at 1.903 V. The vco rows stay met at both corners
(vco_power, a row at tt only, prints 6.84 mW when the bench is forced to ss).
