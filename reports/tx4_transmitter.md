# The 4:1 transmitter: serialiser tree -> driver slice -> termination slice (issue 20)

Measured 16 Dec 2026 on 2 cores (`taskset -c 2,3`, shared with other helpers' runs), branch `tx`.
Nothing here is committed as layout or waveform: everything is regenerated under `build/`.

## Commands

| what | command | time (2 cores) |
|---|---|---|
| routed block (ORFS), its DRC, LVS, STA, gate-level sim | `python -m flintmux.block` | flow 149 s, DRC 155 s, LVS 22-30 s |
| transmitter top: assembly, kit DRC of the merged GDS, kit LVS of the core | `python -m flintmux.block.transmitter` | assembly 1 s, DRC 217 s, LVS 29 s |
| clock path: matched delays in place, control that centres the final stage | `python -m bench.tx_clock --periods typ=0.6,slow=1.3,fast=0.5` | < 5 s |
| PRBS7 eye at the termination (extracted) | `python -m bench.tx_eye --corners typ --rates 2 --periods 1` (one point; `--report` rewrites the .toml) | extraction ~90 s, then 5-11 min per point on one core |
| the checks in `make check` | `pytest tests/test_block.py tests/test_transmitter.py` | see "CI" |

## The block (changed for this issue)

The tx4 block (reports/block_tx4.md) is the demonstrator's logic: two first-stage `flintmux_sermux_1` on the
divided clock ck4 feed the final `flintmux_sermux_2` on the full clock; ser carries d[0], d[1], d[2], d[3]
(bit rate = 2 / T(clk)). Its clock path is now a matched pair of our delay cells:

```
clk -> tbuf_4 -> flintmux_dly4_1 (fixed) -> divider (kit dfrbp) -> tbuf_16 -> ck4 -> first stages
clk -> tbuf_4 -> flintmux_dlyt_1 (tunable; VBN/VBP from flintmux_dlybias_1, control = port vctrl)
        -> tbuf_16 -> tbuf_16 -> replica sermux_1 -> ck_final -> final sermux_2
```

Both branches carry the same ~0.75 ns element; what is left between them (the divider's clk->Q against
a tbuf_16 and the replica) is what the replica scheme already matched. The trim is one analog level
(`vctrl`, e.g. from a DAC), shared by the chain's exercise copy of dlyt. `ser` is pinned on the block's
left edge (blocks/tx4/io.tcl) for the top.

## The transmitter top (flintmux/block/transmitter.py)

```
 y
 ^   +----------------+        +--------------------+
 |   | termination    |  (mirrored: pins down)      |
 |   +----------------+        |   routed tx4 block |
 |   |  channel: DIN track, PAD strip  <-- ser ---- |  (its ser pin on the left edge)
 |   +----------------+        |   150 x 150 um     |
 |   | driver slice   | (pins up)                   |
 |   | decap          |        +--------------------+
 |+--| swing reference|
 ||  | tap            |
 |+--+----------------+
 | kit IOPadOut16mA   column 80 um wide, 214 um tall
 +---------------------------------------------------------> x
```

- The kit pad at the origin (as `flintmux.block.padstack`), the column one NW.b1 spacing beyond its
  overhang (x = 82.42 um), the block 5 um right of the column, raised so its ser pin meets the DIN
  track (block origin (167.42, 88.12) um). Top 317 x 238 um.
- Column: tap (mirrored), swing reference, decap (mirrored), driver (its pin edge up), a 14 um channel,
  the termination mirrored (its pin edge down): both slices' signal pins are Metal2 stubs at their VDD
  edge, so the channel reaches both, and each slice boundary still carries one shared strap.
- **How the nets are routed.** Straight runs drawn by the script, no router: ser -> DIN is a Metal3 track
  (0.3 um, the block pin's width) 3 um above the driver's edge, with DIN's stub extended up on Metal2
  and one Via2; PAD is a 6 um Metal3 strip across the channel with Via2 arrays onto both slices' PAD
  stubs; VBIAS is the slices' Metal4 spine continued across the channel; VDD and VSS are 5 um
  TopMetal1 bars over the column, stacked down (Via3, Via4, TopVia1 arrays) onto every Metal3 strap of
  their net, and joined to the block's TopMetal power ring (VDD by TopMetal1 onto its outer side, VSS
  by TopMetal2 over it and TopVia2 onto the inner side; which side is which net is read from the
  block's labels). Every number comes from `[transmitter]` in template/flintmux.toml or from the rules
  (flintmux.layout.tech, c4m + kit).
- **How they are checked.** Kit DRC (`run_drc.py --no_density`) on the whole top, pad included:
  **0 violations**, counted from the .lyrdb (the first run had 10 TV1.d at the bars' ends; fixed by
  running the bars past the end straps). Kit LVS (`run_lvs.py --run_mode=deep`) of the core cell
  (pad left out: it is the kit's own cell, placed for its DRC neighbourhood; the transmitter does not
  use its driver) against a CDL assembled from the block's `write_cdl -include_fillers` netlist and
  masters, the slices' hand CDLs and a core subckt written from the net list (DIN = ser), never from
  the layout: **match**. Damaged copies: the ser -> DIN wire left out, and the PAD wires left out:
  LVS **fails** on both (tests/test_transmitter.py keeps the ser one).
- Ports of the core: the block's inputs (clk, rst_n, d[3:0], vctrl, the exercise chain's x_*), the
  driver's EN0..EN7 and the termination's trim code (set by the chip's calibration), PAD, VDD, VSS.

## Clock path: matched delays and the control that centres the sampling

OpenSTA on the routed block (our Liberty, routed SPEF; fast with typ's SPEF, as the block flow does),
`python -m bench.tx_clock`. "In place" = the increment OpenSTA gives the element in the expanded clock
path (the wire into it and the cell). The block's STA takes the tunable at the Liberty point nearest
each corner's trim (typ and fast 0.70 VDD, slow 1.00 VDD; `flow.CLOCK_TRIM`). The final stage is centred
when its setup and hold slack are equal: the final clock must move later by (hold - setup) / 2, so
the tunable must change by that much; the control comes from its extracted delay-versus-control curve
(cells/flintmux_dlyt_1/figures.toml) scaled to its in-place delay.

| corner | clk period ns (Gb/s) | dly4 in place ps | dlyt in place ps (at control x VDD) | final stage setup / hold slack ns | move final clock by ps | control that centres it (x VDD) |
|---|---|---|---|---|---|---|
| typ | 0.600 (3.33) | 752 | 782 (0.70) | +0.039 / +0.081 | +21 | 0.690 |
| slow | 1.300 (1.54) | 1210 | 1044 (1.00) | +0.001 / +0.347 | +173 | 0.823 |
| fast | 0.500 (4.00) | 510 | 444 (0.70) | -0.008 / +0.140 | +74 | 0.629 |
| typ | 1.000 (2.00) | 752 | 782 (0.70) | +0.239 / +0.081 | -79 | 0.762 |
| slow | 1.500 (1.33) | 1210 | 1044 (1.00) | +0.101 / +0.347 | +123 | 0.859 |
| fast | 1.000 (2.00) | 510 | 444 (0.70) | +0.242 / +0.140 | +51 | 0.799 |

- The matched pair: dly4 752 / 1210 / 510 ps (typ / slow / fast) against dlyt 782 ps at 0.70 (typ),
  1044 ps at 1.00 (slow), 444 ps at 0.70 (fast): the fixed chain and the tunable track differently
  over corners (slow/fast 2.37 for dly4, 3.3 for dlyt at one control), which is why the trim exists.
- **Bias setting that centres the sampling**: about **0.69-0.76 VDD at typ, 0.82-0.86 VDD at slow,
  0.63-0.80 VDD at fast** (the first figure at the STA rate limit, the second at a slower clock; the
  centre depends on the period because the setup side is a half-period path and the hold side is not).
- With the final stage centred, the slow corner's limit would rise: at 1.3 ns setup + hold slack is
  0.348 ns, so centred each side has 0.174 ns, worth ~0.35 ns of period (half-period path) -> ~0.95 ns,
  ~2.1 Gb/s, **an estimate**: STA can only read the Liberty points 0.40 / 0.70 / 1.00, and signs off slow
  at 1.00 (1.298 ns, 1.54 Gb/s); typ at 0.70 is nearly centred already (0.569 ns, 3.52 Gb/s).
- **Measured in SPICE (extracted block, bench/tx_eye.py deck, block alone): the matched path does not
  pass a 1.5 GHz clock at typ.** At 3 Gb/s (clk 0.667 ns) ck_final made one transition and stopped and
  the divider never toggled: the current-starved stages of dlyt (and the 4 stages of dly4) cannot
  complete a swing within a 333 ps pulse. At 2 Gb/s typ and 1 Gb/s slow the clock passes (ck_final,
  ck4 toggle). STA cannot see this: the delay cells' Liberty has no min_pulse_width on A (a finding for
  the delay cells' owner). So the clock path, not the serialisers, sets this transmitter's rate at typ.

## PRBS7 eye at the termination (extracted)

`python -m bench.tx_eye --corners C --rates R --periods P` (and `--corners "" --report --ci typ=2,slow=1`
writes reports/tx4_transmitter.toml from the runs). The deck: Magic-extracted block (its
6_final.gds: our cells, the kit's cells, the router's wires) and slices (driver, termination, swing
reference, decap), each extracted on its own (C to ground and coupling, no series R); the top's own
wires as capacitors from the tech LEF (ser 8.1 fF, PAD 15.0 fF); 34 fF of bond pad; the driver's
50-ohm code per corner (reports/driver_impedance.toml: typ 5, slow 8 legs), termination code 7 on
both halves; the tunable's control at the value bench/tx_clock.py gives for that corner and rate
(held in 0.40..1.00); clk a square wave of period 2 UI; words of the committed PRBS7 (d[0] first)
changing half a clk period before the ck4 edge that loads them (ck4's latency from the STA); each part
on its own supply source. The eye: bench/eye.py's `analyse` at the pad (eye width at VDD/2 +- 5 % VDD)
after a whole-bit alignment by correlation; "periods 0.25" = the first 32 bits of the PRBS7 period,
"1" = all 127.

| corner | Gb/s | PRBS7 bits | control x VDD | eye width UI (ps) | eye height mV | bit errors | DDJ ps | DCD r/f ps | energy pJ/bit: all (block / driver / termination / ref+decap) | sim s |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2 | 127 | 0.76 | **0.84** (422) | 785 | 0 | 69.5 | -39.0 | **7.35** (1.07 / 2.53 / 3.74 / 0.01) | 668 |
| typ | 2 | 32 | 0.76 | 0.92 (461) | 785 | 0 | 23.7 | -15.5 | 7.31 (1.05 / 1.70 / 4.54 / 0.01) | 290 |
| typ | 2.5 | 32 | 0.72 | shut: PAD stuck | - | 10 | - | - | 5.06 (0.19 / 0.00 / 4.86 / 0.01) | 276 |
| typ | 3 | 51 | 0.70 | shut: PAD stuck | - | 20 | - | - | 4.15 (0.09 / 0.00 / 4.05 / 0.00) | 441 |
| slow | 1 | 32 | 1.00 | 0.94 (938) | 762 | 0 | 48.5 | -16.2 | 9.63 (0.85 / 2.34 / 6.43 / 0.01) | 381 |
| slow | 1.25 | 32 | 0.88 | **0.88** (700) | 762 | 0 | 86.4 | +39.7 | 7.89 (0.84 / 1.94 / 5.10 / 0.01) | 306 |
| slow | 1.5 | 32 | 0.83 | shut: PAD stuck | - | 10 | - | - | 6.26 (0.44 / 0.00 / 5.82 / 0.00) | 411 |

- **Maximum rate at eye width >= 0.7 UI: 2 Gb/s typ (full PRBS7 period), 1.25 Gb/s slow (32 bits; 1.5 Gb/s shut).**
  Goals 8 / 5 Gb/s: not met (reports/unmet.toml). At 2.5 and 3 Gb/s typ the serial path stops: PAD
  sits at 0.19 V and the driver draws nothing (the block's own supply falls to 0.1-0.2 pJ/bit: nothing
  toggles after the delay cells). A block-only run at 3 Gb/s showed why: ck_final made one transition
  and stopped, and the divider never toggled (the delay cells do not pass a 333 ps clock pulse, above).
  At 1.5 Gb/s slow the same (PAD stuck, driver 0). So the rate is set by the matched clock path's
  delay cells, below the block's STA limits (3.52 Gb/s typ, 1.54 Gb/s slow) and the serialisers' own
  eye limits (reports/eye.md).
- **Energy per bit** at 2 Gb/s typ: **7.35 pJ/bit** for the whole transmitter (goal <= 2 pJ/bit, not
  met): termination 3.74 (its static VDD / 200 ohm = 7.2 mW while both halves are on is 3.6 pJ/bit at
  2 Gb/s), driver 2.53 (into the termination), block 1.07 (clock path, serialisers, word registers,
  bias cell, the idle exercise chain). Without the termination (at the far end in a real link) the
  driver and block make 3.6 pJ/bit at 2 Gb/s; per bit it falls with the rate, since the termination's
  and the bias cell's power are static.
- The eye is taken at the pad (PAD: driver slice into the termination slice, with the bond pad): swing
  0.19..0.97 V at typ (driver code 5 into 50 ohm to mid-rail, the driver datasheet's levels).
- Run time: ~60-130 ps of circuit time per second (one core): ~5 min for 32 bits at 2 Gb/s typ, 11 min
  for a full period. The first deck stalled in the operating point (gmin stepping on the kit fill
  cells' floating metal): the fill cells' ~12 000 capacitors are dropped (nodes with no device) and
  every node gets `rshunt = 1e12`. The whole core in one Magic extraction did not finish in 120 s (the
  top cell over block and column), so the parts are extracted separately (the block in 69 s) and the
  coupling between block, slices and top wires is left out.

## CI (make check)

tests/test_transmitter.py reuses the session's tx4 flow (the `tx4` fixture moved from
tests/test_block.py to tests/conftest.py, so the block is routed once): assembly, merged DRC (pad +
core), core LVS, the schematic's provenance, the cut ser wire failing LVS, and one extracted eye point
per corner (typ 2 Gb/s and slow 1.25 Gb/s, 32 PRBS7 bits each, the two in parallel), each required to
have no bit error, width >= 0.7 UI, and width / height / energy within 0.05 UI / 10 % / 10 % of
reports/tx4_transmitter.toml (the runs are deterministic: the typ point re-ran to the same 460.9 ps,
785 mV, 7305.2 fJ/bit). On the integrated library (redrawn tri-state cells in the block, the active-driver
Liberty steering its flow) the same points read typ 0.84 UI, 767 mV, 7579 fJ/bit and slow 0.77 UI, 749 mV,
8192 fJ/bit, 0 bit errors (fresh clone, 16 Dec 20:58); the [ci] rows hold those, the sweep above is the
issue-20 branch's block.

**Cost, measured** (`taskset -c 2,3 pytest tests/test_block.py tests/test_transmitter.py`, 2 cores, the
other helpers' jobs on other cores): 25 passed in 759 s. tests/test_block.py 263 s (its flow fixture,
as before this issue); **tests/test_transmitter.py 484 s**: assembly + merged DRC + core LVS 113 s, the
cut-wire LVS 14 s, extraction of block and slices + STA latencies + the two eye points in parallel
357 s. So the transmitter adds ~8 min to `make check` on 2 cores (35-39 min before: ~43-47 min expected;
the whole CI was not re-run on a clean clone). A second, earlier run without the eye points: 155 s.

## Not done / open

- The 8:1 tree (phase 2): not started.
- The goals: 8 / 5 Gb/s at the termination and 2 pJ/bit are not met (reports/unmet.toml). The first
  lever is the clock path: the delay cells must pass the serial clock (a delay cell with more, shorter
  stages, or the matched delay placed on the divided clock), and the delay cells' Liberty should carry
  a min_pulse_width on A so that STA sees it.
- The slow max rate is measured on 32 PRBS7 bits, typ's on the full 127; the fast corner has STA and
  the centring control only, no eye.
- The centring control is computed from STA (Liberty points 0.40 / 0.70 / 1.00 VDD and the extracted
  delay curve), and the eye runs use it; no sweep of the control in SPICE was run.
- The coupling between block, slices and the top's wires is not extracted (separate extractions).
