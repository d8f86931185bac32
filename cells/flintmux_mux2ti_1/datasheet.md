# flintmux_mux2ti_1

2:1 multiplexer, tri-state-inverter style, drive 1.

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
- max_capacitance on X: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 3.84 x 3.78 um = 14.52 um2 (8 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 6 sg13_lv_nmos (6 gate fingers, total W 3.74 um), 6 sg13_lv_pmos (6 gate fingers, total W 5.62 um).
- Drawn by `flintmux.layout.generators.mux2ti.mux2ti` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_mux2ti_1](../../build/datasheets/flintmux_mux2ti_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2ti_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 143.1 / 158.0 | 58.8 / 53.5 | 219.4 / 239.5 |
| A1 -> X | combinational | 141.3 / 160.9 | 58.5 / 53.6 | 216.5 / 244.5 |
| S -> X | combinational | 166.9 / 182.7 | 59.1 / 53.7 | 255.8 / 281.0 |

## Power

- Leakage (mean over input states): 173.7 pW typ, 1018.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 10 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A0 -> X | 145.9 / 161.3 | 11.04 / 9.69 (33.1 / 29.1) | 222.7 / 243.2 | 4.89 / 4.37 (14.7 / 13.1) |
| A1 -> X | 144.3 / 164.0 | 10.81 / 9.80 (32.4 / 29.4) | 219.9 / 248.8 | 4.81 / 4.65 (14.4 / 13.9) |
| S -> X | 127.8 / 138.4 | 8.61 / 9.60 (25.8 / 28.8) | 193.1 / 207.7 | 4.14 / 4.05 (12.4 / 12.2) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2ti_1 | 14.52 | A0 -> X | 143.1 / 158.0 | 3.04 |
| sg13g2_mux2_1 | 18.14 | A0 -> X | 119.8 / 140.0 | 2.78 |

## At the natural load (100 ps slew, 10 fF = 10 fF x drive 1; typ, Liberty)

Delay = mean of A0 -> X rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2ti_1 | 14.52 | 169.6 | 2462 | 0.90 |
| sg13g2_mux2_1 | 18.14 | 151.0 | 2740 | 1.00 |
| sg13g2_mux2_2 | 19.96 | 156.7 | 3128 | 1.14 |
