# flintmux_tbuf_4

Tri-state inverter (n_pre=0) or buffer (n_pre>=1), sectioned output stage.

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
| A | input | 9.33 / 8.90 |
| TE_B | input | 10.72 / 10.20 |
| Y | output, tri-state | 9.76 / 9.69 (in Z) |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "tbuf": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 1200 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_ebufn_4: 1200 fF); no table value is extrapolated. min_capacitance: the first load point.
- Y while disabled (Z): rise / fall capacitance 9.97 / 9.54 fF (charge into the pin over a ramp / VDD, as the kit gives on its einvn/ebufn Z pins).

## Physical

- Size 7.20 x 3.78 um = 27.22 um2 (15 CoreSites), row cell on CoreSite, taps in the rails.
- Generator: klayout.db (`flintmux.layout.generators.tristate.tristate`). Why not PDKMaster/c4m-flexcell: PDKMaster/c4m-flexcell canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 86.8 / 85.7 | 42.7 / 29.6 | 127.4 / 124.9 |
| TE_B -> Y | three_state_enable | 59.0 / 89.9 | 44.7 / 30.4 | 83.3 / 132.4 |
| TE_B -> Y | three_state_disable | 60.4 / 27.1 | 33.8 / 51.4 | 85.7 / 40.7 |

## Power

- Leakage (mean over input states): 359.9 pW typ, 1651.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tbuf_4 | 27.22 | A -> Y | 86.8 / 85.7 | 9.33 |
| sg13g2_ebufn_4 | 27.22 | A -> Z | 91.8 / 95.2 | 2.96 |
