# SSPD pump: headroom and gain at every temperature and supply (R5-3, RE-1 to RE-3)

## The deck
benches/pump.py (the pump bench) and its tt copy benches/blocks/sspd_sscp_charge_tb.sp: ks_bias feeding
ks_sscp's IBSS, the holds stepped 1.3 ns before a 510 ps PUMP window through a 450 ohm switch that opens
at the sampling instant, common mode 0.70 V, held differences of +/-20 mV; the charge a reference cycle
into VCTRL held at 0.38 or 0.78 V, times ks_lpf's R (its res_high_po at the deck's corner, measured in
the deck). benches/blocks/sspd_sscp_tail_tb.sp is the same with IBSS from a swept ideal source (the tail
is 1.9x IBSS in 9ba0d2d's pump), for RE-1's headroom check. The figures below come from that deck's code,
run at the corners' headers (the ones `signoff sim` writes) by a driver under build/pump, working tree.

## What was seen on 9ba0d2d's pump
Charge per held volt x R against tt (234.2 and 238.4 ps at VCTRL 0.38 and 0.78 V): ss -7.9/-3.9 %,
ff +3.0/+1.6 %, ff_hot -25.7/-22.6 %, ss_rc_low -23.6/-15.8 %, ff at 125 C and 1.89 V -18.0/-13.6 %,
ss at -40 C and 1.89 V not run (timestep), ff at -40 C and 1.71 V -5.1/-6.7 %. With the tail swept
(ideal IBSS 12-38 uA) the figure at ff_hot peaks at 175/189 ps, 0.75-0.79 of tt's at 20 uA: RE-1 stands.
At ff_hot with 32 uA of IBSS the pair has 0.35 V across it against 0.32 V of Vdsat, the down output
0.30 V (VCTRL 0.38 V less 80 mV across the w=0.5 down switch) against 0.25 V.

## What was tried (six attempts, none kept)
1. Headroom: the pair at w=9 or 12 (from 6), the n mirrors at l=0.5 (w=4 or 8, from w=4 l=1), the n
   steering switches at w=1 (from 0.5). Swept tail, the peak at ff_hot rose to 266/264 ps (pair 9, n
   mirrors 4/0.5), 291/290 (pair 12) and 316/307 (pair 9, n mirrors 8/0.5), 1.3x tt's figure: RE-1's
   headroom is there on this deck.
2. That last pump with the tail rescaled for tt's figure (w=19.2 l=2 behind a w=16 l=2 diode, 1.2x IBSS):
   on the deck -8.6 to +9.5 % over every condition (table below), swept peaks 1.19-1.26x tt at ff_hot
   and ss_rc_low. The sspd bench at ss (signoff sim, working tree, band 2 at 0.464 V) read K_ss x R
   14.50 mV/rad, plateaus 11.07 % apart and static error 7.61 ps, against 11.29, 4.38 % and 6.17 ps for
   9ba0d2d's pump on the same bench (run by hand with only ks_sscp swapped): the deck predicted a ratio
   of 1.04-1.11 for K_ss x R at ss, the bench gave 1.28. Failed.
3. The pair kept at w=6 (the hold unchanged), n mirrors w=8 l=0.5, n switches w=1, tail w=11.2: on the deck
   -7.6 to +10.4 %, swept peak at ff_hot 1.11-1.17x tt, at ss_rc_low 1.08-1.14x. sspd bench at ss (by
   hand, same way): K_ss x R 13.78, plateaus 9.94 % apart, static error 6.84 ps; the deck predicted 1.06x
   for K_ss. Failed (K_ss x R at the ceiling, plateau at the limit).
4. As 3 with the n mirrors at w=8 l=1: deck -7.9 to +8.8 %; sspd bench at ss: K_ss x R 13.23, plateaus
   22.7 % apart (up 12.49, down 16.16 fC), static error 7.26 ps. Failed.
5. The supply term (RE-2) with the tail at l=2 (attempt 2): at ss -40 C the figure still moves +7.7 % from
   1.71 to 1.89 V and +5.8 % at 125 C; at tt and a fixed IBSS, from 1.71 to 1.89 V the tail current rises
   5.8 %, the pair's gm 6.0 %, the up output 10.4 % and the down output 5.9 % (operating point): the p
   output mirror's Vds follows VDD and its diode's does not.
6. The servo (RE-2, RE-3) was not built. Sized on paper: a quarter-scale replica with 20 mV across it from a
   res_high_po divider (about 5 uA), its net output current against a copy of the divider current, the
   error amplifier driving the PB diode as an added current (which also clamps the tail between the IBSS
   share and the amplifier's tail). The replica's output moves only about 0.1 uA per uA of tail, so a
   residual of 1 % needs about 60 dB of loop gain: a two-stage error amplifier, not the 5-transistor
   one of the dummy follower. Not started for lack of time.

Deck figures of attempt 2 against its own tt (230.7 and 233.6 ps), VCTRL 0.38/0.78 V: ss +3.6/+2.5 %,
ff +1.3/+1.2, ff_hot -1.5/-3.9, ss_rc_low +5.5/+1.7, ss_cold -8.6/-8.4, ff_rc_high -4.5/-2.5, ss at
-40 C 1.89 V -0.9/+0.3, ss at 125 C 1.89 V +9.3/+9.5, ff at -40 C 1.71 V -5.9/-6.5, ff at 125 C 1.89 V
+5.8/+4.7.

## Cause of the failures
The deck the brief and RE-3 ask for tracks the bench for the steering change (charge per volt x R +4 %
at ss on the deck, K_ss x R +4.7 % in the sspd bench) but not for the mirrors and the pair: it
predicted 1.04-1.11, 1.06 and 0.97 where the bench gave 1.28, 1.22 and 1.17, and plateaus 8-16 % apart
where the bench gave 10-23 %. Holding the deck's inputs on the tank's sine (0.24 V peak a side at
3.92 GHz) until the sampling instant did not close the gap (attempt 2 against 9ba0d2d's pump: 1.01 and
0.95 at ss). In the bench the charge curve reaches its plateaus within 20 ps of the zero, where the held
difference is about 0.2 V, so K_ss is fitted on a curve whose shape the mirrors set; the deck's
+/-20 mV slope does not see that. A deck driven by the bench's own held waveforms (v(xsspd.hp) and hn
from a walk) would, and is the next step; after it, the headroom resize and then the servo.

## Status
Open. ks_sscp keeps 9ba0d2d's pair, mirrors and switches; only the steering change of the design note on
the steering's zero-input charge and the tail at w=14 are in. The pump bench's figures for that pump are
from `signoff sim` at tt, ss, ff and the crossings (working tree): against its tt figure (237.7 and 240.4
ps) it is -23.0/-21.6 % at ff_hot, -20.1/-15.1 % at ss_rc_low, -10.3/-9.2 % at tt, 125 C and 1.71 V,
and +7.1/+7.3 % at ss, -40 C and 1.89 V; the worst of each run (kss_r_dev_pct) is 10.3 % at tt, 7.3 %
at ss and ss_cold, 23.0 % at ff and ff_hot, 20.1 % at ss_rc_low and 11.4 % at ff_rc_high.
