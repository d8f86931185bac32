# Block `flintmux_tx4`: the 4:1 mux path through OpenROAD (issue 7)

`make block` (or `python -m flintmux.block`) runs the block from nothing. `tests/test_block.py` runs the same steps in `make check`.
Everything it writes goes under `build/block/tx4/`, and none of it is committed.
These figures come from one run on 2 cores (`taskset -c 0,1`), ORFS on ihp-sg13g2,
Dec 2026, with the cells and Liberty in the work tree at that time.

## What the block is

```
clk -> tbuf_4 -> divider (sg13g2_dfrbp_1, Q_N->D) -> tbuf_16 -> ck4 -> 2 x sermux_1 (first stage)
clk -> tbuf_4 -> tbuf_16 -> tbuf_4 -> replica sermux_1 (D0=1, D1=0) -> ckf -> sermux_2 (final) -> ser
d[3:0] -> 4 x sg13g2_dfrbpq_1 word registers (D1 feeders on ck4, D0 feeders on ck4n = divider Q_N)
```

- **Bit order.** `ser` carries d[0], d[1], d[2], d[3], with d[0] first. One bit lasts half a
  clk period, so bit rate = 2 / T(clk). Each word register loads half a word period
  before its serialiser latch closes. No register races the latch that captures it.
- **Matched clock path.** The final stage's clock path copies the data path cell for cell. It
  uses the same head buffer, the same driver and a replica first-stage serialiser whose Y
  follows CK. The only part that does not cancel is the divider's clk->Q. One extra
  `tbuf_4` (`FINAL_EXTRA_STAGES = 1`) centres the final clock in the half-period
  window. At typ 1.0 ns the setup and hold margins were both 0.05 ns.
- **Every row cell appears at least once.** An exercise chain is generated from `library.CELLS`:
  x_in -> tinv_1 -> tinv_4 -> tinv_16 -> tbuf_1 -> tbuf_4 -> tbuf_16 -> mux2ti_1/2/4 ->
  mux2tg_1/2/4 -> sermux_1 -> sermux_2 -> x_out. Tri-state enables are tied to their
  enabling level through kit tie cells. S and A1 go to the ports `x_S` and `x_A1`. The
  clocked cells take the chain on both D inputs. A new cell joins with no hand edits,
  and a test adds a fake cell to prove it.
- **Netlist.** The netlist is hand-instantiated and written by `flintmux/block.py`. ORFS gets it
  through `SYNTH_NETLIST_FILES`, so Yosys is skipped. Every instance is `dont_touch`.
- **Instances.** 41 logic instances: our cells 23 (sermux_1 x4, sermux_2 x2, tbuf_4 x4,
  tbuf_16 x3, and one each of the other 10 cells); kit dfrbp_1 x1, dfrbpq_1 x4,
  tielo x12, tiehi x1.

## Results

| check | result |
|---|---|
| ORFS route | 0 DRT violations. Wirelength 1675 um, 283 vias |
| Area / utilisation | 1254 um² of standard cells, 13 % of the 100 x 100 um core. Die 150 x 150 um, because the platform's PDN ring needs a core of about 100 um or more |
| Kit DRC, `run_drc.py --no_density`, on the merged `6_final.gds` | **0** (counted from the `.lyrdb`) |
| Kit LVS, `run_lvs.py --run_mode=deep`, against `write_cdl -include_fillers` plus kit CDL plus our hand CDLs | **match**. The test also swaps the final serialiser's D0/D1 in the CDL and LVS then reports a mismatch |
| Abutment in the routed rows | 6 of our cells sit directly against a kit logic cell, 4 against one of our cells and 26 against a kit fill cell, in both N and FS orientations. DRC is clean |
| Gate-level simulation (Icarus, routed `6_final.v`, our and the kit's Verilog, typ SDF from OpenSTA) | 64 words (256 bits) come out correct at clk 1.5 ns (1.33 Gb/s) and at 0.94 ns (2.13 Gb/s, 5 % above the typ STA limit). At 0.627 ns (30 % under the limit) 15 bit errors appear, which shows the SDF delays are really in the simulation. The exercise chain gives x_out equal to the library functions for all 8 input combinations. A netlist with the final D0/D1 swapped fails |

### STA (OpenSTA, routed SPEF, our Liberty plus the kit Liberty, propagated clocks)

| corner | setup WNS at clk 1.5 ns | hold WNS | min clk period (sweep) | **max serial bit rate** |
|---|---|---|---|---|
| typ 1.20 V 25 C | +0.302 ns | +0.050 ns | 0.896 ns | **2.23 Gb/s** |
| slow 1.08 V 125 C | +0.056 ns | +0.068 ns | 1.387 ns | **1.44 Gb/s** |
| fast 1.32 V -40 C (information only; typ SPEF) | +0.460 ns | +0.036 ns | 0.580 ns | 3.45 Gb/s |

- **How the sweep works.** It re-creates `clk` and bisects for the smallest period with no
  setup, hold or min-pulse-width violation. The generated clocks ck4, ck4n and ckf follow
  automatically. The `d` input budget is left out of the sweep, because it belongs to the
  chip around the block. The flow's period, 1.5 ns, is signed off at slow with about 0.1 ns
  of margin.
- **Limiting path** (the same at every corner). It runs from first stage `u_ser_b` (launched on
  ck4 rise) to the final stage's D1, captured on the falling edge of ckf: a half-period path.
  At slow: ck4 latency 0.837 + CK->Y (fall) 0.414 must meet ckf fall latency 0.846 +
  T/2 - setup 0.287. The hold side is `u_ser_a` -> final D0: CK->Y (rise) 0.215, hold -0.034,
  margin 0.068 ns.
- **clk -> ser.** `ser` is left unconstrained because it feeds the line driver. Its arrival is
  0.75 ns after a clk rise and 0.95 ns after a fall (typ), and 1.20 / 1.51 ns (slow).

## Runtime (2 cores)

| step | s |
|---|---|
| ORFS, netlist -> `6_final.gds` | 61-70 |
| kit DRC (`--mp=2`) | 59-71 (up to 175 while other jobs loaded the machine) |
| kit LVS (deep) | 6-8 |
| STA typ + slow (with sweep), 3 gate-level sims | < 2 |
| **`pytest tests/test_block.py`, all 15 tests** | **133 (2 min 13 s)** |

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
- `FINAL_EXTRA_STAGES` was tuned once, by hand, at typ. If the cells' timing changes, the
  STA sweep shows the effect, and the hold margin (0.05 ns typ, 0.036 ns fast) is the
  thing to watch.
