# flintmux_tbuf_1

Tri-state buffer, low-active enable TE_B, drive 1.

## Function

| A | TE_B | Y |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | Z |
| 1 | 0 | 1 |
| 1 | 1 | Z |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A | input | 4.59 / 4.36 |
| TE_B | input | 7.17 / 6.85 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tbuf": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_ebufn_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 4.32 x 3.78 um = 16.33 um2 (9 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 4 sg13_lv_nmos (4 gate fingers, total W 3.44 um), 4 sg13_lv_pmos (4 gate fingers, total W 4.80 um).
- Drawn by `flintmux.layout.generators.tristate.tristate` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_tbuf_1](../../build/datasheets/flintmux_tbuf_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_tbuf_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 125.7 / 108.0 | 94.7 / 60.0 | 189.8 / 163.1 |
| TE_B -> Y | three_state_enable | 101.0 / 101.9 | 97.6 / 59.9 | 147.8 / 155.3 |
| TE_B -> Y | three_state_disable | 51.9 / 24.5 | 29.3 / 44.6 | 74.9 / 36.4 |

## Power

- Leakage (mean over input states): 172.1 pW typ, 883.9 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tbuf_1 | 16.33 | A -> Y | 125.7 / 108.0 | 4.59 |
| sg13g2_ebufn_2 | 18.14 | A -> Z | 91.7 / 84.4 | 2.62 |

## At the natural load (100 ps slew, 10 fF = 10 fF x drive 1; typ, Liberty)

Delay = mean of A -> Y rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_tbuf_1 | 16.33 | 135.3 | 2209 | 0.96 |
| sg13g2_ebufn_2 | 18.14 | 126.3 | 2291 | 1.00 |
| sg13g2_ebufn_4 | 27.22 | 135.2 | 3679 | 1.61 |
| sg13g2_ebufn_8 | 45.36 | 126.6 | 5741 | 2.51 |
