# SSPD pump: the dummy follower at the bottom of the VCTRL range

## What was seen
Outside the window the pump's outputs are steered into VDUM, which a unity-gain follower holds at VCTRL, so
that OUTP and OUTN do not move when the window opens. The follower was one five-transistor amplifier with
an nmos lvt input pair on a 40 uA tail. With PUMP low and the holds equal (DC sweep of VCTRL 0.3-1.4 V,
ks_bias for IBSS, tt, ss and ff at -40, 27 and 125 C, 1.71 V) VDUM sat 123-168 mV above VCTRL at
0.35 V and 77-121 mV above it at 0.4 V, and with 20 mV held it was up to 0.35 V off. The lock bands reach
VCTRL 0.38 V, so each window edge moved OUTN by about 0.1 V, which is charge into VCTRL.

## Cause
At VCTRL 0.35 V the nmos pair's common source sits at 10-100 mV, so the tail is deep in triode and the
follower has almost no current left to sink the pump's output current (the up and down outputs differ by
2-4 uA at the ends of the range, and the whole held difference goes to VDUM outside the window).

## Fix tried
A second follower in parallel, with a pmos input pair on its own 80 uA tail from PB, carries the bottom
of the range. The nmos follower keeps the top and now also runs at 80 uA. The devices were chosen for
headroom at the ends:
- the pmos pair is standard Vt, so its common source stays high enough to keep the input device
  saturated with its nmos load's Vgs at its drain at 0.35 V, and its loads are wide lvt nmos (low Vgs);
- the nmos pair is lvt, and its loads are wide lvt pmos (low Vsg), which keeps XMF1 saturated at 1.35 V;
- wide pairs (20 um) for gm, since what is left is the load current over the follower's 1/gm.

The same DC sweep (the deck of benches/blocks/sspd_sscp_follower_tb.sp at each corner's models and temperature):

| VCTRL | landed follower | complementary follower |
|---|---|---|
| 0.35 V, holds equal | +123 to +168 mV | +6 to +15 mV |
| 0.40 V, holds equal | +77 to +121 mV | +5 to +14 mV |
| 1.35 V, holds equal | -17 to -36 mV | -8 to -15 mV |
| 0.35-1.35 V, 20 mV held either way | up to 0.35 V | up to 20 mV |

## Attempts (five)
1. A pmos-input follower alone (design note on the steering's zero-input charge, attempt 3): 0.04-0.17 V
   at 0.4 V, 0.03-0.3 V off above 1.2 V. Not kept.
2. The pmos follower added beside the landed one at the same sizes (4 um pairs, w=8 tail): 23-78 mV off at
   0.35 V. The pmos input was lvt and its nmos loads' Vgs (0.84 V at ff, 125 C) put the input device
   in triode. Not kept.
3. Standard-Vt pmos pair and wide lvt loads on both followers, 40 uA tails: 13-22 mV over the range with
   the holds equal, 25-31 mV with 20 mV held. Kept in form.
4. 80 uA tails and 20 um pairs: 10-15 mV with the holds equal, up to 20 mV with 20 mV held; 40 um pairs
   took off only 1-3 mV more.
5. Attempt 4 on the sspd bench at ss (`signoff sim signoff/kettle.toml sspd --corner ss --samples 0`,
   working tree, band 2 at 0.464 V), with the landed enable: K_ss x R 10.06 mV/rad (below the 10.2 row,
   11.47 with the landed follower), plateaus 6.5 % apart (0.28 %), static error 5.28 ps, t_ap 104.94 ps.
   With the enable of the design note on the steering's zero-input charge beside it: 10.15 against 11.90
   mV/rad. The pump bench's stepped holds saw only 1-2 % of this (232.8 against 237.75 ps at tt). A
   likely cause, not yet shown on the waveforms: the sspd bench's holds track the tank's sine before each
   sample, so the pair saturates each cycle and the whole tail goes into VDUM, which swung -54 to +68 mV
   around VCTRL in the plateau walk of the run with both changes. Not kept.

## Effect on the pump
In the pump bench the zero-input charge at VCTRL 0.38 V fell from about 1.7 to 1.05 fC in both the real and
the ideal-edge decks, and the charge per held volt fell 1-2 % in both, because OUTP and OUTN now start
each window from VCTRL's level. With the landed enable the zero-input charge difference moved from 1.40,
1.51 and 1.35 fC to 1.25, 1.37 and 1.21 fC at tt, ss and ff (pump bench, signoff sim, working tree).
A separate bias for the pmos tail changed nothing. The followers draw 160 uA together (40 uA before).

## Status
Open. ks_sscp keeps the landed follower. The complementary follower holds VDUM within 15 mV at DC, but
costs 12-15 % of K_ss x R on the sspd bench, which the pump bench does not show. Before it is tried again
the sspd bench's loss must be traced on its waveforms (VDUM, OUTP and OUTN through the tracking and the
window), and the pump bench should track the tank's sine on the holds (its TRACK setting) so that it
sees the same; the pump's tail would then be set again for K_ss x R.
