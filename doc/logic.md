# Control logic

The control logic (`rtl/`, top `ks_logic`) brings the PLL from power-up to sub-sampling lock and
watches it there. It picks the VCO band by counting TAP16, closes the frequency loop through the PFD
with the narrow dead zone, hands the phase to the SSPD with the wide zone, and declares lock once
the PFD has stayed silent. rst_n must stay low until the supply has settled and ks_bias has reached
its currents, because the VCO's tail waits for the bias: a search started earlier counts TAP16 from
a VCO that has not started and ends in FAIL with calfail high, where it stays until enable is
cleared. In the bias testbench (`benches/blocks/bias_tb.sp` with the sign-off corners' models,
temperatures and supplies at tt, ss and ff, run on the tree of the commit that added this paragraph)
the four currents reach 90 % of their final values 9.1-9.3 us after the start of its 10 us supply
ramp, and 2.6-3.2 us after the supply steps up in 2 ns (the same deck with its ramp shortened);
release rst_n no sooner than 10 us after the supply has settled, about three times the latter. It
runs on CKLOG (half the reference, 60-62.5 MHz) and is synthesised to sky130_fd_sc_hd (6379 um2, 753
cells of which 128 flops, at tt before placement, in `make rtl-synth` on the working tree of the
search abort over 9ba0d2d).

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | CKLOG from ks_refbuf |
| rst_n | in | asynchronous reset, released on clk inside; hold it low until the supply has settled and ks_bias has reached its currents, at least 10 us after the supply settles (see above) |
| tap16 | in | VCO / 16 from ks_div16, clocks the band counter |
| divck | in | VCO / 32, watched for activity |
| pfd_up, pfd_dn | in | PFD outputs after the dead zone, any width |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write on the clk edge with reg_we high |
| reg_rdata[7:0] | out | register read, combinational on reg_addr |
| band[3:0] | out | VCO bank code; a higher code adds capacitance and lowers the frequency |
| preset | out | ties VCTRL and C1 to VDD/2 |
| fllen | out | enables the FLL pump |
| ssen | out | enables the SSPD pump |
| dzsel | out | 0: narrow dead zone, 1: wide |
| div_rst | out | holds the dividers and clears the PFD |
| lock, calfail | out | status |

## Sequence

| State | preset | fllen | ssen | dzsel | div_rst | Leaves for |
|---|---|---|---|---|---|---|
| RESET (0) | 1 | 0 | 0 | 0 | 1 | SEARCH when enabled |
| SEARCH (1) | 1 | 0 | 0 | 0 | 0 | ACQUIRE when the search ends in tolerance; FAIL otherwise |
| ACQUIRE (2) | 0 | 1 | 0 | 0 | 2 clk at entry from SEARCH | HANDOVER after 2 quiet windows; SEARCH after 512 clk |
| HANDOVER (3) | 0 | 1 | 1 | 1 | 0 | LOCKED after 7 quiet windows; SEARCH after 256 clk |
| LOCKED (4) | 0 | 0 | 1 | 1 | 0 | ACQUIRE on a window with a PFD pulse or a silent divider, or on force acquire |
| FAIL (5) | 1 | 0 | 0 | 0 | 1 | RESET when enable is cleared |

Clearing CONTROL.enable sends every state to RESET on the next clk, with the dividers held and the
retries cleared.

The outputs are registered, so they follow the state by one clk. A time-out in ACQUIRE or HANDOVER
counts a retry and starts the search again; the fourth time-out ends in FAIL. Reaching LOCKED
clears the retry count. On loss of lock the dividers keep running, so the FLL pulls the phase
back from wherever the SSPD left it.

SEARCH first waits 64 clk (1.0-1.07 us) for the filter preset to settle, because the counts are
taken at the preset VTUNE.

### The search belongs to SEARCH

The sequencer starts the band search with a one-clk start and holds `search_run` high from then
until it takes that search's result. `search_run` is high only in SEARCH, so it falls on every way
out of SEARCH: the result taken, or enable cleared. With `search_run` low the band search aborts to
idle on the next clk: window closed, counter held cleared, step and walk count back to zero; the
band stays, because ACQUIRE and LOCKED use it while `search_run` is low. The sequencer takes done or
fail only in SEARCH with `search_run` high, and the band search gives them only while `search_run`
is high, so no search but the one this SEARCH started can end it; a start also restarts the search
from any phase, so none is dropped.

Before this (review R4-8) the search ran on through a disable with the dividers held, counting
nothing; after enable came back the new start was dropped because the old search was busy, and the
old search's fail ended a reachable reference in FAIL with calfail high. The design note
`design-notes/logic-stale-search-result.md` gives the runs.

## Band search

