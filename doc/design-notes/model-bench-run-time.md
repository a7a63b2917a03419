# Model bench: run time

## What failed
The model bench took 50-60 minutes a corner (signoff run of c0cafa4: 38 minutes at tt up to its
stop in the noise sources), against 8 minutes planned in architecture rev C, section 6, and CI must
finish in about 30 minutes on 8 cores. Its VCO fit alone took 17.5 minutes at tt (80 tuning points:
16 bands at five VTUNEs), the sspd bench's band search and lock point 3 minutes, and two walks 7.5
minutes.

## Cause
The bench simulated what no figure reads: the tuning curves of the bands that the search never
picks (11 of 16), and a lock point from the sspd bench that the model does not use (the model finds
its own lock state from the tuning curves, and that lock point was wrong; see the note on K_ss).

## Fix
- VCO: the band change run (1.5 minutes, also the held state for the warm starts), then the 16
  bands at the preset VTUNE (2.1 minutes), then only the bands the search can pick at four more
  VTUNEs (20 points at tt, 3.2 minutes): 7 minutes in all at tt with the machine loaded (load
  average about 9.5 on 8 cores), against 17.5.
- No sspd band search: the lock band and VTUNE come from the model's lock state.
- The cold start with the logic runs before the noise sources.

Measured on the runs of this version (load average 8.6-9.7 on 8 cores throughout), seconds from
the start as the bench prints them:

| | tt (37eccd9) | ss (8b578c9) |
|---|---|---|
| VCO fit done | 616 | 597 |
| both K_ss walks done (aperture and open runs included) | 1541 | 1903 (one walk ran twice) |
| PFD fit done | 1953 | 2235 |
| cold start done | 1991 | 2267 |
| noise sources and jitter done (whole run) | 3048 | 2900 |

So the bench takes 48-51 minutes a corner on the loaded machine; the 20-minute target is not met.
What remains is bound by the reference period (each walk is 14 reference periods of the whole tank
with the sampler at 5 ps steps, 5-6 minutes loaded), the PFD fit (benches/pfd.py, 7 minutes, its
zone sweep alone 5.5) and the noise runs (three transients of 66-126 ns at 2.5 ps steps, 10-17
minutes loaded). The bench's `minutes` is 155, three times the tt run.

## Second round: two runs at a time, and no run the bench already has

### What failed
In the whole signoff run of aadf21d the model bench took 56 minutes at tt, 54 at ss and 50 at ff,
every ngspice run waiting for the one before (one thread); CI must finish in about 30 minutes on 8
cores, and the bench is to take at most about 25 minutes a corner on a loaded machine. At tt: band
change 3.5, tuning at the preset 4.6, tuning in use 6, switch-off and aperture 5, a 120 ns
power-up settle run 5, two open tank and walk pairs 14, pfd fit 5.5, noise runs 13 minutes.

### Cause
- Runs that need nothing from each other waited for each other: the pfd fit, the aperture and the
  settle run need no VCO fit; the noise sources at the lock point need no walk; the two walks and
  the gate and tail kick runs need nothing from each other.
- The switch-off and aperture runs measured the t_ap that the sspd bench's table holds for tt, ss
  and ff, and that its nominal run checks against its own measurement to 0.5 ps in every signoff run.

### Fix
- benches/model.py runs the bench as parts (Jobs), two at a time, each after the parts it needs;
  a part runs one ngspice at a time, so at most two run at once. First the band change beside the
  settle run, the filter, the pfd fit and the reference buffer's noise run; each tuning sweep is
  split into two ngspice sessions run side by side (each point starts from its own operating point,
  so the split changes no point); at the lock point the first open tank beside the ISF run, then the
  walks beside the gate and tail kick runs. Figures are printed under a lock as each part measures
  them.
- The settle run (sspd.Run.settle at the sspd bench's first search point, as sspd.Run ran it before
  the first open tank) is a part of its own that every walk waits for, so no two threads settle or
  write sspd.STATES; the second open tank starts after the first, which finds the band's DC start
  (sspd.GUESSES), so no two threads write that key at once.
- t_ap from sspd.SAMPLE_T_AP at tt, ss and ff; measured as before at any other corner.
- The noise runs are not shortened: with the above the bench is within its target.

### Attempt not kept: the walks without the settle run
The walks' decks start every slow node of the VCO from the vco bench's held state at the lock band
(warm_tank) and then hold the amplitude loop's two nodes at sspd.STATES until 6 ns, so the settle
run looked redundant. With STATES seeded from the held state instead (commit 1344219):

