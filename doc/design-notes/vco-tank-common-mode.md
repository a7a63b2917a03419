# VCO: tank touching ground

## Cause
With nfet_01v8_lvt in the cross-coupled NMOS pair the tank's common mode sat near 0.66 V, and the
constant-gm tail gave 1.24-1.37 V of differential peak amplitude at tt and ff, so the low side of
the swing reached 0.01-0.06 V. Held at about 1.0 V by the amplitude loop alone, the common mode fell
with the lower current (0.60 V at 4.3 mA of the bench's supply current) and the low side still
reached 0.05 V at band 0, tt.

## Fix
The NMOS pair is standard Vt (nfet_01v8, same size), which lifts the common mode by about 55 mV, and
the amplitude is held at about 0.93 V at tt. The tank's lowest point over bands 0 and 15 (tank_min_v
of the vco bench, commit 0a52df3) is 0.128 V at tt, 0.176 V at ss and 0.079 V at ff, always in
band 0.
