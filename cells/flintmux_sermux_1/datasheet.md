# flintmux_sermux_1

Half-rate 2:1 serialiser (dual-edge flip-flop): CK=1: Y = D0 taken at the CK rising edge, CK=0: Y = D1 taken at the CK falling edge; drive 1.

## Function

| CK | Y |
|---|---|
| 1 | D0 captured at the last CK rising edge |
| 0 | D1 captured at the last CK falling edge |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| D0 | input | 3.64 / 3.53 |
| D1 | input | 3.65 / 3.53 |
| CK | input | 32.78 / 31.96 |
| Y | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "sermux": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 12.96 x 3.78 um = 48.99 um2 (27 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 16 sg13_lv_nmos (17 gate fingers, total W 11.18 um), 16 sg13_lv_pmos (17 gate fingers, total W 15.96 um).
- Drawn by `flintmux.layout.generators.mux.sermux` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

![layout of flintmux_sermux_1](../../build/datasheets/flintmux_sermux_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_sermux_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| CK -> Y | rising_edge | 164.9 / 246.0 | 65.1 / 63.3 | 259.4 / 383.7 |
| CK -> Y | falling_edge | 223.3 / 196.6 | 64.9 / 63.4 | 349.3 / 305.4 |

| constraint | type | typ rise / fall ps | slow rise / fall ps |
|---|---|---|---|
| D0 vs CK | setup_rising | 194.9 / 169.8 | 290.9 / 258.6 |
| D0 vs CK | hold_rising | -49.7 / -114.5 | -80.8 / -170.1 |
| D1 vs CK | setup_falling | 138.1 / 201.0 | 212.4 / 313.1 |
| D1 vs CK | hold_falling | -95.5 / -57.6 | -143.8 / -89.2 |

## Power

- Leakage (mean over input states): 545.6 pW typ, 2588.0 pW slow. Internal energy tables are in the Liberty.

## Eye (PRBS7 at 1.5 Gb/s, extracted, bench/eye.py; claims enforced by make check)

| corner | DDJ ps | DCD rise/fall ps | DCD slot ps | D0/D1 mismatch ps |
|---|---|---|---|---|
| typ | <= 90 | <= 60 | <= 10 | <= 5 |
| slow | <= 140 | <= 85 | <= 10 | <= 5 |

Maximum rates and the kit-built serialiser comparison: reports/eye.md.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_sermux_1 | 48.99 | CK -> Y | 164.9 / 246.0 | 32.78 |
| sg13g2_dlhq_1 | 30.84 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
| sg13g2_mux2_1 | 18.14 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
