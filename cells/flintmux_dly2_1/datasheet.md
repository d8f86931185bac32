# flintmux_dly2_1

Delay cell, 2 inverters (long-channel inner stages), drive 1.

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A | input | 11.74 / 11.04 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "dly2": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_dlygate4sd3_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 2.88 x 3.78 um = 10.89 um2 (6 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 2 sg13_lv_nmos (2 gate fingers, total W 1.04 um), 2 sg13_lv_pmos (2 gate fingers, total W 1.87 um).
- Drawn by `flintmux.layout.generators.dly.dly` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_dly2_1](../../build/datasheets/flintmux_dly2_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_dly2_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> X | combinational | 311.5 / 431.1 | 88.1 / 105.9 | 532.1 / 665.5 |

## Power

- Leakage (mean over input states): 141.4 pW typ, 807.8 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 10 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A -> X | 315.0 / 434.6 | 16.13 / 22.05 (48.4 / 66.2) | 537.1 / 672.2 | 8.55 / 9.04 (25.7 / 27.1) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_dly2_1 | 10.89 | A -> X | 311.5 / 431.1 | 11.74 |
| sg13g2_dlygate4sd1_1 | 14.52 | A -> X | 155.7 / 172.9 | 1.49 |
| sg13g2_dlygate4sd2_1 | 14.52 | A -> X | 209.0 / 231.1 | 1.48 |
| sg13g2_dlygate4sd3_1 | 16.33 | A -> X | 392.7 / 407.7 | 1.50 |
