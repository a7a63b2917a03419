.subckt ks_coil P N VSS
* series branch
* 3.7 ohm in all sets Q = 2pi 3.92G x 1.5n / 3.7 = 10, split to keep the model symmetric
R1 P coil_p 1.85
L1 coil_p coil_n 1.5n
R2 coil_n N 1.85
* shunt branches, oxide C in series with substrate R
* 40 fF is a typical top-metal spiral of 1.5 nH over the substrate
* 200 ohm behind 1 kohm of oxide reactance loads each end like 5.3 kohm, so Q stays near 9.6
C1 P ox_p 40f
R3 ox_p VSS 200
C2 N ox_n 40f
R4 ox_n VSS 200
.ends ks_coil
