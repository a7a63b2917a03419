# CI: the raw files of a whole run filled the CI machine's disk

## What was seen
The CI run of 08742e3 (the landing of "The SSPD's pump at its causes") stopped after 1325 s with exit
1: pytest and `make model-check` passed, then signoff's spec check ended in a Python traceback from
`mkdir` while it made a bench's run folder. The same commit's tree (d0d5c38's circuits) had passed
`bash .ci/run` here twice, in 40.4 and 35.7 minutes, on a clean clone.

## Cause
Every ngspice run wrote its waves to a raw file in the run folder and left it there. A whole run on a
clean clone left 11 GB under build/ (the clones of d0d5c38 and ef6601a, 11 GB each): the sspd bench's
lock, walk, plateau and spur runs at 27-67 MB a file over three corners and thirty samples, the model
bench's band change at 243 MB, the pump bench's decks. This machine's disk had room for it; the CI
machine's did not, and the first folder made after the disk filled raised the error. (The traceback's
last line, the error itself, was cut from what the CI record shows; a full disk is the cause that fits
a `mkdir` failing where it passed the run before, and the only one found.)

## Fix
`kettle/sim.py` removes each raw file as soon as it has been read (`KETTLE_KEEP_RAW=1` keeps them, to
look at waves); the loop bench's own removals went with it. `.ci/run` prints the machine's cores and
free disk first, and at the end its minutes and the size of build/.

## Test
The pfd, pump and vco benches at tt after the change leave 236 KB, 248 KB and 668 KB in their run
folders. The whole CI run of this issue prints what build/ holds at its end (README, CI time).
