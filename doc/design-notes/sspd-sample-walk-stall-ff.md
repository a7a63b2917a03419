# SSPD: a mismatch sample's walk stalls at ff

## What was seen
In the whole run of ccea269 the walk of ff sample 4 (samples' deck, band 13, 1.058 V) had used 17
CPU-minutes while the other ff samples' walks took 3-5, and ngspice's memory did not grow over 75 s,
so no time point was being stored. It runs to the walk's 45-minute time-out and that sample gives no
value; in CI it holds the faults stage back by about 40 minutes.

## Cause
Not found. The same sample's DC start and lock run finished normally. The nominal ff walk and the
nine other ff samples ran with the 1 Tohm shunt option (design note on the ff operating point), so
the stall follows this sample's mismatch draw.

## Status
Open. A shorter time-out for a sample's walk, with the stall reported as a sample without a value,
would keep CI time down, but the walk must first be made to converge at this draw.