TAP16 runs at twice the reference, so a window of W clk holds 4W counts when the VCO is on
target. The counter is a 10-bit ripple counter clocked by TAP16. Its window is a clk-domain flop
that reaches the TAP16 domain through two flops, and the counter is cleared from the clk domain
only while that window is closed. The count is read 3 clk after the window closes, which leaves
more than two TAP16 periods and the ripple at the slowest TAP16 of any band (about 210 MHz).

- Binary search over the four bits from band 8, with windows of 16, 32, 64 and 128 clk. A bit is
  kept when the count is above the target.
- The band of the last binary step starts a walk in 128-clk windows towards the target, one band
  at a time, until the count crosses the target. The nearer of the two bands that straddle the
  target is kept. The walk stops after three bands or at the end of the bank.
- The chosen band must be within 5 counts of 512 (about 1 %, 38 MHz); otherwise the search ends
  in FAIL. A reference at 100 or 145 MHz fails here.

Each measurement also spends 5 clk (80 ns) for the band to settle, longer than the vco bench's
band_settle_ns, and 4 clk to read and decide. A search takes about 340 clk with no walk, the preset wait
included, and 137 clk more for each walk step (see the design note on the search time).

## Lock detection

Each PFD output sets a flag asynchronously, and clk clears it on the same edge on which the first
synchroniser flop samples it, so no pulse is lost. DIVCK is divided by eight and its changes are
synchronised. A window of 16 clk is quiet when it saw no PFD pulse and did see DIVCK running.
The count of quiet windows restarts when ACQUIRE releases the dividers, when HANDOVER begins and
at any window that is not quiet. HANDOVER waits for seven quiet windows (112 clk, about 1.8 us) before
lock, so the sub-sampling loop's slow tail from the hand-over's phase has died away and the phase error
at lock is close to the static error.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CONTROL | read/write | [0] enable (reset 1), [1] manual band (reset 0), [2] force acquire (write 1, reads 0) |
| 1 | STATUS | read | [2:0] state, [3] lock, [4] calfail, [6:5] retries |
| 2 | BAND | read/write | write [3:0] manual band (reset 8); read [3:0] band in use, [7:4] manual band |
| 3 | WINDOW | read | window of the last count, clk |
| 4 | COUNT_LOW | read | last count [7:0] |
| 5 | COUNT_HIGH | read | last count [9:8] |

With manual band set, SEARCH waits for the preset and goes to ACQUIRE with the written band.

## Clocks for the flow

clk is the main clock. tap16 clocks the first counter stage and the window synchroniser; the other
counter stages are clocked by the stage before them, and their value is only read once it is at
rest. divck clocks a three-stage ripple divider read the same way. pfd_up and pfd_dn reach only
the asynchronous set of one flop each. Every path from these flops into clk flops passes a two-flop
synchroniser or carries a value at rest, so the flow can treat them as false paths.

`flow/ks_logic.sdc` states this: clk at 16 ns, tap16 at 3.5 ns (285 MHz, the VCO's highest band at ff
over 16, since the search visits every band), divck at 7.0 ns, the three as asynchronous clock
groups, rst_n, pfd_up and pfd_dn as false paths, the register port and the outputs with a quarter
of the clk period outside, 0.2 ns setup and 0.05 ns hold uncertainty, and a 5 % derate early and late.

## Layout

`make flow` runs `flow/run.sh`, which takes `rtl/*.sv` through the stock OpenROAD-flow-scripts flow
for sky130hd (`flow/config.mk`: SystemVerilog through read_slang, slow ss_100C_1v60 and fast
ff_n40C_1v95 Liberty in one run, hold repaired with 0.1 ns to spare, 35 % core utilisation) in
`build/flow`, then reads its reports with the flow bench (`benches/flow.py`). In `signoff sim
signoff/kettle.toml flow --corner tt --out build/logic_work/flow` on the working tree of the search
abort over 9ba0d2d (3.7 minutes, NUM_CORES=2, with other runs on the machine; commits 1af2327 and
0ad0ff6 before it gave the same setup slack, 0.11 ns hold, 8513 um2 and 0.965 and 1.40 mW):

| Figure | Value |
|---|---|
| violations (routing DRC, antenna, slew, capacitance and fanout) | 0 |
| worst setup slack, slow and fast | 1.84 ns (tap16, its first counter stage, slow) |
| worst hold slack, slow and fast | 0.13 ns (a removal check of the synchronised reset, fast) |
| standard-cell area without fill | 8534 um2 (42 % of the core; the die is 145 um x 145 um) |
| power at the flow's default switching activity | 0.979 mW slow, 1.42 mW fast |

The power is the flow's estimate at its default activity, not a simulated one.

![ks_logic after the stock flow, drawn at commit 3b8937a, before the search abort](logic_layout.png)

`make logic-layout-plot` redraws `doc/logic_layout.png` from the flow's final picture.

## Verification

