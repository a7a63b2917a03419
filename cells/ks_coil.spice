.subckt ks_coil P N VSS
* The kit has no inductor: a pi model of a 1.5 nH top-metal spiral, ideal R, L and C.

* SERIES BRANCH
R1 P coil_p 1.85 $ half of 3.7 ohm, Q = 10 at 3.92 GHz
L1 coil_p coil_n 1.5n
R2 coil_n N 1.85 $ half of 3.7 ohm

* SHUNT BRANCHES, OXIDE AND SUBSTRATE
C1 P ox_p 40f $ oxide under one end
R3 ox_p VSS 200 $ substrate
C2 N ox_n 40f $ oxide under one end
R4 ox_n VSS 200 $ substrate
.ends ks_coil
