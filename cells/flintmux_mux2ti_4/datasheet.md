# flintmux_mux2ti_4

2:1 multiplexer, tri-state-inverter style, drive 4.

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
| A0 | input | 3.04 / 2.89 |
| A1 | input | 3.02 / 2.87 |
| S | input | 6.38 / 6.13 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "mux2ti": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 1200 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.28 x 3.78 um = 19.96 um2 (11 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 6 sg13_lv_nmos (9 gate fingers, total W 5.96 um), 6 sg13_lv_pmos (9 gate fingers, total W 8.98 um).
- Drawn by `flintmux.layout.generators.mux2ti.mux2ti` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_mux2ti_4](../../build/datasheets/flintmux_mux2ti_4.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2ti_4.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 183.1 / 225.5 | 51.2 / 62.1 | 284.0 / 340.1 |
| A1 -> X | combinational | 181.4 / 228.5 | 50.8 / 62.2 | 281.3 / 345.2 |
| S -> X | combinational | 197.9 / 247.5 | 51.5 / 62.4 | 313.0 / 376.9 |

## Power

- Leakage (mean over input states): 354.0 pW typ, 1931.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 40 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A0 -> X | 222.4 / 267.2 | 19.26 / 17.02 (57.8 / 51.1) | 343.3 / 402.3 | 7.88 / 6.25 (23.6 / 18.7) |
| A1 -> X | 220.8 / 269.9 | 18.97 / 17.01 (56.9 / 51.0) | 340.0 / 407.6 | 7.71 / 7.24 (23.1 / 21.7) |
| S -> X | 206.6 / 242.9 | 16.62 / 16.43 (49.9 / 49.3) | 315.1 / 362.9 | 7.38 / 5.71 (22.1 / 17.1) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2ti_4 | 19.96 | A0 -> X | 183.1 / 225.5 | 3.04 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |

## At the natural load (100 ps slew, 40 fF = 10 fF x drive 4; typ, Liberty)

Delay = mean of A0 -> X rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2ti_4 | 19.96 | 259.8 | 5186 | 1.23 |
| sg13g2_mux2_1 | 18.14 | 237.8 | 4315 | 1.02 |
| sg13g2_mux2_2 | 19.96 | 211.4 | 4219 | 1.00 |
