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
| D0 | input | 6.12 / 5.81 |
| D1 | input | 6.12 / 5.81 |
| CK | input | 38.71 / 37.96 |
| Y | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "sermux": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 23.52 x 3.78 um = 88.91 um2 (49 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 22 sg13_lv_nmos (26 gate fingers, total W 15.69 um), 22 sg13_lv_pmos (26 gate fingers, total W 21.43 um).
- Drawn by `flintmux.layout.generators.sermux_tg.sermux_tg` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

![layout of flintmux_sermux_1](../../build/datasheets/flintmux_sermux_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_sermux_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| CK -> Y | rising_edge | 182.4 / 186.1 | 34.7 / 31.5 | 281.2 / 282.3 |
| CK -> Y | falling_edge | 192.1 / 185.7 | 34.9 / 31.2 | 291.5 / 285.0 |

| constraint | type | typ rise / fall ps | slow rise / fall ps |
|---|---|---|---|
| D0 vs CK | setup_rising | 86.4 / 155.4 | 137.7 / 230.9 |
| D0 vs CK | hold_rising | -20.4 / -85.9 | -24.9 / -117.9 |
| D1 vs CK | setup_falling | 122.6 / 109.1 | 183.5 / 170.4 |
| D1 vs CK | hold_falling | -71.0 / -35.7 | -94.1 / -44.8 |

## Power

- Leakage (mean over input states): 734.0 pW typ, 4223.0 pW slow. Internal energy tables are in the Liberty.

## Eye (PRBS7, Magic-extracted, bench/eye.py, 10 fF + kit sg13g2_inv_2 on Y)

- Claimed rate: 7 Gb/s typ, 4 Gb/s slow. `make check` (tests/test_eye.py) runs the eye bench there at both corners beside the kit-built serialiser `kitref_sermux_ebufn` (2 x sg13g2_dlhq_1 + sg13g2_mux2_1 + sg13g2_ebufn_2) and fails on a bit error, or where this cell's DDJ or |DCD rise/fall| is worse than the kit's.
- Measured figures, maximum rates, energy per bit and the comparison: reports/eye.md; goal figures not met: reports/unmet.toml.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 10 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| CK -> Y (D1 slot) | 193.5 / 188.0 | 13.84 / 12.53 (41.5 / 37.6) | 292.0 / 286.4 | 4.62 / 4.14 (13.9 / 12.4) |
| CK -> Y (D0 slot) | 185.3 / 188.7 | 12.81 / 12.84 (38.4 / 38.5) | 284.4 / 284.3 | 4.12 / 4.58 (12.4 / 13.7) |
| D0 - D1 slot mismatch | -8.2 / 0.7 | 3.06 / 2.63 (9.2 / 7.9) | -7.5 / -2.1 | 3.89 / 4.48 (11.7 / 13.5) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_sermux_1 | 88.91 | CK -> Y | 182.4 / 186.1 | 38.71 |
| sg13g2_dlhq_1 | 30.84 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
| sg13g2_mux2_1 | 18.14 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
