# flintmux_tbuf_4

Tri-state buffer, low-active enable TE_B, drive 4.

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
| A | input | 8.23 / 7.94 |
| TE_B | input | 12.05 / 11.50 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tbuf": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 1200 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_ebufn_4: 1200 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.76 x 3.78 um = 21.77 um2 (12 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 6 sg13_lv_nmos (8 gate fingers, total W 5.56 um), 6 sg13_lv_pmos (8 gate fingers, total W 9.60 um).
- Drawn by `flintmux.layout.generators.tbufnn.tbufnn` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_tbuf_4](../../build/datasheets/flintmux_tbuf_4.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_tbuf_4.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 115.7 / 112.4 | 36.8 / 31.5 | 176.0 / 169.0 |
| TE_B -> Y | three_state_enable | 133.5 / 116.8 | 36.7 / 32.5 | 207.6 / 175.4 |
| TE_B -> Y | three_state_disable | 57.7 / 76.1 | 35.5 / 26.2 | 79.4 / 109.2 |

## Power

- Leakage (mean over input states): 310.5 pW typ, 1830.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tbuf_4 | 21.77 | A -> Y | 115.7 / 112.4 | 8.23 |
| sg13g2_ebufn_4 | 27.22 | A -> Z | 91.8 / 95.2 | 2.96 |

## At the natural load (100 ps slew, 40 fF = 10 fF x drive 4; typ, Liberty)

Delay = mean of A -> Y rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_tbuf_4 | 21.77 | 175.7 | 3825 | 1.02 |
| sg13g2_ebufn_2 | 18.14 | 206.1 | 3739 | 1.00 |
| sg13g2_ebufn_4 | 27.22 | 176.5 | 4805 | 1.29 |
| sg13g2_ebufn_8 | 45.36 | 147.4 | 6684 | 1.79 |
