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
| A | input | 50.84 / 48.05 |
| TE_B | input | 23.06 / 22.14 |
| Y | output, tri-state | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Physical

- Size 14.88 x 3.78 um = 56.25 um2 (31 CoreSites), row cell on CoreSite, taps in the rails.
- Generator: klayout.db (`flintmux.layout.generators.tristate.tristate`). Why not PDKMaster/c4m-flexcell: PDKMaster/c4m-flexcell canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> Y | combinational | 51.5 / 52.0 | 32.2 / 26.0 | 74.0 / 76.7 |
| TE_B -> Y | three_state_enable | 31.3 / 72.5 | 22.4 / 55.7 | 42.6 / 104.0 |
| TE_B -> Y | three_state_disable | 46.5 / 7.8 | 26.8 / 40.6 | 65.8 / 12.8 |

## Power

- Leakage (mean over input states): 649.8 pW typ, 3549.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_tinv_16 | 56.25 | A -> Y | 51.5 / 52.0 | 50.84 |
| sg13g2_einvn_8 | 39.92 | A -> Z | 23.8 / 16.3 | 15.75 |
