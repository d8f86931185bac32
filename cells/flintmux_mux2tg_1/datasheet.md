# flintmux_mux2tg_1

2:1 multiplexer, transmission-gate style, drive 1.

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
| A0 | input | 6.10 / 6.06 |
| A1 | input | 6.34 / 6.30 |
| S | input | 6.60 / 6.34 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "mux2tg": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 4.80 x 3.78 um = 18.14 um2 (10 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 5 sg13_lv_nmos (5 gate fingers, total W 3.40 um), 5 sg13_lv_pmos (5 gate fingers, total W 4.88 um).
- Drawn by `flintmux.layout.generators.mux2tg.mux2tg1` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_mux2tg_1](../../build/datasheets/flintmux_mux2tg_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2tg_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 134.5 / 131.4 | 52.7 / 42.3 | 200.2 / 197.4 |
| A1 -> X | combinational | 138.6 / 127.5 | 52.8 / 42.4 | 207.2 / 190.0 |
| S -> X | combinational | 161.4 / 163.1 | 51.9 / 41.5 | 246.5 / 249.4 |

## Power

- Leakage (mean over input states): 152.4 pW typ, 1037.0 pW slow. Internal energy tables are in the Liberty.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 10 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| A0 -> X | 138.3 / 135.0 | 8.84 / 9.63 (26.5 / 28.9) | 210.8 / 206.9 | 4.08 / 4.09 (12.2 / 12.3) |
| A1 -> X | 142.1 / 132.4 | 8.88 / 9.48 (26.6 / 28.4) | 218.0 / 202.0 | 4.10 / 4.16 (12.3 / 12.5) |
| S -> X | 163.9 / 164.8 | 10.02 / 10.13 (30.1 / 30.4) | 248.4 / 250.1 | 4.21 / 4.24 (12.6 / 12.7) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2tg_1 | 18.14 | A0 -> X | 134.5 / 131.4 | 6.10 |
| sg13g2_mux2_1 | 18.14 | A0 -> X | 119.8 / 140.0 | 2.78 |

## At the natural load (100 ps slew, 10 fF = 10 fF x drive 1; typ, Liberty)

Delay = mean of A0 -> X rise and fall, each table read at the load plus the driving pin's own capacitance, as OpenSTA reads it. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2tg_1 | 18.14 | 155.8 | 2827 | 1.03 |
| sg13g2_mux2_1 | 18.14 | 151.0 | 2740 | 1.00 |
| sg13g2_mux2_2 | 19.96 | 156.7 | 3128 | 1.14 |
