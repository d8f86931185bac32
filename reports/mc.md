# Monte Carlo of delay arcs (issue 16, phase 2)

Written by `python -m flintmux.char.mc --commit` (`make mc`) from the Magic-extracted netlists (flintmux.char.core.prepare), with the kit's statistical model sections (`cornerMOSlv.lib`; flintmux/char/mc.py explains the mechanism).

- **typ** (1.20 V, 25 C): process and mismatch together: `mos_tt_stat` (global process parameters drawn per sample) with the mismatch model of `mos_tt_mismatch` (each transistor its own Vt / mobility / W / L draw, Pelgrom-scaled). The kit has no such section; the bench composes it from the kit's two sections at run time.
- **slow** (1.08 V, 125 C): mismatch around the slow corner (`mos_ss_mismatch`); the kit centres process variation on typical only, and the slow corner is itself the process's slow end.
- Point: 50 ps input slew (20-80 %, the datasheet's), load 10 fF x drive on the output; delay 50 % to 50 %. Every arc of a cell is measured on the same draw; `D0 - D1 slot mismatch` is the per-sample difference of the serialiser's CK -> Y delay launching D0 (rising CK) and D1 (falling CK), per output edge.
- nominal = the same transient on the nominal section (`mos_tt` / `mos_ss`); sigma = sample standard deviation; 3-sigma = 3 x sigma; the sample count and seed (ngspice `setseed`, one draw per `reset`) are per row.
- Kit defect found, left as shipped: in `sg13g2_moslv_stat.lib` the line of `mc_sg13g2_lv_pmos_muew` lacks a comma (`gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)`); ngspice then draws nothing for it (checked: such a parameter stays at its mean over draws), so the PMOS mobility factor muew (one-sigma 0.0235 of 1.052, ~2.2 %) does not vary. The typ sigmas here lack that term.

Seeds: 16. Runs (one ngspice process per cell and corner, on one core):

| cell | corner | mode | samples | seed | seconds |
|---|---|---|---|---|---|
| flintmux_dly2_1 | typ | process+mismatch | 300 | 16 | 13 |
| flintmux_dly4_1 | typ | process+mismatch | 300 | 16 | 63 |
| flintmux_dly2_1 | slow | mismatch | 200 | 16 | 11 |

## typ (typ_1p20V_25C, process+mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_dly2_1 | A -> X | rise | 10 | 304.5 | 305.6 | 14.46 | 43.4 | 4.7 % | 266.1 | 348.3 | 300 |
| flintmux_dly2_1 | A -> X | fall | 10 | 426.6 | 428.6 | 19.67 | 59.0 | 4.6 % | 373.3 | 483.2 | 300 |
| flintmux_dly4_1 | A -> X | rise | 10 | 789.1 | 792.0 | 31.12 | 93.4 | 3.9 % | 707.2 | 895.3 | 300 |
| flintmux_dly4_1 | A -> X | fall | 10 | 714.0 | 717.5 | 32.87 | 98.6 | 4.6 % | 631.7 | 822.4 | 300 |

## slow (slow_1p08V_125C, mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_dly2_1 | A -> X | rise | 10 | 525.9 | 526.4 | 8.99 | 27.0 | 1.7 % | 502.6 | 552.4 | 200 |
| flintmux_dly2_1 | A -> X | fall | 10 | 663.0 | 662.5 | 8.88 | 26.6 | 1.3 % | 627.1 | 688.3 | 200 |
