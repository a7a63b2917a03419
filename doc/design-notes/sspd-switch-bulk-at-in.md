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

## What was tried
XMSW's well on the input follower's output, 0.04-0.3 V below IN: at tt and ss every junction then
stayed under 0.27 V, at ff OUT's junction still reached 0.43 V (the follower drops least at -40 C and
the switch's channel charge holds OUT about 0.12 V low). But the native follower's drop grows with
IN, and as the switch's source-to-bulk voltage it spread the on-resistance to 28 % at ss, past the
specification's 25 % (the follower headroom note). The well is back on IN, as the specification
ties it.

## Status
With the well on IN (sspd_bootsw_tb.sp after the first reference period): OUT's junction reaches
0.37 V at tt, 0.23 V at ss and 0.52 V at ff; every other junction stays under 0.27 V. Open at tt and
ff (aim 0.3 V). The held value then creeps toward IN's peaks over the 4 ns hold; in lock both holds
sit near the common mode and both inputs swing alike, so the creep is mostly common to the pair.
A well switched to the lower of IN and OUT while holding, or a smaller pedestal on OUT, would remove
it; neither is built.
