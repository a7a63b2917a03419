# VCO varactor: no tuning above VTUNE = 0.9 V

The first varactor had its gate on the tank and its channel on VTUNE, with the bulk on VSS. At code 8
the frequency rose from 4.05 GHz at VTUNE = 0.1 V to 4.21 GHz at 0.85 V and then stayed flat up to 1.6 V,
so the upper half of the pumps' 0.35-1.35 V range gave no tuning. The gate sits at the tank's common mode
(0.66 V) and the source-bulk voltage equals VTUNE, so the threshold rises with VTUNE and above about 0.9 V
the channel never inverts, even at the top of the swing.

We now couple the gate through a 1.2 pF MIM and hold it at 0.65 VDD through 50 kohm res_high_po, and the
device is nfet_01v8_lvt. The same band tunes over the whole range (3.80-3.91 GHz at code 8, tt).

The curve is still compressed at the top, with about 160 MHz/V between 0.35 and 0.85 V and 50-70 MHz/V
between 0.85 and 1.35 V. The gate bias cannot go higher, because the varactor's |Vgb| is already 1.91 V
at ff (1.92 V with the MIM at its low limit). A second section held at 0.78 VDD behind a smaller coupling
MIM made the curve more even but reached |Vgb| = 2.00 V at ff, so it was not kept.
