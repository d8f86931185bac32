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
| A0 | input | 3.65 / 3.53 |
| A1 | input | 3.65 / 3.53 |
| S | input | 10.84 / 10.53 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "mux2ti": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 600 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_2: 600 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.76 x 3.78 um = 21.77 um2 (12 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 6 sg13_lv_nmos (7 gate fingers, total W 4.68 um), 6 sg13_lv_pmos (7 gate fingers, total W 6.74 um).
- Drawn by `flintmux.layout.generators.mux.mux2ti` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

![layout of flintmux_mux2ti_2](../../build/datasheets/flintmux_mux2ti_2.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_mux2ti_2.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 157.6 / 203.2 | 52.1 / 60.7 | 246.5 / 311.3 |
| A1 -> X | combinational | 157.3 / 203.2 | 52.0 / 60.8 | 246.0 / 311.3 |
| S -> X | combinational | 213.8 / 248.3 | 49.5 / 57.1 | 334.7 / 383.5 |

## Power

- Leakage (mean over input states): 247.2 pW typ, 1308.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2ti_2 | 21.77 | A0 -> X | 157.6 / 203.2 | 3.65 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |
