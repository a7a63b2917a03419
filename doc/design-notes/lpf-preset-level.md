# Loop filter: the preset level put the lock on the flat top of the bands

## What failed
The band search counts TAP16 with the filter preset, and the loop then locks in the chosen band
wherever that band meets the output. With the preset at VDD/2 (0.90 V), the tt tuning curves of
the VCO with its amplitude loop (model bench run at tt on aa53140, stopped by its 30-minute limit after the vco fit; the amplitude
loop's VCO fitted at 0.35, 0.6, 0.85, 1.1 and 1.35 V) tune about 175 MHz/V up to 0.85 V and flatten above
it (band 7: 3.852, 3.895, 3.940, 3.966 and 3.974 GHz). A band is picked for outputs up to half a
step plus one count (about 31 MHz) either side of its frequency at the preset, but band 7 has only
28 MHz left above 0.90 V. The lock VTUNE over the bands in use then spans 0.70-1.60 V, past the
pumps' 1.35 V, and Kvco at the lock ends spans 18-197 MHz/V. No filter holds the bandwidth inside
2.2-4.6 MHz over an 11:1 gain.

## Cause
The preset sat at the middle of the VTUNE range, but the bands are not linear about it: the
varactor's tuning is spent below 0.85 V.

## Fix
The preset divider is now 3.0 kOhm over 1.5 kOhm (VDD/3, 0.602 V measured at tt by the model
bench's operating point), with the same 1 kOhm Thevenin resistance, so the C1 settling and the
divider current (0.40 mA while PRESET is high) hardly change. From 0.60 V the lock VTUNE over the
bands in use spans 0.42-0.77 V and Kvco 169-207 MHz/V (model, same tt tuning fit). The model
takes the preset level from the bench's measurement (`preset_ratio`). The sspd bench's lock point
search and the logic cases still count at VDD/2 and must follow.
