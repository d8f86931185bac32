# flintmux_mux2tg_4

2:1 multiplexer, transmission-gate style, drive 4.

## Function

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A0 | input | 7.35 / 7.23 |
| A1 | input | 7.31 / 7.20 |
| S | input | 6.60 / 6.34 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "mux2tg": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 1200 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 6.72 x 3.78 um = 25.40 um2 (14 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 5 sg13_lv_nmos (9 gate fingers, total W 6.16 um), 5 sg13_lv_pmos (9 gate fingers, total W 8.88 um).
- Drawn by `flintmux.layout.generators.mux2tg.mux2tg1` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_mux2tg_4](../../build/datasheets/flintmux_mux2tg_4.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2tg_4.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 136.1 / 140.6 | 27.6 / 26.6 | 201.0 / 207.5 |
| A1 -> X | combinational | 139.8 / 135.4 | 27.6 / 26.6 | 207.6 / 198.0 |
| S -> X | combinational | 160.2 / 168.9 | 25.6 / 25.2 | 243.8 / 255.2 |

## Power

- Leakage (mean over input states): 362.3 pW typ, 2127.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 40 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A0 -> X | 167.7 / 170.8 | 12.16 / 13.19 (36.5 / 39.6) | 252.3 / 255.2 | 4.06 / 3.55 (12.2 / 10.7) |
| A1 -> X | 170.7 / 166.6 | 12.27 / 12.89 (36.8 / 38.7) | 258.6 / 247.4 | 4.21 / 3.45 (12.6 / 10.4) |
| S -> X | 188.0 / 194.3 | 13.26 / 13.24 (39.8 / 39.7) | 283.0 / 291.5 | 4.32 / 3.72 (13.0 / 11.2) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2tg_4 | 25.40 | A0 -> X | 136.1 / 140.6 | 7.35 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |

## At the natural load (100 ps slew, 40 fF = 10 fF x drive 4; typ, Liberty)

Delay = mean of A0 -> X rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2tg_4 | 25.40 | 187.5 | 4762 | 1.13 |
| sg13g2_mux2_1 | 18.14 | 237.8 | 4315 | 1.02 |
| sg13g2_mux2_2 | 19.96 | 211.4 | 4219 | 1.00 |
