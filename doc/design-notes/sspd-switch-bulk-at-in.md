# SSPD sampler: switch p-well on IN forward-biases the held side

## Cause
The specification ties XMSW's isolated p-well to IN. While holding, IN keeps swinging through the
coupling capacitor, and whenever it rises above OUT, OUT's junction to that well is forward-biased.
This is the failure of the switch well tie note, which the landed cell had avoided by tying the well
to the plate.

## Measured (sspd_bootsw_tb.sp, from the second half-period on)
| Run | largest forward bias, OUT to the IN well | held value change over the hold |
|---|---|---|
| tt, lock phase | 0.47 V | +19 mV |
| ss | 0.34 V | +2.5 mV |
| ff | 0.58 V | +29 mV |
| ff, OUT forced 0.8 V below IN at switch-on | 0.76 V (forced) | - |
| ff, source 0.74 V (IN 0.49-1.38 V) | 0.77 V | +45 mV |

Every other junction stays within 0.26 V at every corner from the second half-period on, with or
without the 50 ps clock skew. XMCH's source to the boosted well reaches 0.55 V at ff in the first
half-period after power-up.

## Fix
XMSW's isolated p-well now sits on the input follower's output SF, which follows IN 0.04-0.3 V
below it (native follower, see the follower headroom note). IN's junction to the well stays
reverse-biased, and OUT's junction forward-biases only when IN rises more than that drop above OUT.
The well's charge comes from the follower, not from IN. The specification ties the switch's bulk
to its source; the well now follows the source through the follower, a little below it, as the
landed cell's well followed it through the plate. The switch is also narrower (lvt 2/0.15),
which halves the charge it leaves on OUT at turn-off.

sspd_bootsw_tb.sp after the first reference period (largest forward bias of any junction; held
pedestal from the ron deck):

| Corner | forward bias, worst junction | pedestal on OUT |
|---|---|---|
| tt | 0.264 V (XMTOPR) | -106 mV |
| ss | 0.228 V (XMTOPR) | -93 mV |
| ff | 0.430 V (XMSW, OUT to its well) | -123 mV |

## Status
Met at tt and ss (aim 0.3 V); missed at ff, where the follower drops least (-40 C) and the pedestal
from the switch's channel charge holds OUT about 0.12 V low. A smaller pedestal (a compensating
half-size device on OUT, or a larger hold) would bring ff under 0.3 V. Not built yet.
