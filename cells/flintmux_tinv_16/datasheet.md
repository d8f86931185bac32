# flintmux_tinv_16

Tri-state inverter (n_pre=0) or buffer (n_pre>=1), sectioned output stage.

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
| A | input | 72.44 / 68.44 |
| TE_B | input | 23.19 / 22.26 |
| Y | output, tri-state | 14.12 / 14.49 (in Z) |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tinv": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 4800 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_einvn_8: 2400 fF); no table value is extrapolated. min_capacitance: the first load point.
- Y while disabled (Z): rise / fall capacitance 14.12 / 14.12 fF (charge into the pin over a ramp / VDD, as the kit gives on its einvn/ebufn Z pins).

## Physical

- Size 17.76 x 3.78 um = 67.13 um2 (37 CoreSites), row cell on CoreSite, taps in the rails.
- Generator: klayout.db (`flintmux.layout.generators.tristate.tristate`). Why not PDKMaster/c4m-flexcell: PDKMaster/c4m-flexcell canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 49.5 / 51.1 | 30.3 / 25.2 | 72.3 / 76.5 |
| TE_B -> Y | three_state_enable | 29.7 / 72.9 | 20.7 / 53.5 | 40.2 / 104.5 |
| TE_B -> Y | three_state_disable | 45.9 / 6.9 | 26.5 / 40.7 | 64.4 / 11.9 |

## Power

- Leakage (mean over input states): 819.4 pW typ, 4393.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tinv_16 | 67.13 | A -> Y | 49.5 / 51.1 | 72.44 |
| sg13g2_einvn_8 | 39.92 | A -> Z | 23.8 / 16.3 | 15.75 |
