# flintmux_sermux_2

Half-rate 2:1 serialiser (dual-edge flip-flop): CK=1: Y = D0 taken at the CK rising edge, CK=0: Y = D1 taken at the CK falling edge; drive 2.

## Function

| CK | Y |
|---|---|
| 1 | D0 captured at the last CK rising edge |
| 0 | D1 captured at the last CK falling edge |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| D0 | input | 5.88 / 5.69 |
| D1 | input | 5.88 / 5.69 |
| CK | input | 26.04 / 24.88 |
| Y | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "sermux": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 600 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 40.32 x 3.78 um = 152.41 um2 (84 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 25 sg13_lv_nmos (46 gate fingers, total W 31.18 um), 25 sg13_lv_pmos (46 gate fingers, total W 44.42 um).
- Drawn by `flintmux.layout.generators.mux.sermux` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_sermux_2](../../build/datasheets/flintmux_sermux_2.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_sermux_2.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| CK -> Y | rising_edge | 249.9 / 249.0 | 49.5 / 46.4 | 389.3 / 384.8 |
| CK -> Y | falling_edge | 246.8 / 254.6 | 47.9 / 47.7 | 382.9 / 394.5 |

| constraint | type | typ rise / fall ps | slow rise / fall ps |
|---|---|---|---|
| D0 vs CK | setup_rising | 126.5 / 80.0 | 203.7 / 131.8 |
| D0 vs CK | hold_rising | -61.2 / -9.3 | -90.6 / -9.6 |
| D1 vs CK | setup_falling | 88.1 / 94.8 | 143.1 / 157.1 |
| D1 vs CK | hold_falling | -12.5 / -50.5 | -13.3 / -77.3 |

## Power

- Leakage (mean over input states): 1989.0 pW typ, 10550.0 pW slow. Internal energy tables are in the Liberty.

## Eye (PRBS7, Magic-extracted, bench/eye.py, 10 fF + kit sg13g2_inv_2 on Y)

- Claimed rate: 5.5 Gb/s typ, 3.5 Gb/s slow. `make check` (tests/test_eye.py) runs the eye bench there at both corners beside the kit-built serialiser `kitref_sermux_ebufn` (2 x sg13g2_dlhq_1 + sg13g2_mux2_1 + sg13g2_ebufn_2) and fails on a bit error, or where this cell's DDJ or |DCD rise/fall| is worse than the kit's.
- Measured figures, maximum rates, energy per bit and the comparison: reports/eye.md; goal figures not met: reports/unmet.toml.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 20 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| CK -> Y (D1 slot) | 266.8 / 272.8 | 16.65 / 20.23 (50.0 / 60.7) | 408.1 / 416.5 | 5.14 / 5.04 (15.4 / 15.1) |
| CK -> Y (D0 slot) | 270.8 / 267.3 | 17.53 / 19.73 (52.6 / 59.2) | 416.3 / 407.8 | 5.35 / 4.40 (16.1 / 13.2) |
| D0 - D1 slot mismatch | 3.9 / -5.5 | 3.97 / 3.42 (11.9 / 10.3) | 8.2 / -8.7 | 6.57 / 5.37 (19.7 / 16.1) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_sermux_2 | 152.41 | CK -> Y | 249.9 / 249.0 | 26.04 |
| sg13g2_dlhq_1 | 30.84 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
| sg13g2_mux2_1 | 18.14 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
