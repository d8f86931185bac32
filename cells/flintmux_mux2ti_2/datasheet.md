# flintmux_mux2ti_2

2:1 multiplexer, tri-state-inverter style, drive 2.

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
| A0 | input | 3.04 / 2.90 |
| A1 | input | 3.02 / 2.87 |
| S | input | 6.38 / 6.13 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "mux2ti": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 600 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 4.32 x 3.78 um = 16.33 um2 (9 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 6 sg13_lv_nmos (7 gate fingers, total W 4.48 um), 6 sg13_lv_pmos (7 gate fingers, total W 6.74 um).
- Drawn by `flintmux.layout.generators.mux2ti.mux2ti` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_mux2ti_2](../../build/datasheets/flintmux_mux2ti_2.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2ti_2.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 151.2 / 176.7 | 45.9 / 49.4 | 232.5 / 266.2 |
| A1 -> X | combinational | 149.4 / 179.7 | 45.5 / 49.5 | 229.6 / 271.2 |
| S -> X | combinational | 173.3 / 200.0 | 46.3 / 49.5 | 266.7 / 305.5 |

## Power

- Leakage (mean over input states): 233.8 pW typ, 1322.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 20 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A0 -> X | 171.4 / 196.8 | 13.72 / 11.64 (41.2 / 34.9) | 263.3 / 296.3 | 6.10 / 4.89 (18.3 / 14.7) |
| A1 -> X | 169.2 / 199.4 | 12.91 / 11.79 (38.7 / 35.4) | 259.6 / 301.3 | 6.08 / 5.22 (18.2 / 15.7) |
| S -> X | 154.3 / 172.3 | 10.62 / 11.88 (31.9 / 35.6) | 233.9 / 257.8 | 5.55 / 4.23 (16.6 / 12.7) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2ti_2 | 16.33 | A0 -> X | 151.2 / 176.7 | 3.04 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |

## At the natural load (100 ps slew, 20 fF = 10 fF x drive 2; typ, Liberty)

Delay = mean of A0 -> X rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2ti_2 | 16.33 | 200.1 | 3268 | 0.98 |
| sg13g2_mux2_1 | 18.14 | 183.5 | 3330 | 1.00 |
| sg13g2_mux2_2 | 19.96 | 175.0 | 3492 | 1.05 |
