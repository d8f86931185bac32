# Block `flintmux_tx4`: the 4:1 mux path through OpenROAD (issue 7)

`make block` (or `python -m flintmux.block`) runs the block from nothing. `tests/test_block.py` runs the same steps in `make check`.
Everything it writes goes under `build/block/tx4/`, and none of it is committed.
These figures come from one run on 2 cores (`taskset -c 6,7`), ORFS on ihp-sg13g2,
16 Dec 2026 (after the sermux CK-cap, NAND/NOR tbuf_16 and Liberty-convention redesigns), with the cells and Liberty in the work tree at that time.


**Update, 16 Dec 2026 20:10 (lead, integration of issues 13, 15, 16, 18, 19, 20; every cell's Liberty with
the active input driver of issue 15).** `python -m flintmux.block` on 8 shared cores: DRC 0, LVS match,
STA min period 0.669 ns typ (**2.99 Gb/s**) / 1.425 ns slow (**1.40 Gb/s**), hold +0.045 / +0.134 ns;
gate-level sims pass at 1.5 ns and at 0.702 ns (5 % above the typ limit), fail at 0.468 ns as intended.
The limits fell from 3.52 / 1.54 Gb/s because the Liberty now takes each input from the kit buf_1's
output stage (the kit's own convention), which reads every arc a few per cent slower than the ideal
ramp did; the cells did not change.

**Update, 16 Dec 2026 18:00 (issue 20: matched clock path of our delay cells, commit e4f793f).** The divider branch now
carries a `flintmux_dly4_1` (after its tbuf_4) and the final branch the tunable `flintmux_dlyt_1`, biased by the
block's `flintmux_dlybias_1` (control = port `vctrl`); `ser` is pinned on the left edge (blocks/tx4/io.tcl) for the
transmitter top. The STA takes the tunable's Liberty at each corner's trim point (`flow.CLOCK_TRIM`: typ and fast at
0.70 VDD, slow at 1.00 VDD; at 0.70 the slow tunable is ~210 ps slower than dly4 and the final stage's hold failed,
-0.135 ns). `python -m flintmux.block` on 2 cores: DRC 0, LVS match, STA typ min period 0.569 ns (**3.52 Gb/s**), hold
+0.081 ns; slow 1.298 ns (**1.54 Gb/s**, the trim point 1.00 puts the final clock ~170 ps early: reports/tx4_transmitter.md
gives the control that centres it), hold +0.146 ns; gate-level sims pass at 1.5 ns and 0.597 ns, fail at 0.398 ns.
Two bench changes came with it: the words are timed off `ck4` and `ser` is sampled at each `ck_final` edge (a fixed
phase of clk no longer fits with ~1 ns of clock path), and the delay cells run as transport delays in Icarus (it
treats a specify path delay as inertial and swallowed every clock pulse shorter than dlyt's 0.8 ns).

**Update, 16 Dec 2026 18:10 (branch tristate, issue 13: tinv_1, tinv_16, tbuf_1, tbuf_4 redrawn).**
`tests/test_block.py` on 1 core (`taskset -c 2`): 17 passed; STA min period 0.597 ns typ (3.35 Gb/s) /
0.932 ns slow (2.15 Gb/s), hold +0.113 / +0.147 ns; gate-level sim 0 bit errors at 1.5 ns and at 0.627 ns.
The clock buffer (`tbuf_4`) must keep rise and fall balanced: the first NAND/NOR tbuf_4 (A -> Y
92.5 / 109.8 ps) added its skew to the tbuf_16s' on the final branch (ck_final high 375 ps, low
293 ps at clk 0.668 ns), the STA limit fell to 0.636 ns, and the sim at 5 % above it read every D1
bit wrong (67 errors: the shortened D1 bit ended before the bench's sample point). With its
pre-driver NMOS at 0.64 um (107.0 / 106.8 ps) the figures above are back.

**Update, 16 Dec 2026 14:50 (buffered-CK serialiser, commit after 21ad2cc).** `python -m flintmux.block`:
DRC 0, LVS match, STA min period 0.597 ns typ (3.35 Gb/s) / 0.935 ns slow (2.14 Gb/s), hold +0.099 / +0.147 ns;
gate-level sim 0 bit errors at 1.5 ns and at 0.627 ns, 76 errors at 0.418 ns. Two changes made it so:
- `ser` now has an output delay of 0 against both edges of ckf (`constraint.sdc`): a bit launched at one
  ckf edge must reach the pin by the next. Without it the sweep accepted 0.466 ns, where the final
  serialiser's CK->ser (~0.25 ns into the port load) exceeds the 0.233 ns bit time; Icarus's inertial
  path delays then swallowed every output event (ser stayed X), and a bit-time sampler could not use it either.
- the exercise chain holds each vector 8 periods plus `CHAIN_SETTLE_NS` = 6 ns: the chain is a false path,
  and with the delay cells (dly8 + dly4 + dly2 ~2.2 ns) it no longer settled within 8 periods of 0.489 ns.
The figures below the table were measured before these two changes unless marked.

## What the block is

```
clk -> tbuf_4 -> divider (sg13g2_dfrbp_1, Q_N->D) -> tbuf_16 -> ck4 -> 2 x sermux_1 (first stage)
clk -> tbuf_4 -> tbuf_16 -> tbuf_16 -> replica sermux_1 (D0=1, D1=0) -> ckf -> sermux_2 (final) -> ser
d[3:0] -> 4 x sg13g2_dfrbpq_1 word registers (D1 feeders on ck4, D0 feeders on ck4n = divider Q_N)
```

- **Bit order.** `ser` carries d[0], d[1], d[2], d[3], with d[0] first. One bit lasts half a
  clk period, so bit rate = 2 / T(clk). Each word register loads half a word period
  before its serialiser latch closes. No register races the latch that captures it.
- **Matched clock path.** The final stage's clock path copies the data path cell for cell. It
  uses the same head buffer, the same driver and a replica first-stage serialiser whose Y
  follows CK. The only part that does not cancel is the divider's clk->Q. One extra
  buffer (`FINAL_EXTRA_STAGES = 1`, drive `FINAL_EXTRA_DRIVE = 16`, i.e. a `tbuf_16`) sets
  where the final clock edge falls. In STA's phase the final CK edge comes just before D0
  changes: the D1 setup, half a period, limits the rate, and the D0 hold margin does not
  depend on the period. A hold failure cannot be fixed by slowing the clock, so the stage
  is chosen to leave about 0.1 ns of hold at every corner: **+0.129 ns typ, +0.097 ns slow
  and +0.094 ns fast**.
  - With a `tbuf_4` (the old choice) the new cells gave hold -0.061 ns typ and -0.105 ns slow.
    With the tied-pin STA fix below (before the clock-sense fix) it was still -0.018 ns typ
    and -0.035 ns slow. That part is real: the tbuf_4 is too slow into the replica's 73 fF CK.
  - With no stage (`FINAL_EXTRA_STAGES = 0`) the clock comes earlier still. This is an
    estimate, not re-run after the STA fixes: a tbuf_16 into 73 fF is about 0.11 ns. The hold
    margin would grow further and the half-period D1 setup would lose the same amount,
    about 0.2 ns of period.
  - The tbuf_16 redesign made the drivers load-sensitive: 72 ps faster on the loaded ck4
    net but only 27 ps faster on the light replica branch. The branches therefore no longer
    cancel exactly, and the delay stage was re-chosen from the STA rather than computed.
- **Every row cell appears at least once.** An exercise chain is generated from `library.CELLS`:
  x_in -> tinv_1 -> tinv_4 -> tinv_16 -> tbuf_1 -> tbuf_4 -> tbuf_16 -> mux2ti_1/2/4 ->
  mux2tg_1/2/4 -> sermux_1 -> sermux_2 -> x_out. Tri-state enables are tied to their
  enabling level through kit tie cells. S and A1 go to the ports `x_S` and `x_A1`. The
  clocked cells take the chain on both D inputs. A new cell joins with no hand edits,
  and a test adds a fake cell to prove it.
- **Netlist.** The netlist is hand-instantiated and written by `flintmux/block.py`. ORFS gets it
  through `SYNTH_NETLIST_FILES`, so Yosys is skipped. Every instance is `dont_touch`.
- **Instances.** 44 instances: our cells 23 (sermux_1 x4, sermux_2 x2, tbuf_4 x3,
  tbuf_16 x4, and one each of the other 10 cells); kit dfrbp_1 x1, dfrbpq_1 x4,
  tielo x12, tiehi x1.

## Results

| check | result |
|---|---|
| ORFS route | 0 DRT violations. Wirelength 1212 um, 235 vias |
| Area / utilisation | 1501 um² of standard cells, 15 % of the 100 x 100 um core. Die 150 x 150 um, because the platform's PDN ring needs a core of about 100 um or more |
| Kit DRC, `run_drc.py --no_density`, on the merged `6_final.gds` | **0** (counted from the `.lyrdb`) |
| Kit LVS, `run_lvs.py --run_mode=deep`, against `write_cdl -include_fillers` plus kit CDL plus our hand CDLs | **match**. The test also swaps the final serialiser's D0/D1 in the CDL and LVS then reports a mismatch |
| Abutment in the routed rows (counted on the previous run; not re-counted after the redesigns) | 6 of our cells sit directly against a kit logic cell, 4 against one of our cells and 26 against a kit fill cell, in both N and FS orientations. DRC is clean |
| Gate-level simulation (Icarus, routed `6_final.v`, our and the kit's Verilog, typ SDF from OpenSTA, each bench run twice: data sampled at the setup end and at the hold end of every cell's window, see below) | 64 words (256 bits) come out correct at clk 1.5 ns (1.33 Gb/s) and at 0.627 ns (3.19 Gb/s, 5 % above the typ STA limit). At 0.418 ns (30 % under the limit) 76 bit errors appear, which shows the SDF delays are really in the simulation. (A sweep before the buffered serialiser and the ser output constraint found the first errors between 0.70 and 0.65 ns.) The exercise chain gives x_out equal to the library functions for all 8 input combinations. A netlist with the final D0/D1 swapped fails |

### STA (OpenSTA, routed SPEF, our Liberty plus the kit Liberty, propagated clocks)

| corner | setup WNS at clk 1.5 ns | hold WNS | min clk period (sweep) | **max serial bit rate** |
|---|---|---|---|---|
| typ 1.20 V 25 C | +0.452 ns | +0.099 ns | 0.597 ns | **3.35 Gb/s** |
| slow 1.08 V 125 C | +0.283 ns | +0.147 ns | 0.935 ns | **2.14 Gb/s** |
| fast 1.32 V -40 C (information only; typ SPEF; before the buffered serialiser, not re-run) | +0.488 ns | +0.094 ns | 0.524 ns | 3.81 Gb/s |

- **How the sweep works.** It re-creates `clk` and bisects for the smallest period with no
  setup, hold or min-pulse-width violation. The generated clocks ck4, ck4n and ckf follow
  automatically. The `d` input budget is left out of the sweep, because it belongs to the
  chip around the block. The flow's period, 1.5 ns, is signed off at slow with about 0.1 ns
  of margin.
- **Limiting path** (the same at every corner). It runs from first stage `u_ser_b` (launched on
  ck4 rise) to the final stage's D1, captured on the falling edge of ckf: a half-period path.
  - At slow: ck4 latency 0.901 + CK->Y (fall) 0.318 must meet ckf fall latency 0.924 +
    T/2 - setup 0.354.
  - At typ: 0.576 + 0.195 against 0.586 + T/2 - 0.214.
  - The hold side is `u_ser_a` -> final D0. Its margin does not depend on the period.
- **Two STA corrections in `blocks/tx4/constraint.sdc`.** Both changed the figures.
  - *Tied pins are `set_disable_timing`.* These are the pins on the `tie*` nets: the tbuf
    enables, the replica's D0/D1 and the chain's enables. OpenSTA took the tbufs'
    three_state_disable arc (TE_B -> Y to Z, slew ~0.02 ns) as the minimum slew of a driving
    Y. The early clock at the replica (0.02 ns slew instead of 0.21 ns) came out up to
    0.085 ns off, so the min and max clocks of ckf differed by 0.13 ns.
  - *`set_sense -type clock -positive` on `u_ckrep/Y`.* The replica's Liberty arcs are
    non-unate (rising_edge and falling_edge, both senses). OpenSTA therefore also timed ckf's
    fall from a clk *rise* (shown as `^ clk` at T/2), an edge that does not exist, and this
    cost 0.025 ns of D1 setup at typ.
- **clk -> ser.** `ser` is left unconstrained because it feeds the line driver. Its arrival is
  0.79 to 1.57 ns after a clk edge at typ (the min and max of `find_timing_paths`), and 1.27 to 2.06 ns at slow.

## Runtime (2 cores)

| step | s |
|---|---|
| ORFS, netlist -> `6_final.gds` | 84-123 |
| kit DRC (`--mp=2`) | 81 |
| kit LVS (deep) | 9 |
| STA typ + slow (with sweep), 3 gate-level sims (x2 window ends) | < 2 |
| **`pytest tests/test_block.py`, all 17 tests** | **184 (3 min 4 s); fixture total 175 s** |

The fixture prints its stage times (tests/conftest.py); no test judges them since issue 29's CI-time review: a wall-clock limit on a test fails on a loaded machine and tests no figure (`test_runtime`, 20 min, was removed here and in tests/test_transmitter.py, whose 20 min limit failed at 1416 s on 2 cores beside the background checks).

## Flow settings and the ORFS traps found (`blocks/tx4/`)

- `POST_SYNTH_TCL` connects VDD/VSS with the platform's patterns before `set_dont_touch`.
  Later `global_connect` calls skip dont_touch instances (ODB-0383), which would have left
  every cell unpowered.
- TritonCTS cannot touch dont_touch sinks (ODB-0370), and it would re-buffer the matched
  path anyway. `PRE_CTS_TCL` marks the hand-built clock nets (`clk`, `ck*`) as special so
  CTS skips them, and `POST_CTS_TCL` turns them back into ordinary routed nets. Defining
  ck4 on the driver output instead of the divider's Q crashed CTS with signal 11. The input
  delay of `d` therefore uses `-reference_pin u_word0/CLK`.
- The replica serialiser's Y is declared as a generated clock (`ckf`), because STA does not
  carry clocks through clock-to-Y arcs.
- `SKIP_INCREMENTAL_REPAIR=1`: the repair after global routing failed trying to buffer an
  input port (RSZ-3009).
- `FILL_CELLS` is set to fill cells only, following FLOW_NOTES.
- `PLACE_DENSITY 0.70` packs the cells, so our cells really abut kit cells.
  `DONT_BUFFER_PORTS=1`, `GPL_TIMING_DRIVEN=0`.
- **Why STA and the gate-level simulation disagreed, and the fix** (`flow.py`: `_window_skew`,
  `edge_iopaths`).
  - *Timing checks.* Icarus ignores SDF TIMINGCHECKs ("TIMINGCHECK not supported"), and the
    Verilog models capture D exactly at the CK edge. Our sermux's window is not at the edge:
    setup about 0.2 ns, hold about -0.1 ns, because the latch closes before the CK pin's
    edge. So the plain simulation sampled |hold| later than STA does, and data that STA
    rightly passed (changing just before the CK edge) was captured wrong. That was the 68
    bit errors seen at the typ limit with `FINAL_EXTRA_STAGES = 0`. It also had no setup
    time at all, so it still passed about 30 % under the STA limit, and
    `test_gate_level_sim_sees_timing` would have failed.
  - *The window fix.* Each bench now runs twice. The SDF handed to Icarus adds +setup
    (setup run) or -hold (hold run, negative holds only) to the INTERCONNECT into every
    checked data pin, per data transition. The model then samples at CK - setup or at
    CK + hold: the two ends of the window STA checks. This is IEEE 1364's delayed-data
    treatment of negative timing checks. A pin with a check and no INTERCONNECT is an error.
  - *Edges on IOPATHs.* OpenSTA writes a serialiser's two CK->Y arcs as two plain
    `(IOPATH CK Y ...)`. Icarus puts a plain IOPATH on every CK->Y specify path, so the
    second line (the falling-edge delay) overwrote the first, an error of 12-20 ps at typ.
    The lines are now labelled `(posedge CK)` / `(negedge CK)` in the Liberty's arc order.
    A 5-line Icarus case confirmed both behaviours.
  - *Interconnect.* Interconnect delays were already in (`-ginterconnect`, SPEF-based
    INTERCONNECT of 0-9 ps) and were not the cause.
  - *No period.* An STA with no period (min_period inf) is now one FlowError in `sim_plan`,
    and `run_sim` refuses a non-finite period with a ValueError. Before, it reached the bench
    as `localparam real P = inf`.
- Icarus rounds SDF-annotated delays to whole time units. The bench, the netlist and
  copies of all cell models therefore run at `timescale 1ps/1ps`, with the SDF rewritten in
  ps and `-ginterconnect`. In ns units every delay became 0 and the simulation was
  zero-delay without any warning.
- OpenSTA 3.1 here has no `reset_path`, and `get_property` on a pin segfaulted. The script
  uses `worst_slack -max/-min`, `find_timing_paths` and `with_output_to_variable`.

## Findings about our cells, for the cell owners

- **DRC / LVS / pin access.** Nothing remains from our cells in the routed block: DRC 0, LVS
  match, no pin-access failures (0 DRT violations, no DRT-0073). An earlier version of
  `flintmux_mux2tg_1/2/4` had 4 M1.b violations *inside* each cell, at x = 3.58 / 3.43 /
  3.61 um and y = 1.05, 1.41, 1.89, 2.49 um. The standalone cell DRC showed the same
  violations, and the regenerated cells are clean.
- **LEF.** Every LEF carries its own `SITE CoreSite` definition. OpenROAD accepts it
  silently; this note is for information only.
- **Timing of `flintmux_sermux_1` / `_2` sets the block's maximum rate.**
  - *Output asymmetry.* CK->Y fall is about twice CK->Y rise at the same load (slow: 0.414 vs
    0.215 ns; typ: 0.259 vs 0.132 ns). The spread of about 0.2 ns is taken straight out of
    the half-period window.
  - *Setup on D1.* The D1 setup (falling clock) of sermux_2 is 0.287 ns at slow and 0.188 ns
    at typ. Output rise/fall balance and D1 setup are the levers for a higher rate.
  - *Clock pin load.* The CK pin is 33 fF on sermux_1, which is why ck4 needs its own
    tbuf_16 driver. Driven straight from the divider, ck4 had a 0.6 ns slew.

## Not done / open

- Only the typ corner is simulated with SDF. The slow corner is covered by STA.
- The delay stage (`FINAL_EXTRA_DRIVE = 16`) was chosen by hand from three STA runs
  (tbuf_4, none, tbuf_16). If the cells' timing changes, the STA sweep shows the effect.
  The final-stage hold margin (0.129 ns typ, 0.097 ns slow, 0.094 ns fast) is the thing to
  watch.
- No dummy load was added to equalise the two tbuf_16 drivers: ck4 carries about 0.3 pF and
  ck_a_drv about 0.02 pF. Matching them would also need the replica's output load
  (sermux_2 CK, 73 fF) to match the first stage's (a D pin, 6 fF). With only one stage of
  choice left, the rest was balanced from the STA.
- Positive holds (the kit flops, about 0.02 ns) are not moved in the simulation, because
  that would need a negative delay. That end of their window is checked leniently.
