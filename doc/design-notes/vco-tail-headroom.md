# VCO tail: mirror in triode with pfet_01v8

The first tail mirror used pfet_01v8 at L = 0.5 um. The diode needed |Vgs| = 1.51 V for 100 uA, the
tail was left with 50 mV across it, and the VCO drew 1.5 mA instead of 3.6 mA. The pfet_01v8 threshold
is high at long L (38 uA at W/L = 10/0.5 and |Vgs| = 1.2 V), while the cross-coupled pairs at 1.8 mA a
side need about 1.45 V between the tail and ground.

The mirror, the tail and the PMOS pair now use pfet_01v8_lvt (L = 0.5 um and 0.35 um) and the NMOS pair
uses nfet_01v8_lvt. The tail node sits near 1.45 V and the VCO draws 3.4-3.6 mA at tt. The mirror ratio
is 40 rather than 36, because the tail's low Vsd costs it about 10 % of its current.
