# flintmux_tinv_4

Tri-state inverter, low-active enable TE_B, drive 4.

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
| A | input | 9.49 / 9.12 |
| TE_B | input | 10.72 / 10.19 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tinv": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 1200 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_einvn_4: 1200 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.28 x 3.78 um = 19.96 um2 (11 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 3 sg13_lv_nmos (7 gate fingers, total W 6.02 um), 3 sg13_lv_pmos (7 gate fingers, total W 8.40 um).
- Drawn by `flintmux.layout.generators.tristate.tristate` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_tinv_4](../../build/datasheets/flintmux_tinv_4.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_tinv_4.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 59.7 / 48.9 | 49.6 / 34.7 | 85.9 / 69.8 |
| TE_B -> Y | three_state_enable | 62.1 / 93.5 | 45.9 / 28.2 | 87.3 / 137.5 |
| TE_B -> Y | three_state_disable | 62.0 / 27.4 | 35.3 / 48.5 | 89.1 / 40.9 |

## Power

- Leakage (mean over input states): 232.7 pW typ, 981.2 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tinv_4 | 19.96 | A -> Y | 59.7 / 48.9 | 9.49 |
| sg13g2_einvn_4 | 23.59 | A -> Z | 32.2 / 22.6 | 7.96 |

## At the natural load (100 ps slew, 40 fF = 10 fF x drive 4; typ, Liberty)

Delay = mean of A -> Y rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_tinv_4 | 19.96 | 125.2 | 2499 | 1.05 |
| sg13g2_einvn_2 | 16.33 | 163.4 | 2668 | 1.12 |
| sg13g2_einvn_4 | 23.59 | 101.2 | 2388 | 1.00 |
| sg13g2_einvn_8 | 39.92 | 69.9 | 2789 | 1.17 |
