# flintmux_mux2tg_2

2:1 multiplexer, transmission-gate style, drive 2.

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
| A0 | input | 6.12 / 6.06 |
| A1 | input | 6.41 / 6.35 |
| S | input | 6.60 / 6.34 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "mux2tg": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 600 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.28 x 3.78 um = 19.96 um2 (11 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 5 sg13_lv_nmos (6 gate fingers, total W 4.14 um), 5 sg13_lv_pmos (6 gate fingers, total W 6.00 um).
- Drawn by `flintmux.layout.generators.mux2tg.mux2tg1` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_mux2tg_2](../../build/datasheets/flintmux_mux2tg_2.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2tg_2.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 133.9 / 135.9 | 34.7 / 31.6 | 197.9 / 201.5 |
| A1 -> X | combinational | 138.3 / 132.1 | 34.8 / 31.7 | 205.7 / 194.3 |
| S -> X | combinational | 159.1 / 166.4 | 33.3 / 30.5 | 243.0 / 252.6 |

## Power

- Leakage (mean over input states): 212.5 pW typ, 1341.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 20 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A0 -> X | 153.4 / 153.4 | 10.55 / 11.17 (31.7 / 33.5) | 233.2 / 232.6 | 4.40 / 3.98 (13.2 / 12.0) |
| A1 -> X | 157.6 / 150.9 | 10.65 / 10.94 (31.9 / 32.8) | 241.3 / 227.6 | 4.79 / 4.03 (14.4 / 12.1) |
| S -> X | 176.8 / 182.0 | 11.84 / 11.69 (35.5 / 35.1) | 267.9 / 274.3 | 4.32 / 4.18 (13.0 / 12.5) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2tg_2 | 19.96 | A0 -> X | 133.9 / 135.9 | 6.12 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |

## At the natural load (100 ps slew, 20 fF = 10 fF x drive 2; typ, Liberty)

Delay = mean of A0 -> X rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2tg_2 | 19.96 | 173.0 | 3453 | 1.04 |
| sg13g2_mux2_1 | 18.14 | 183.5 | 3330 | 1.00 |
| sg13g2_mux2_2 | 19.96 | 175.0 | 3492 | 1.05 |
