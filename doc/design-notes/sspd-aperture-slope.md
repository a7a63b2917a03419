# SSPD sampler: the sampling instant moved with the input slope

## Cause
The switch-off edge CKB came from a kit inv_4 loaded with an 18 fF damping MIM and rose over
about 135 ps, so the boosted gate fell late and slowly and the instant at which each switch
opened depended on how fast its input moved. Measured with the block tap bench at tt: t_ap was
823 ps from 0.7 V/ns ramps and 839 ps from 11 V/ns ramps, and in the sine walk the held
difference crossed zero 16 ps after REFCK + t_ap, most of the +9 ps static error.

## Fix
CKB now comes from one inverter sized as an inv_8 (two multi-finger devices) with no damping
load. In the block benches at tt the two ramp slopes then gave 788.5 and 791.5 ps (3 ps apart),
and the block walk's static error fell from 8.9 to 5.3 ps. A wider pull-down and cascode (8 um)
were tried first and removed: the extra capacitance on GATE and GATEC delayed the plate-reset
release and the gate no longer boosted. The plate reservoir XCX stays for the same reason:
without it the plate lags the input and the two slopes differ by 14 ps.