- `make logic` runs the logic bench (`signoff sim signoff/kettle.toml logic --corner tt`): the RTL
  in Icarus with cocotb around `model.plant.Plant` at each corner's fitted parameters, then the
  reset test. It prints cases, failures, calfail_flagged and reset_unknown, and lists each case
  on stderr.
- Cases: cold starts at 120, 122.5 and 125 MHz at tt, ss and ff; the divider's start offset over
  one VCO period, in eighths at tt and quarters at ss and ff; band-edge targets at tt (below); a band
  upset while locked and the recovery; the registers (status and count after lock, force acquire and
  relock, disable and enable, a manual band written and read back); reset in mid-search; CONTROL.enable
  cleared during the search (below); a manual band four steps from the target, on which every
  acquisition times out until the retries run out and calfail rises, then recovery by disable and
  enable; references at 100 and 145 MHz, which must end in calfail.
- Band-edge cases: references that put 32 x fref half way between two bands (the lowest and highest
  such inside 120-125 MHz) and at 0.2 and 0.8 of a step from one band to the next, placed at the
  model's preset VTUNE (`v_preset`, 0.604 V at tt), where the search counts. Each reads again the
  share it reached at the VTUNE of the search's last count, prints it in its outcome and the bench's
  listing, and misses if it lies more than 0.05 from the plan. Until review R4-9 the targets sat at
  VDD/2 and fell between other bands than planned (0.35-0.37, 0.07 and 0.63 of a step on the
  committed tt model), so no case tested a band edge (`design-notes/logic-band-edge-targets.md`).
- Disable cases (review R4-8): seven cold starts at tt, 122.5 MHz, each first measures an undisturbed
  search (which clk starts it, which ends it, its band), then clears CONTROL.enable for 20 clk at
  one of seven points spread evenly from the search's first clk to the clk before its result is
  taken, and sets it again. Each must be in SEARCH with its search running when enable falls, have
  the search idle with the window closed and the count at zero 3 clk later, flag no calfail, and
  end locked (judged as a cold start from the new enable) on the undisturbed search's band.
- A cold start passes when lock rises within 30 us with the phase error within 10 ps, then holds
  for 2 us with no PFD pulse and the error within 10 ps, on a band no more than two counts
  farther from the target than the nearest band.
- The reset test (`tests/logic/reset_tb.sv`) checks every output for x or z from 1 ns after reset
  is applied until 12 clk after its release, reg_rdata at all 16 addresses.
- `make rtl-synth` synthesises the logic with Yosys and fails on a latch or an unmapped cell.
- `benches/logic.py` also gives `cold_start(params, f_ref, divider_offsets)`, which the model
  bench calls for lock_time_us.

The logic bench on the working tree of the search abort over commit 9ba0d2d (`signoff sim
signoff/kettle.toml logic --corner tt --out build/logic_work/logic`, 54 s wall with other runs on the
machine) ran 39 cases with no failure against the committed corner models (`model/corners/*.json`, the
model bench's fits). Both out-of-range references ended in calfail, no output was unknown after
reset, and the worst cold start was 14.18 us (tt, 120 MHz).

| Corner | 120 MHz | 122.5 MHz | 125 MHz |
|---|---|---|---|
| tt | 14.18 us | 11.66 us | 11.68 us |
| ss | 12.16 us | 11.92 us | 11.68 us |
| ff | 8.81 us | 10.88 us | 13.36 us |

Cold-start lock times of that run, band search included, from the model with the RTL. Over the
divider's start offset at 122.5 MHz the lock time ranged from 11.40 to 11.66 us at tt, 11.92 to
12.19 us at ss and 10.88 to 11.14 us at ff. In the same run the band-edge cases reached 0.500 and
0.500 of a step (bands 7 to 8 and 5 to 6; bands 7 and 5 chosen), 0.200 (8 to 9; band 8) and 0.800
(4 to 5; band 5) at the search's VTUNE of 0.6043 V, and the seven disable cases, at clk 69, 138, 207,
275, 344, 413 and 482 after reset (the undisturbed search runs from clk 69 to 483), all locked on
band 6, the undisturbed search's, 11.62 us after the new enable (14.24 us at clk 344, where the new
search walked one band more) with calfail low. With the planted neighbour slip
(`tests/faults/logic_neighbour_inverted.patch` on a copy of the same tree, run folder
`build/logic_work/faulted`) the bench counted 17 failures of 39, the 0.2 and 0.8 band-edge cases among them.

![cold start at tt](cold_start_tt.png)

The plot shows the cold start at tt and 122.5 MHz from the logic bench run above (the committed
corner models, `signoff sim` of the working tree that became commit e611f9c), drawn by
`doc/plot_cold_start.py` from the bench's trace: the band steps of the search at the preset
VTUNE, the FLL with the narrow zone, the hand-over to the SSPD and lock.
