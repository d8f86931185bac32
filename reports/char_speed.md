# Characterization: where the time goes, what was cut, and what it cost in accuracy

Issue 15 (CI time). Measured on the 8-core build machine under `taskset` on two cores
(6,7) that other helpers' ngspice runs shared at times: seconds are indicative, transient
counts are exact.

## Profile before (main at e2ba7e3), one cell/corner on one core

flintmux_sermux_1, typ (instrumented run of `SeqCharacterizer`): **860 s**

| part | transients | s | s / transient |
|---|---|---|---|
| clock -> Y, 5 x 5 | 50 | 98 | 1.96 |
| setup/hold, 72 points (3 x 3 x 8 tables) | 730 (10.1 a point, 72 of them references) | 522 | 0.71 |
| input capacitance | 12 | 22 | 1.79 |
| leakage, 8 states | 8 | **218** | **27.3** |

flintmux_tinv_16, typ: 89 transients, 41 s (edge pairs 75 x 0.38 s, disable 10 x 0.82 s,
input capacitance 4 x 1.1 s). A combinational cell is 100-200 transients a corner.

## What was cut (nothing skipped, nothing cached: every view is still regenerated)

1. **Leakage transient** (sequential cells): the static inputs are PULSE sources with equal
   levels whose edges (every 10 ns) still set breakpoints, so the 10 us settle took 24 600
   steps of 0.4 ns. The leakage transient now puts them past its end and integrates with
   Gear (trapezoidal integration rings on capacitor currents once steps grow: the supply
   current read was then off by orders of magnitude). 27 s -> 0.25-0.9 s a state; every
   state within 0.02 % of the old value (flintmux_sermux_1 typ, all 8).
2. **Setup/hold search** reads each trial's clock-to-output delay, not only pass/fail: near
   the limit ln(d/d_ref - 1) is close to linear in the offset (slope -0.018 .. -0.025 /ps on
   sermux_1 typ), so the offset where the pushout reaches 10 % is predicted from the two
   captured trials nearest to it, and the bracket is closed by trials 1 ps either side
   (bisection only as a fallback). The far-offset reference delay is measured once per
   clock slew (it does not depend on the data slew) at the offset of the slowest data edge.
   sermux_1 typ: 730 -> 461 transients for the 72 points (24 references + 437 trials).
3. **Parallel fingers merged**: identical MOSFETs on the same four nets (the fingers of one
   wide device, each extracted separately) become one instance with m=N, which the kit
   models pass to PSP's `mult` (an exact parallel combination). flintmux_tinv_16: 62 ->
   10 devices.
4. **Longest jobs first** (clocked cells before combinational ones), so two workers finish
   together instead of one serialiser trailing alone.
5. Not kept: removing the static-input breakpoints from the timing transients made them
   cheaper but moved energy-table entries by up to 0.027 pJ (they depend on the step
   pattern); reverted.

## Accuracy: regenerated against the committed tables (before they were replaced)

`python -m flintmux.char.compare --new /tmp/new --ref <e2ba7e3 cells/ and lib/> --common`
on all 14 cells x 3 corners (the regeneration also added the 0.3 pF x drive load column and
the new attributes; `--common` judges every place both sets have). Tolerances are in the
tool's docstring.

| quantity | values | max difference | failing |
|---|---|---|---|
| delays, transitions | 15 600 | 0.36 % (2 ps) | 0 |
| leakage | 306 | 0.09 % | 0 |
| setup/hold | 432 | 10.9 ps (2.2 %) | 3 (first point of a table, 6.2-6.5 ps, 3.1-3.3 %) |
| pin capacitances | 756 | | 3 (sermux_1 D0 typ) |
| internal energy | 6 744 | | 3 |

The failing ones, explained:
- setup at the first point of a table ((0,0) of setup_rising D0, three corner/cell pairs):
  the old reference for that point was taken only 662 ps from the clock edge, not yet
  settled (120.0 ps against 118.9 ps further out); the limit sits where the pushout
  changes ~2 %/ps, so 1 % of reference moves it ~5 ps. Now every point of a clock slew
  uses the reference of the slowest data edge (2.7 ns out).
- sermux_1 D0 rise capacitance (typ): the other inputs' states put one latch in hold and
  the input charge depends on which state the DC operating point lands in; that changed
  with the order of the runs before it. Not an accuracy change of the method.
- three energy entries of tinv_16 / tbuf_16 (fast slew, large load): the old and the new
  values are both outliers (e.g. tinv_16 slow rise_power row 0: 0.085 0.087 0.088
  **0.135** 0.090 old, 0.085 0.087 0.088 **0.055** 0.091 **-0.039** new). Cause found: the
  static-current correction sampled the supply and load currents at single time points, and
  trapezoidal ringing made those samples 15-28 uA off, times windows of 5-13 ns. Fixed after
  this comparison (mean current over the last 5 % of the window): the same row now reads
  0.065 0.067 0.068 0.067 0.070 0.070. The committed Liberty is regenerated with the fix.

