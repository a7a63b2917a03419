# Loop model: a full-period UP pulse at the divider release

## What failed
In the first cold start of the model's plant, VTUNE jumped from the 0.90 V preset to 1.49 V in the
first reference period after the dividers were released with FLLEN high.

## Cause
The dividers restart from the REFCK edge at which DIVRST falls, so their first DIVCK edge comes a
whole divider period later. The model's PFD set UP on that REFCK edge and held it until DIVCK, and
the FLL pump dumped 0.5 mA x 8.1 ns into the filter. In ks_pfd, RST is DIVRST, so the flops are
still held when that REFCK edge arrives and ignore it.

## Fix
The plant's PFD ignores the REFCK edge of the release period and produces nothing while the
dividers are held. The first pulse is then the true phase difference, which is the divider's start
offset (`tests/test_model.py`, test_plant_pfd_pushes_the_right_way and test_plant_locks_from_cold).
