# flintmux_tinv_16

Tri-state inverter, low-active enable TE_B, drive 16.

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
| A | input | 23.53 / 22.90 |
| TE_B | input | 17.41 / 16.66 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tinv": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 4800 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_einvn_8: 2400 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 8.16 x 3.78 um = 30.84 um2 (17 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 5 sg13_lv_nmos (12 gate fingers, total W 10.32 um), 5 sg13_lv_pmos (12 gate fingers, total W 14.40 um).
- Drawn by `flintmux.layout.generators.tinvtg.tinvtg` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_tinv_16](../../build/datasheets/flintmux_tinv_16.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_tinv_16.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 75.2 / 69.2 | 33.7 / 32.9 | 102.0 / 94.4 |
| TE_B -> Y | three_state_enable | 87.9 / 69.4 | 18.1 / 19.1 | 127.9 / 98.1 |
| TE_B -> Y | three_state_disable | 62.0 / 96.5 | 36.7 / 39.0 | 83.7 / 137.6 |

## Power

- Leakage (mean over input states): 397.7 pW typ, 2841.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tinv_16 | 30.84 | A -> Y | 75.2 / 69.2 | 23.53 |
| sg13g2_einvn_8 | 39.92 | A -> Z | 23.8 / 16.3 | 15.75 |

## At the natural load (100 ps slew, 160 fF = 10 fF x drive 16; typ, Liberty)

Delay = mean of A -> Y rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_tinv_16 | 30.84 | 190.4 | 5874 | 0.93 |
| sg13g2_einvn_2 | 16.33 | 466.3 | 7614 | 1.21 |
| sg13g2_einvn_4 | 23.59 | 267.5 | 6310 | 1.00 |
| sg13g2_einvn_8 | 39.92 | 163.5 | 6526 | 1.03 |
