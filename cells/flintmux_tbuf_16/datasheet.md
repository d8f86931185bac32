# flintmux_tbuf_16

Tri-state buffer, low-active enable TE_B, drive 16.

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
| A | input | 17.09 / 16.45 |
| TE_B | input | 18.28 / 17.41 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tbuf": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 4800 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_ebufn_8: 2400 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 10.08 x 3.78 um = 38.10 um2 (21 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 8 sg13_lv_nmos (18 gate fingers, total W 15.48 um), 8 sg13_lv_pmos (18 gate fingers, total W 21.60 um).
- Drawn by `flintmux.layout.generators.tbufnn.tbufnn` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_tbuf_16](../../build/datasheets/flintmux_tbuf_16.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_tbuf_16.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 107.6 / 119.2 | 26.9 / 29.9 | 160.9 / 177.0 |
| TE_B -> Y | three_state_enable | 136.8 / 124.9 | 25.9 / 30.8 | 207.4 / 186.2 |
| TE_B -> Y | three_state_disable | 55.3 / 91.1 | 34.5 / 35.3 | 74.3 / 129.5 |

## Power

- Leakage (mean over input states): 732.1 pW typ, 4173.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tbuf_16 | 38.10 | A -> Y | 107.6 / 119.2 | 17.09 |
| sg13g2_ebufn_8 | 45.36 | A -> Z | 82.8 / 87.7 | 5.77 |

## At the natural load (100 ps slew, 160 fF = 10 fF x drive 16; typ, Liberty)

Delay = mean of A -> Y rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_tbuf_16 | 38.10 | 195.5 | 7450 | 0.82 |
| sg13g2_ebufn_2 | 18.14 | 503.6 | 9137 | 1.01 |
| sg13g2_ebufn_4 | 27.22 | 333.4 | 9073 | 1.00 |
| sg13g2_ebufn_8 | 45.36 | 230.5 | 10455 | 1.15 |
