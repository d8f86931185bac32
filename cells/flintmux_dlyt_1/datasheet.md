# flintmux_dlyt_1

Tunable delay cell, 3 current-starved inverters and an output inverter; stage current set by the analog bias inputs VBN / VBP (from flintmux_dlybias_1, control VCTRL), drive 1.

## Function

| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A | input | 2.99 / 2.89 |
| X | output | - |
| VBN | analog input (bias, a routed net of its own, never a rail, from flintmux_dlybias_1) | - |
| VBP | analog input (bias, a routed net of its own, never a rail, from flintmux_dlybias_1) | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "dlyt": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).
- max_transition 2.5074 ns on every input: the top of the slew axis, the kit's value (sg13g2_stdcell max_transition 2.5074 ns).
- max_capacitance on X: 300 fF = the top of the characterized load axis, 0.3 pF x drive as in the kit (kit sg13g2_dlygate4sd3_1: 300 fF); no table value is extrapolated. min_capacitance: the first load point.

## Physical

- Size 5.76 x 3.78 um = 21.77 um2 (12 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 7 sg13_lv_nmos (7 gate fingers, total W 2.54 um), 7 sg13_lv_pmos (7 gate fingers, total W 4.72 um).
- Drawn by `flintmux.layout.generators.dlyt.dlyt` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated, this page's timing, input capacitances and leakage within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_dlyt_1](../../build/datasheets/flintmux_dlyt_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_dlyt_1.png (not committed).

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A -> X | combinational | 772.2 / 728.1 | 116.7 / 97.5 | 1475.1 / 1378.5 |

## Power

- Leakage (mean over input states): 148.2 pW typ, 742.5 pW slow. Internal energy tables are in the Liberty.

## Delay against control (VCTRL / VDD, through flintmux_dlybias_1; Magic-extracted, 50 ps, 10 fF, mean of rise and fall, ps)

| corner | 0.35 | 0.4 | 0.45 | 0.5 | 0.55 | 0.6 | 0.65 | 0.7 | 0.75 | 0.8 | 0.85 | 0.9 | 0.95 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 4410 | 2829 | 1993 | 1504 | 1195 | 989 | 847 | 749 | 684 | 640 | 609 | 587 | 570 | 558 |
| slow | 7807 | 5281 | 3821 | 2918 | 2324 | 1917 | 1631 | 1428 | 1286 | 1187 | 1115 | 1062 | 1022 | 989 |
| fast | 2050 | 1364 | 993 | 772 | 631 | 537 | 472 | 428 | 398 | 378 | 365 | 355 | 348 | 342 |

- Operating points (VCTRL / VDD): min = 0.40, mid = 0.70, max = 1.00. The per-corner Liberty is at 'mid' (the block's STA and the functional check use it); cells/flintmux_dlyt_1/flintmux_dlyt_1_<corner>_vctrl_<point>.lib hold the others.
- VBN, VBP are held during characterization by flintmux_dlybias_1 (extracted) at the point's control, on a supply source of its own. Verilog: parameter DELAY (ns) for a simulation without SDF; read it from this table.
- Plot: build/datasheets/flintmux_dlyt_1_control.png (`make`, not committed). Figures: `python -m flintmux.verify.biasdc --commit` (cells/<name>/figures.toml).

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_dlyt_1 | 21.77 | A -> X | 772.2 / 728.1 | 2.99 |
| sg13g2_dlygate4sd1_1 | 14.52 | A -> X | 155.7 / 172.9 | 1.49 |
| sg13g2_dlygate4sd2_1 | 14.52 | A -> X | 209.0 / 231.1 | 1.48 |
| sg13g2_dlygate4sd3_1 | 16.33 | A -> X | 392.7 / 407.7 | 1.50 |