## Cost now (full regeneration, 14 cells x 3 corners, `taskset -c 6,7`, 2 workers)

1734 s wall, 3438 s of worker time; transients per cell and corner: tinv/tbuf 106,
mux2ti/mux2tg 192-198, sermux 544-577. Per cell (3 corners, worker seconds, shared cores):
tinv/tbuf 51-109, muxes 92-164, sermux_1 1069, sermux_2 1222. The two serialisers are two
thirds of the characterization.

Cost model for the library: ~100 s of worker time per combinational cell and ~1150 s per
clocked cell (3 corners), i.e. ~50 s and ~575 s of wall time on 2 cores.

## CI time on 2 cores: not measured cleanly this session

`CI=true taskset -c 6,7 bash .ci/run` on a clean clone of f2b4548 shared cores 6-7 with other
helpers' ORFS and ngspice runs (seen on the same cores: openroad global_route, bench ngspice).
It was stopped after 37 min: 76 tests done, the block flow alone had taken over 20 min
(test_runtime failed for that reason), and the background characterization had finished 40 of
its 42 jobs (4137 worker-seconds, against 3438 when it ran without the test suite beside it).
No whole-CI figure replaces the 2998 s in reports/ci_time.toml.

What the figures above say about the goal: the characterization alone is 3438 worker-seconds,
i.e. ~29 min of two cores, two thirds of it the two serialisers; beside the rest of the suite
(~22 min of mostly single-process checks before the Liberty tests, stop 10) the 2-core CI cannot
reach 30 min at this cost. With ~100 worker-s per combinational cell and ~1150 per clocked cell,
a finished library of ~31 combinational and ~4 clocked cells needs ~7700 worker-s (~64 min of
two cores) of characterization alone: the 45-min budget is not met either.

Next cuts, in order of yield (not done here):
1. the setup/hold search still takes ~5.4 trials a point plus references; with the pushout
   curve of the neighbouring point as the prior, two trials 1 ps either side of the prediction
   would close most points (~3 a point: the serialisers' constraint time halves again);
2. the clock-to-output and setup/hold transients run with one step limit over the whole window,
   preamble included (the preamble is ~1/3 of each window and needs no fine steps);
3. input-capacitance transients use 2 ps steps over 2.3 ns windows (12-24 transients a cell,
   5-20 % of a combinational cell): the charge needs far fewer.

## Later runs (less load on the shared cores)

- Final code, 14 cells x 3 corners (before the serialisers and muxes were redesigned on main):
  **986 s wall, 1932 worker-seconds** on 2 workers. Per cell (3 corners): tinv/tbuf 23-46 s,
  muxes 80-113 s, sermux_1 595 s, sermux_2 596 s (174-240 s a job, 544-577 transients).
  Before this work, stop 10 measured sermux_1 typ alone on one core at 333 s (~800
  transients) and the whole library at 2774 s wall inside the CI.
- The redesigned serialisers (main, 8bb0300): 499-516 transients a job, 233-465 s a job on the
  shared cores (~990 worker-s a cell); delay chains 2-9 s a job.

Cost model from these: ~60 worker-s per combinational cell, ~600-1000 per clocked cell (3
corners). A 35-cell library with 6 clocked cells: ~1800 + ~6000 worker-s, ~65 min of two
cores for characterization alone; the clocked cells are what must get cheaper (see "Next cuts").

## Issue 15 follow-up (citime): the active input driver and what it costs

The characterization now drives the switching pin through the kit buf_1's output stage (README,
"Input waveform"). Measured alone on cores 6,7: the whole library 1280 s wall, 2534 worker-s
(serialisers 230-321 s a job, 64 % of it). Against the ideal-ramp code of a8a31ca: see
reports/ci_time.md (same machine, same way). Cuts made with it, each compared with
`python -m flintmux.char.compare` before the library was regenerated: capacitance
transients at 10 ps steps (capacitances within 0.36 %), setup/hold searched in pin offsets and
seeded from the other latch's table (tables within 1.5 ps; ~360 trials a serialiser corner).
Regenerating everything after a merge:

    taskset -c 6,7 .venv/bin/python -m flintmux.char --commit   # every cell, 3 corners (~21 min on 2 cores)
    make views                                                   # datasheets from the new Liberty
    .venv/bin/python -m bench.peer_table                         # reports/peer_table.md
    .venv/bin/python -m bench.in_context                         # reports/liberty_in_context.md
    .venv/bin/python -m flintmux.verify.unmet --measure          # then update the rows it names
