# Model bench: K_ss read a quarter low at the lock band's VTUNE ends

## What failed
The model bench took K_ss from the sspd bench's fit at the lock band's two VTUNE ends and read
0.90 and 0.99 uA/rad at tt (band 6 at 0.447 and 0.756 V) and 0.20-0.66 uA/rad at ss, a quarter of
the 3.08 uA/rad that the sspd bench reads at its own lock point (signoff run of c0cafa4). With those
values every bandwidth read 1.4-1.8 MHz at tt, under the specification's 2 MHz.

## Cause
Both readings start the tank from its operating point with a small kick. The VCO's amplitude loop
then takes about 50 ns to settle: in the model bench's walk at band 6, 0.447 V, the tank swung
1.60 V at 2 ns, 1.27 V at 34 ns and 0.92 V from 60 ns on, and its frequency rose from 3.842 to
3.926 GHz. The fit placed the walk's reference from a short open run over the second reference
period (9-17 ns), where the tank ran at 3.846 GHz, so the reference period was 32 / 3.846 GHz,
2 % long. Once the tank had settled the phase error moved about 170 ps a cycle instead of 4 ps
(-106, +2, +84, -91, -14, +65 ps ...), and the charge-against-error line was drawn through points
scattered over the whole sine: 0.9 uA/rad.

The sspd bench's own lock point has the same fault. Its band search reads the tank over the same
early periods: band 6 at 1.005 V runs 3.920 GHz there, and 4.033 GHz once settled. Its walk then
holds 32.94 VCO cycles a reference period, one cycle off N, and the error moves by the remaining
15 ps a cycle, so the walk looks slow and its K_ss (3.08 uA/rad, read at 57-65 ns with the swing
settled) is about right, but the lock point is not where the loop locks.

## Fix
The model bench measures K_ss itself (benches/model.py, pump_walk) with the sspd bench's tank deck
started where it runs: the amplitude loop, tail, varactor gates, bank bias and sampler inputs at
the values held in the vco bench's band change run, and the coil carrying the current of the held
swing (as the vco bench's tuning points start). The swing is then 0.93-0.99 V from the first
nanosecond. An open run gives the frequency over the second reference period (the first and second
must agree within 0.2 %), and the walk's reference runs N VCO periods less 5 ps, from -30 ps, for 12
cycles; the bench fails when the error does not move 0-10 ps a cycle.

Development run at tt (cells of c0cafa4, unchanged since; band 7 at 0.430 V, the model's lower lock
end): the error moved 5.3-9.4 ps a cycle from -29.5 to +55.0 ps, the charge rose through zero at
+10.0 ps, and K_ss read 3.58 uA/rad with the tank at 0.95 V, 4.0 times the old reading and close to
the sspd bench's 3.08 uA/rad and the first loop's 3.5 uA/rad.

In the bench K_ss is the slope at the zero of a polynomial through the walk's points within 20 ps
of it (the warm tank's last drift makes the steps uneven, 5-13 ps a cycle at tt), and a walk that
ends on one side of the zero runs again, placed so that the zero it points at falls in its middle
(at ss the first walk at 0.373 V ended at -2.1 ps with the charge still negative). Model bench
runs: 3.78 and 3.70 uA/rad at band 7, 0.430 and 0.748 V at tt (commit 37eccd9); 2.08 and 2.11
uA/rad at band 3, 0.373 and 0.757 V at ss (commit 8b578c9). At ff the warm start is lost (its own
design note).

The sspd bench (not changed here) needs the same start for its band search, lock point and walk.
