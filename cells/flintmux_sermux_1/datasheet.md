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
| D0 | input | 5.88 / 5.69 |
| D1 | input | 5.88 / 5.69 |
| CK | input | 26.04 / 24.88 |
| Y | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "sermux": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on Y: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_mux2_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 38.88 x 3.78 um = 146.97 um2 (81 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 25 sg13_lv_nmos (45 gate fingers, total W 30.44 um), 25 sg13_lv_pmos (45 gate fingers, total W 43.82 um).
- Drawn by `flintmux.layout.generators.mux.sermux` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_sermux_1](../../build/datasheets/flintmux_sermux_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_sermux_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| CK -> Y | rising_edge | 240.3 / 239.0 | 48.9 / 44.0 | 373.7 / 369.3 |
| CK -> Y | falling_edge | 237.4 / 244.5 | 47.0 / 44.8 | 367.5 / 378.9 |

| constraint | type | typ rise / fall ps | slow rise / fall ps |
|---|---|---|---|
| D0 vs CK | setup_rising | 122.9 / 80.3 | 199.8 / 134.8 |
| D0 vs CK | hold_rising | -61.3 / -12.7 | -91.3 / -14.5 |
| D1 vs CK | setup_falling | 87.0 / 93.0 | 140.9 / 153.6 |
| D1 vs CK | hold_falling | -14.8 / -51.8 | -16.1 / -78.5 |

## Power

- Leakage (mean over input states): 1945.0 pW typ, 10360.0 pW slow. Internal energy tables are in the Liberty.

## Eye (PRBS7, Magic-extracted, bench/eye.py, 10 fF + kit sg13g2_inv_2 on Y)

- Claimed rate: 6 Gb/s typ, 3.5 Gb/s slow. `make check` (tests/test_eye.py) runs the eye bench there at both corners beside the kit-built serialiser `kitref_sermux_ebufn` (2 x sg13g2_dlhq_1 + sg13g2_mux2_1 + sg13g2_ebufn_2) and fails on a bit error, or where this cell's DDJ or |DCD rise/fall| is worse than the kit's.
- Measured figures, maximum rates, energy per bit and the comparison: reports/eye.md; goal figures not met: reports/unmet.toml.

## Monte Carlo (typ process + mismatch 300 draws, slow mismatch 200 draws, seed 16; 50 ps, 10 fF, post-layout; reports/mc.md)
| arc | typ mean r / f ps | typ sigma r / f ps (3-sigma) | slow mean r / f ps | slow sigma r / f ps (3-sigma) |
|---|---|---|---|---|
| CK -> Y (D1 slot) | 241.4 / 248.9 | 15.21 / 19.10 (45.6 / 57.3) | 368.9 / 381.0 | 4.41 / 4.73 (13.2 / 14.2) |
| CK -> Y (D0 slot) | 244.9 / 243.8 | 16.31 / 18.51 (48.9 / 55.5) | 376.6 / 372.3 | 4.77 / 4.36 (14.3 / 13.1) |
| D0 - D1 slot mismatch | 3.5 / -5.1 | 3.49 / 3.33 (10.5 / 10.0) | 7.7 / -8.7 | 5.21 / 5.13 (15.6 / 15.4) |
## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_sermux_1 | 146.97 | CK -> Y | 240.3 / 239.0 | 26.04 |
| sg13g2_dlhq_1 | 30.84 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
| sg13g2_mux2_1 | 18.14 | (building block of the kit serialiser; see reports/thesis_detff.md) | - | - |
