# flintmux_tinv_1

Tri-state inverter, low-active enable TE_B, drive 1.

## Function

| A | TE_B | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | Z |
| 1 | 0 | 0 |
| 1 | 1 | Z |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A | input | 3.06 / 2.98 |
| TE_B | input | 5.25 / 5.00 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tinv": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_einvn_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 2.40 x 3.78 um = 9.07 um2 (5 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 3 sg13_lv_nmos (3 gate fingers, total W 1.92 um), 3 sg13_lv_pmos (3 gate fingers, total W 2.70 um).
- Drawn by `flintmux.layout.generators.tinv.tinv` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_tinv_1](../../build/datasheets/flintmux_tinv_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_tinv_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 126.0 / 96.4 | 126.8 / 84.8 | 187.9 / 145.4 |
| TE_B -> Y | three_state_enable | 119.8 / 114.7 | 124.8 / 78.3 | 177.2 / 177.4 |
| TE_B -> Y | three_state_disable | 51.2 / 23.1 | 28.9 / 43.9 | 73.7 / 33.8 |

## Power

- Leakage (mean over input states): 83.9 pW typ, 401.2 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tinv_1 | 9.07 | A -> Y | 126.0 / 96.4 | 3.06 |
| sg13g2_einvn_2 | 16.33 | A -> Z | 48.7 / 35.0 | 4.08 |

## At the natural load (100 ps slew, 10 fF = 10 fF x drive 1; typ, Liberty)

Delay = mean of A -> Y rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_tinv_1 | 9.07 | 131.4 | 1192 | 1.02 |
| sg13g2_einvn_2 | 16.33 | 71.5 | 1168 | 1.00 |
| sg13g2_einvn_4 | 23.59 | 54.8 | 1293 | 1.11 |
| sg13g2_einvn_8 | 39.92 | 46.5 | 1854 | 1.59 |
