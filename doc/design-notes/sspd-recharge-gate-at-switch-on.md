# SSPD sampler: recharge pmos stress at switch-on

## Cause
The recharge gate RCG is pulled down in the hold and follows the top plate through XMTOPR in the
track. In one version its pull-down was released late (NNCKB) while the plate switch closed early
(NCKB). The top plate rose with the plate while RCG was still near VSS. XMCH saw 2.14 V at tt and
2.28 V at ff in sspd_bootsw_tb.sp, and it also leaked the boost into VDD.

## Fix
The plate cannot rise before the reset goes off (NCK4), and RCG's pull-down (XMOFFR, 0.5/1) goes off
on the same NCK4. Until then the top plate is held near VDD, so XMCH sees no more than VDD. The
pull-down is weak and slow: at switch-off it must fall only after the plate reset. Worst |Vgs| on
XMCH is now 1.957 V at ff.
