# flintmux_dly4_1

Delay cell, 4 inverters (short input stage, long-channel inner stages), drive 1.

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A | input | 2.97 / 2.87 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "dly4": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_dlygate4sd3_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.28 x 3.78 um = 19.96 um2 (11 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 4 sg13_lv_nmos (4 gate fingers, total W 1.64 um), 4 sg13_lv_pmos (4 gate fingers, total W 2.92 um).
- Drawn by `flintmux.layout.generators.dly.dly` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_dly4_1](../../build/datasheets/flintmux_dly4_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_dly4_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> X | combinational | 793.6 / 715.6 | 91.7 / 104.0 | 1265.9 / 1162.6 |

## Power

- Leakage (mean over input states): 391.2 pW typ, 1450.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 10 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A -> X | 796.6 / 719.6 | 30.92 / 33.87 (92.8 / 101.6) | 1272.7 / 1169.6 | 14.63 / 12.73 (43.9 / 38.2) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_dly4_1 | 19.96 | A -> X | 793.6 / 715.6 | 2.97 |
| sg13g2_dlygate4sd1_1 | 14.52 | A -> X | 155.7 / 172.9 | 1.49 |
| sg13g2_dlygate4sd2_1 | 14.52 | A -> X | 209.0 / 231.1 | 1.48 |
| sg13g2_dlygate4sd3_1 | 16.33 | A -> X | 392.7 / 407.7 | 1.50 |
