# VCO amplitude loop: slew, detector drift and OTA headroom

Six versions of the loop failed before the one in ks_vco; each was run on the vco bench's deck at
tt (a 60-100 ns transient with the bias, output buffer and coil, and then the whole bench).

1. **Slew.** A 10 uA OTA into the tail gate (2.7 pF of device plus a 0.8 pF filter cap) slewed at
   2.6 V/us. From power-up the tail gate starts near 0 V (no swing, so the detector reads low), the
   VCO drew 7 mA with a 1.75 V swing, and the gate needed about 300 ns to come up. Fix: the filter
   cap is gone (the tail gate's own capacitance is the dominant pole) and the OTA runs at 60 uA.
2. **Detector drift.** With 180 kohm biasing the detector's coupled gates, the followers'
   gate rectification walked the gates' mean for over 50 ns, and the amplitude with it (1.14 to
   1.07 V after the loop itself had settled). Fix: 40 kohm (4 ns with the 100 fF couplings).
3. **PMOS-input OTA, inputs near 0.45 V.** pfet_01v8 at L = 0.5 um needed |Vgs| of about 1.2 V, so the
   OTA's tail source had 0.1 V across it: the loop's gain collapsed and the amplitude crept for
   tens of ns. With lvt inputs the NMOS mirror load needed about 1 V, which left the output unable
   to reach the tail gate's operating point (1.0-1.1 V at tt): the loop railed at 0.71 V of
   amplitude in band 15.
4. **NMOS-input OTA, regular followers.** The OTA's tail had 0.13 V across it with vpk at 0.77 V.

Fix for 3 and 4: the detector bias moved to 0.61 VDD, the followers and the OTA pair are lvt
(pair 16/0.5 um), and the OTA is NMOS-input with a PMOS lvt mirror, so its output reaches
VDD - 0.2 V. Its tail then had about 0.25 V across it at tt.

5. **Replica density.** With the replica at four times the conducting follower's current density
   the held amplitude, divided by VDD, read 4.6 % low at ss (125 C) and 2.2 % high at ff (-40 C)
   against tt. At the density of one follower (2 um) the three agree within 0.4 %; the ladder's
   amplitude tap was lowered to 0.22 VDD to hold about 0.93 V at tt.
6. **Ringing at ss, -40 C, 1.71 V.** The vco bench's crossing run showed the amplitude swinging
   between 0.83 and 0.95 V with a period near 10 ns, after every start and band change. The OTA's
   inputs (0.68 V) left its tail at 0.06 V, and the loop's crossover, highest when cold, met the
   detector's and the envelope's poles. Fix: the detector bias and the amplitude tap moved up to
   0.70 and 0.92 VDD (the OTA's tail now has 0.13-0.16 V at ss, cold and 0.34 V at tt), and 2.5 pF
   on the tail gate lowers the crossover: the amplitude settles within about 40 ns of a change of
   every bank bit at ss, cold, on the bench's deck without the SSPD and divider.