| Corner | Figure | aadf21d (settle run) | 1344219 (held state) |
|---|---|---|---|
| tt | K_ss at 0.432 / 0.751 V | 3.9006 / 3.7801 uA/rad | 3.8982 / 3.7879 uA/rad |
| tt | static offset at lock | 6.972 ps | 7.027 ps |
| tt | bw_mhz, pm_deg, jitter_ps, stress_v | 3.827-4.610, 61.78-63.13, 0.4638, 1.9032 | 3.826-4.607, 61.78-63.13, 0.4635, 1.9032 |
| ss | K_ss at 0.378 / 0.762 V | 1.9688 / 2.1262 uA/rad | 2.0079 / 2.1300 uA/rad |
| ss | static offset at lock | 1.239 ps | 1.074 ps |
| ss | bw_mhz | 2.054-2.413 | 2.094-2.447 |
| ss | pm_deg, jitter_ps | 65.14-65.46, 0.7840 | 65.09-65.42, 0.7817 |
| ss | stress_v | 1.8504 (xpfd.xl5) | 1.8111 (xsspd.xswn.xmch) |

At ss the held state is the further from where the loop settles: in the walk at band 3, 0.378 V
the tail gate starts at 0.962 V (held state) against 0.985 V (settle run) and settles at 0.997 V in
both by 60 ns; the tank swings 0.953 V against 0.903 V at 10 ns, 0.858 V in both from 100 ns. The
walk counts from about 8 ns, so K_ss reads 2 % higher and bandwidth_min moves by 2 %, and the worst
gate stress of the bench was in the settle run itself. The settle run stays.

### Runs that show it
`signoff sim signoff/kettle.toml model --corner tt --samples 0` and `--corner ss` (schematic), beside
other branches' benches (load average 5-7 on 8 cores), two ngspice runs at a time:

| Run | Wall | CPU (ngspice, logic) | Lock point reached |
|---|---|---|---|
| tt, aadf21d (whole signoff run, one thread) | 56 min | about 56 min | 14 min |
| tt, 1344219 (no settle run) | 17.6 min | 34.2 min | 7.0 min |
| ss, 1344219 (no settle run) | 16.9 min | 31.9 min | 4.9 min |
| ss, 1ec7e7c (settle run; pfd fit beside the tuning sweeps) | 18.6 min | 35.2 min | 8.7 min |
| tt, 3df8673 (settle run; pfd fit beside the first walk) | 18.6 min | 36.0 min | 5.2 min |
| ff, fdf1656 (bench as in 3df8673) | 21.4 min | 40.8 min | 7.5 min |

Parts of the tt run of 3df8673 (minutes): band change 2.2 beside settle 2.3; tuning at the preset
1.4 and 1.2 side by side, in use 1.5 and 1.5; first open tank 1.0 beside the pfd fit 4.2; walks 3.7
and 4.0 (with the second open tank 0.9) beside the ISF run 5.1; gate and tail kick runs 3.3 and 3.4
side by side. The path that sets the time is band change, tuning, the walks, the ISF run and a kick
run.

Figures of 3df8673 against the whole run of aadf21d (fit.json against model/corners/tt.json):
lock band 7 at 0.6551 V, filter, pfd zones and currents, Kvco at lock and every noise source
identical; K_ss 3.9010 and 3.7801 uA/rad (3.9006 and 3.7801), static offset 6.972 ps (6.972),
bw_mhz 3.828-4.611 (3.827-4.610), pm_deg 61.78-63.13 (61.78-63.13), lock_time_us 11.92 (11.92),
jitter_ps 0.4638 (0.4638), stress_v 1.9032 (1.9032); t_ap 783.677 ps from the table (783.677
measured). At ss (1ec7e7c; the order of parts alone differs from 3df8673) the same: K_ss 1.9688 and
2.1262 uA/rad, static offset 1.243 ps (1.239), bw_mhz 2.054-2.413, pm_deg 65.14-65.46, lock_time_us
13.23, jitter_ps 0.7840, stress_v 1.8504, all as in aadf21d.
At ff (fdf1656) the same again: K_ss 3.8223 and 3.1347 uA/rad, static offset -4.261 ps, bw_mhz
2.822-3.451, pm_deg 62.04-62.28, lock_time_us 9.165, jitter_ps 0.4838, every noise source identical;
stress_v 2.0904 V on the PFD's XA7, as in aadf21d (stress_blocks stays open on it).

