# Monte Carlo of delay arcs (issue 16, phase 2)

Written by `python -m flintmux.char.mc --commit` (`make mc`) from the Magic-extracted netlists (flintmux.char.core.prepare), with the kit's statistical model sections (`cornerMOSlv.lib`; flintmux/char/mc.py explains the mechanism).

- **typ** (1.20 V, 25 C): process and mismatch together: `mos_tt_stat` (global process parameters drawn per sample) with the mismatch model of `mos_tt_mismatch` (each transistor its own Vt / mobility / W / L draw, Pelgrom-scaled). The kit has no such section; the bench composes it from the kit's two sections at run time.
- **slow** (1.08 V, 125 C): mismatch around the slow corner (`mos_ss_mismatch`); the kit centres process variation on typical only, and the slow corner is itself the process's slow end.
- Point: 50 ps input slew (20-80 %, the datasheet's), load 10 fF x drive on the output; delay 50 % to 50 %. Every arc of a cell is measured on the same draw; `D0 - D1 slot mismatch` is the per-sample difference of the serialiser's CK -> Y delay launching D0 (rising CK) and D1 (falling CK), per output edge.
- nominal = the same transient on the nominal section (`mos_tt` / `mos_ss`); sigma = sample standard deviation; 3-sigma = 3 x sigma; the sample count and seed (ngspice `setseed`, one draw per `reset`) are per row.
- Kit defect found, left as shipped: in `sg13g2_moslv_stat.lib` the line of `mc_sg13g2_lv_pmos_muew` lacks a comma (`gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)`); ngspice then draws nothing for it (checked: such a parameter stays at its mean over draws), so the PMOS mobility factor muew (one-sigma 0.0235 of 1.052, ~2.2 %) does not vary. The typ sigmas here lack that term. What it is worth: `python -m bench.mc_kit_comma --samples 300 CELL` reruns a cell with a copy of the file with the comma added (build/ only): 300 draws, seed 16, flintmux_dly2_1 A -> X sigma rise / fall 14.46 / 19.67 ps as shipped, 14.55 / 19.17 with the comma; flintmux_mux2tg_1 6.46-9.22 against 6.61-9.75 ps over its six arc edges: within the sampling noise of 300 draws (sigma's standard error ~4 %), so the missing term is small.

Seeds: 16. Runs (one ngspice process per cell and corner, on one core):

| cell | corner | mode | samples | seed | seconds |
|---|---|---|---|---|---|
| flintmux_mux2ti_1 | typ | process+mismatch | 300 | 16 | 118 |
| flintmux_mux2ti_2 | typ | process+mismatch | 300 | 16 | 91 |
| flintmux_mux2ti_4 | typ | process+mismatch | 300 | 16 | 103 |
| flintmux_mux2tg_1 | typ | process+mismatch | 300 | 16 | 113 |
| flintmux_mux2tg_2 | typ | process+mismatch | 300 | 16 | 132 |
| flintmux_mux2tg_4 | typ | process+mismatch | 300 | 16 | 173 |
| flintmux_sermux_1 | typ | process+mismatch | 300 | 16 | 549 |
| flintmux_sermux_2 | typ | process+mismatch | 300 | 16 | 525 |
| flintmux_dly2_1 | typ | process+mismatch | 300 | 16 | 25 |
| flintmux_dly4_1 | typ | process+mismatch | 300 | 16 | 48 |
| flintmux_dly8_1 | typ | process+mismatch | 300 | 16 | 97 |
| flintmux_mux2ti_1 | slow | mismatch | 200 | 16 | 52 |
| flintmux_mux2ti_2 | slow | mismatch | 200 | 16 | 56 |
| flintmux_mux2ti_4 | slow | mismatch | 200 | 16 | 67 |
| flintmux_mux2tg_1 | slow | mismatch | 200 | 16 | 70 |
| flintmux_mux2tg_2 | slow | mismatch | 200 | 16 | 80 |
| flintmux_mux2tg_4 | slow | mismatch | 200 | 16 | 103 |
| flintmux_sermux_1 | slow | mismatch | 200 | 16 | 332 |
| flintmux_sermux_2 | slow | mismatch | 200 | 16 | 316 |
| flintmux_dly2_1 | slow | mismatch | 200 | 16 | 17 |
| flintmux_dly4_1 | slow | mismatch | 200 | 16 | 30 |
| flintmux_dly8_1 | slow | mismatch | 200 | 16 | 60 |

## typ (typ_1p20V_25C, process+mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_mux2ti_1 | A0 -> X | rise | 10 | 148.6 | 149.3 | 11.23 | 33.7 | 7.5 % | 124.9 | 182.1 | 300 |
| flintmux_mux2ti_1 | A0 -> X | fall | 10 | 163.1 | 163.8 | 9.83 | 29.5 | 6.0 % | 138.4 | 195.0 | 300 |
| flintmux_mux2ti_1 | A1 -> X | rise | 10 | 147.3 | 148.1 | 11.01 | 33.0 | 7.4 % | 120.0 | 179.7 | 300 |
| flintmux_mux2ti_1 | A1 -> X | fall | 10 | 165.8 | 166.6 | 9.96 | 29.9 | 6.0 % | 138.0 | 194.4 | 300 |
| flintmux_mux2ti_1 | S -> X | rise | 10 | 131.6 | 132.1 | 8.87 | 26.6 | 6.7 % | 109.3 | 156.8 | 300 |
| flintmux_mux2ti_1 | S -> X | fall | 10 | 140.6 | 141.3 | 9.92 | 29.8 | 7.0 % | 118.0 | 170.2 | 300 |
| flintmux_mux2ti_2 | A0 -> X | rise | 20 | 173.6 | 174.8 | 13.94 | 41.8 | 8.0 % | 141.6 | 226.8 | 300 |
| flintmux_mux2ti_2 | A0 -> X | fall | 20 | 198.3 | 199.3 | 11.76 | 35.3 | 5.9 % | 166.3 | 239.8 | 300 |
| flintmux_mux2ti_2 | A1 -> X | rise | 20 | 172.0 | 172.9 | 13.12 | 39.4 | 7.6 % | 142.1 | 217.7 | 300 |
| flintmux_mux2ti_2 | A1 -> X | fall | 20 | 201.2 | 202.0 | 11.92 | 35.8 | 5.9 % | 168.3 | 250.3 | 300 |
| flintmux_mux2ti_2 | S -> X | rise | 20 | 158.0 | 158.7 | 10.84 | 32.5 | 6.8 % | 131.8 | 198.4 | 300 |
| flintmux_mux2ti_2 | S -> X | fall | 20 | 173.9 | 175.2 | 12.15 | 36.4 | 6.9 % | 145.2 | 216.6 | 300 |
| flintmux_mux2ti_4 | A0 -> X | rise | 40 | 223.3 | 225.8 | 19.48 | 58.4 | 8.6 % | 183.9 | 306.7 | 300 |
| flintmux_mux2ti_4 | A0 -> X | fall | 40 | 267.9 | 269.7 | 17.15 | 51.4 | 6.4 % | 229.1 | 324.1 | 300 |
| flintmux_mux2ti_4 | A1 -> X | rise | 40 | 221.7 | 224.4 | 19.18 | 57.5 | 8.5 % | 182.9 | 296.2 | 300 |
| flintmux_mux2ti_4 | A1 -> X | fall | 40 | 270.9 | 272.5 | 17.14 | 51.4 | 6.3 % | 233.8 | 329.7 | 300 |
| flintmux_mux2ti_4 | S -> X | rise | 40 | 208.4 | 210.9 | 16.83 | 50.5 | 8.0 % | 173.6 | 279.1 | 300 |
| flintmux_mux2ti_4 | S -> X | fall | 40 | 243.8 | 245.7 | 16.66 | 50.0 | 6.8 % | 205.8 | 299.7 | 300 |
| flintmux_mux2tg_1 | A0 -> X | rise | 10 | 146.9 | 146.9 | 9.98 | 29.9 | 6.8 % | 121.7 | 181.3 | 300 |
| flintmux_mux2tg_1 | A0 -> X | fall | 10 | 144.9 | 145.0 | 10.17 | 30.5 | 7.0 % | 120.1 | 180.9 | 300 |
| flintmux_mux2tg_1 | A1 -> X | rise | 10 | 150.8 | 150.8 | 9.99 | 30.0 | 6.6 % | 124.7 | 187.2 | 300 |
| flintmux_mux2tg_1 | A1 -> X | fall | 10 | 141.9 | 142.0 | 10.04 | 30.1 | 7.1 % | 117.9 | 179.2 | 300 |
| flintmux_mux2tg_1 | S -> X | rise | 10 | 163.9 | 164.1 | 9.98 | 29.9 | 6.1 % | 137.3 | 195.6 | 300 |
| flintmux_mux2tg_1 | S -> X | fall | 10 | 164.5 | 164.6 | 10.15 | 30.4 | 6.2 % | 139.8 | 200.6 | 300 |
| flintmux_mux2tg_2 | A0 -> X | rise | 20 | 162.5 | 163.2 | 11.90 | 35.7 | 7.3 % | 131.6 | 199.5 | 300 |
| flintmux_mux2tg_2 | A0 -> X | fall | 20 | 163.4 | 164.4 | 11.85 | 35.5 | 7.2 % | 133.8 | 198.4 | 300 |
| flintmux_mux2tg_2 | A1 -> X | rise | 20 | 166.8 | 167.4 | 11.93 | 35.8 | 7.1 % | 135.9 | 200.5 | 300 |
| flintmux_mux2tg_2 | A1 -> X | fall | 20 | 160.4 | 161.2 | 11.64 | 34.9 | 7.2 % | 131.7 | 193.6 | 300 |
| flintmux_mux2tg_2 | S -> X | rise | 20 | 176.3 | 177.0 | 11.79 | 35.4 | 6.7 % | 147.7 | 209.7 | 300 |
| flintmux_mux2tg_2 | S -> X | fall | 20 | 180.6 | 181.7 | 11.71 | 35.1 | 6.4 % | 149.5 | 216.0 | 300 |
| flintmux_mux2tg_4 | A0 -> X | rise | 40 | 175.0 | 176.2 | 13.34 | 40.0 | 7.6 % | 141.1 | 222.2 | 300 |
| flintmux_mux2tg_4 | A0 -> X | fall | 40 | 179.0 | 180.7 | 13.89 | 41.7 | 7.7 % | 148.1 | 234.9 | 300 |
| flintmux_mux2tg_4 | A1 -> X | rise | 40 | 178.7 | 179.8 | 13.50 | 40.5 | 7.5 % | 145.1 | 226.6 | 300 |
| flintmux_mux2tg_4 | A1 -> X | fall | 40 | 174.7 | 176.4 | 13.59 | 40.8 | 7.7 % | 144.8 | 228.9 | 300 |
| flintmux_mux2tg_4 | S -> X | rise | 40 | 186.8 | 188.3 | 13.23 | 39.7 | 7.0 % | 154.2 | 234.7 | 300 |
| flintmux_mux2tg_4 | S -> X | fall | 40 | 192.5 | 194.1 | 13.28 | 39.8 | 6.8 % | 164.7 | 244.6 | 300 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | fall | 10 | 246.5 | 248.9 | 19.10 | 57.3 | 7.7 % | 203.3 | 305.4 | 300 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | rise | 10 | 242.7 | 244.9 | 16.31 | 48.9 | 6.7 % | 205.1 | 296.1 | 300 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | rise | 10 | 239.0 | 241.4 | 15.21 | 45.6 | 6.3 % | 202.4 | 287.6 | 300 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | fall | 10 | 241.7 | 243.8 | 18.51 | 55.5 | 7.6 % | 200.1 | 302.4 | 300 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | rise | 10 | 3.7 | 3.5 | 3.49 | 10.5 | - | -6.2 | 11.9 | 300 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | fall | 10 | -4.8 | -5.1 | 3.33 | 10.0 | - | -14.5 | 3.5 | 300 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | fall | 20 | 269.4 | 272.8 | 20.23 | 60.7 | 7.4 % | 227.1 | 348.0 | 300 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | rise | 20 | 267.8 | 270.8 | 17.53 | 52.6 | 6.5 % | 230.5 | 335.7 | 300 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | rise | 20 | 263.6 | 266.8 | 16.65 | 50.0 | 6.2 % | 229.5 | 330.3 | 300 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | fall | 20 | 264.4 | 267.3 | 19.73 | 59.2 | 7.4 % | 221.8 | 341.9 | 300 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | rise | 20 | 4.1 | 3.9 | 3.97 | 11.9 | - | -8.1 | 17.9 | 300 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | fall | 20 | -4.9 | -5.5 | 3.42 | 10.3 | - | -13.3 | 5.9 | 300 |
| flintmux_dly2_1 | A -> X | rise | 10 | 314.6 | 315.0 | 16.13 | 48.4 | 5.1 % | 271.6 | 377.3 | 300 |
| flintmux_dly2_1 | A -> X | fall | 10 | 433.8 | 434.6 | 22.05 | 66.2 | 5.1 % | 382.3 | 509.2 | 300 |
| flintmux_dly4_1 | A -> X | rise | 10 | 798.8 | 797.8 | 31.05 | 93.1 | 3.9 % | 715.1 | 924.7 | 300 |
| flintmux_dly4_1 | A -> X | fall | 10 | 720.5 | 719.9 | 33.85 | 101.6 | 4.7 % | 639.8 | 851.4 | 300 |
| flintmux_dly8_1 | A -> X | rise | 10 | 1049.7 | 1057.8 | 46.93 | 140.8 | 4.4 % | 945.1 | 1195.1 | 300 |
| flintmux_dly8_1 | A -> X | fall | 10 | 1036.9 | 1043.5 | 47.95 | 143.8 | 4.6 % | 923.8 | 1203.5 | 300 |

## slow (slow_1p08V_125C, mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_mux2ti_1 | A0 -> X | rise | 10 | 224.5 | 224.9 | 4.92 | 14.7 | 2.2 % | 213.6 | 237.7 | 200 |
| flintmux_mux2ti_1 | A0 -> X | fall | 10 | 244.7 | 244.8 | 4.39 | 13.2 | 1.8 % | 230.7 | 261.7 | 200 |
| flintmux_mux2ti_1 | A1 -> X | rise | 10 | 221.9 | 222.3 | 4.86 | 14.6 | 2.2 % | 209.7 | 234.7 | 200 |
| flintmux_mux2ti_1 | A1 -> X | fall | 10 | 249.6 | 250.4 | 4.67 | 14.0 | 1.9 % | 239.8 | 263.3 | 200 |
| flintmux_mux2ti_1 | S -> X | rise | 10 | 193.2 | 193.7 | 4.16 | 12.5 | 2.1 % | 183.3 | 205.3 | 200 |
| flintmux_mux2ti_1 | S -> X | fall | 10 | 207.9 | 208.1 | 4.07 | 12.2 | 2.0 % | 198.2 | 224.3 | 200 |
| flintmux_mux2ti_2 | A0 -> X | rise | 20 | 264.2 | 265.6 | 6.12 | 18.4 | 2.3 % | 250.0 | 285.3 | 200 |
| flintmux_mux2ti_2 | A0 -> X | fall | 20 | 298.0 | 297.8 | 4.94 | 14.8 | 1.7 % | 284.7 | 311.3 | 200 |
| flintmux_mux2ti_2 | A1 -> X | rise | 20 | 261.5 | 262.1 | 6.11 | 18.3 | 2.3 % | 247.6 | 280.2 | 200 |
| flintmux_mux2ti_2 | A1 -> X | fall | 20 | 302.9 | 302.9 | 5.25 | 15.8 | 1.7 % | 289.0 | 317.5 | 200 |
| flintmux_mux2ti_2 | S -> X | rise | 20 | 234.0 | 234.4 | 5.57 | 16.7 | 2.4 % | 222.8 | 253.6 | 200 |
| flintmux_mux2ti_2 | S -> X | fall | 20 | 258.2 | 258.2 | 4.24 | 12.7 | 1.6 % | 244.2 | 270.6 | 200 |
| flintmux_mux2ti_4 | A0 -> X | rise | 40 | 344.8 | 345.7 | 7.88 | 23.7 | 2.3 % | 326.1 | 366.9 | 200 |
| flintmux_mux2ti_4 | A0 -> X | fall | 40 | 404.3 | 403.9 | 6.27 | 18.8 | 1.6 % | 390.3 | 420.7 | 200 |
| flintmux_mux2ti_4 | A1 -> X | rise | 40 | 342.0 | 342.6 | 7.75 | 23.2 | 2.3 % | 322.3 | 362.0 | 200 |
| flintmux_mux2ti_4 | A1 -> X | fall | 40 | 409.4 | 409.2 | 7.27 | 21.8 | 1.8 % | 392.9 | 427.8 | 200 |
| flintmux_mux2ti_4 | S -> X | rise | 40 | 314.8 | 315.6 | 7.40 | 22.2 | 2.3 % | 295.7 | 337.5 | 200 |
| flintmux_mux2ti_4 | S -> X | fall | 40 | 363.8 | 363.3 | 5.72 | 17.2 | 1.6 % | 351.2 | 378.7 | 200 |
| flintmux_mux2tg_1 | A0 -> X | rise | 10 | 212.5 | 212.4 | 4.13 | 12.4 | 1.9 % | 200.0 | 224.9 | 200 |
| flintmux_mux2tg_1 | A0 -> X | fall | 10 | 208.3 | 208.7 | 4.12 | 12.4 | 2.0 % | 197.6 | 219.3 | 200 |
| flintmux_mux2tg_1 | A1 -> X | rise | 10 | 218.9 | 218.8 | 4.13 | 12.4 | 1.9 % | 207.0 | 229.6 | 200 |
| flintmux_mux2tg_1 | A1 -> X | fall | 10 | 202.3 | 202.8 | 4.17 | 12.5 | 2.1 % | 189.5 | 214.1 | 200 |
| flintmux_mux2tg_1 | S -> X | rise | 10 | 248.3 | 248.5 | 4.21 | 12.6 | 1.7 % | 236.5 | 260.4 | 200 |
| flintmux_mux2tg_1 | S -> X | fall | 10 | 249.9 | 250.0 | 4.24 | 12.7 | 1.7 % | 237.7 | 258.9 | 200 |
| flintmux_mux2tg_2 | A0 -> X | rise | 20 | 234.5 | 235.0 | 4.45 | 13.4 | 1.9 % | 223.9 | 246.3 | 200 |
| flintmux_mux2tg_2 | A0 -> X | fall | 20 | 234.1 | 234.4 | 4.02 | 12.1 | 1.7 % | 224.4 | 245.5 | 200 |
| flintmux_mux2tg_2 | A1 -> X | rise | 20 | 241.4 | 242.0 | 4.81 | 14.4 | 2.0 % | 230.7 | 255.8 | 200 |
| flintmux_mux2tg_2 | A1 -> X | fall | 20 | 228.1 | 228.3 | 4.04 | 12.1 | 1.8 % | 217.5 | 244.6 | 200 |
| flintmux_mux2tg_2 | S -> X | rise | 20 | 267.6 | 267.9 | 4.32 | 13.0 | 1.6 % | 257.7 | 279.5 | 200 |
| flintmux_mux2tg_2 | S -> X | fall | 20 | 274.1 | 274.3 | 4.18 | 12.5 | 1.5 % | 264.0 | 287.0 | 200 |
| flintmux_mux2tg_4 | A0 -> X | rise | 40 | 252.1 | 252.3 | 4.06 | 12.2 | 1.6 % | 241.8 | 262.8 | 200 |
| flintmux_mux2tg_4 | A0 -> X | fall | 40 | 255.1 | 255.2 | 3.55 | 10.7 | 1.4 % | 246.1 | 265.4 | 200 |
| flintmux_mux2tg_4 | A1 -> X | rise | 40 | 258.2 | 258.6 | 4.21 | 12.6 | 1.6 % | 245.7 | 272.0 | 200 |
| flintmux_mux2tg_4 | A1 -> X | fall | 40 | 247.1 | 247.4 | 3.45 | 10.4 | 1.4 % | 238.8 | 256.5 | 200 |
| flintmux_mux2tg_4 | S -> X | rise | 40 | 282.8 | 283.0 | 4.32 | 13.0 | 1.5 % | 269.4 | 298.2 | 200 |
| flintmux_mux2tg_4 | S -> X | fall | 40 | 291.5 | 291.4 | 3.73 | 11.2 | 1.3 % | 282.1 | 302.9 | 200 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | fall | 10 | 381.1 | 381.0 | 4.73 | 14.2 | 1.2 % | 365.9 | 391.6 | 200 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | rise | 10 | 376.3 | 376.6 | 4.77 | 14.3 | 1.3 % | 366.1 | 388.9 | 200 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | rise | 10 | 369.1 | 368.9 | 4.41 | 13.2 | 1.2 % | 357.2 | 382.3 | 200 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | fall | 10 | 372.5 | 372.3 | 4.36 | 13.1 | 1.2 % | 361.6 | 384.1 | 200 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | rise | 10 | 7.2 | 7.7 | 5.21 | 15.6 | - | -5.2 | 23.4 | 200 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | fall | 10 | -8.6 | -8.7 | 5.13 | 15.4 | - | -24.1 | 7.7 | 200 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | fall | 20 | 416.9 | 416.5 | 5.04 | 15.1 | 1.2 % | 400.3 | 430.6 | 200 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | rise | 20 | 416.1 | 416.3 | 5.35 | 16.1 | 1.3 % | 402.0 | 432.0 | 200 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | rise | 20 | 408.2 | 408.1 | 5.14 | 15.4 | 1.3 % | 396.9 | 423.1 | 200 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | fall | 20 | 408.2 | 407.8 | 4.40 | 13.2 | 1.1 % | 396.8 | 419.1 | 200 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | rise | 20 | 7.9 | 8.2 | 6.57 | 19.7 | - | -9.6 | 23.2 | 200 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | fall | 20 | -8.7 | -8.7 | 5.37 | 16.1 | - | -27.2 | 6.4 | 200 |
| flintmux_dly2_1 | A -> X | rise | 10 | 537.4 | 537.1 | 8.55 | 25.7 | 1.6 % | 511.7 | 559.5 | 200 |
| flintmux_dly2_1 | A -> X | fall | 10 | 671.2 | 672.3 | 9.04 | 27.1 | 1.3 % | 650.1 | 700.6 | 200 |
| flintmux_dly4_1 | A -> X | rise | 10 | 1272.9 | 1273.8 | 14.69 | 44.1 | 1.2 % | 1231.8 | 1320.3 | 200 |
| flintmux_dly4_1 | A -> X | fall | 10 | 1169.5 | 1169.8 | 12.74 | 38.2 | 1.1 % | 1140.7 | 1201.7 | 200 |
| flintmux_dly8_1 | A -> X | rise | 10 | 1686.5 | 1689.9 | 15.34 | 46.0 | 0.9 % | 1652.0 | 1728.4 | 200 |
| flintmux_dly8_1 | A -> X | fall | 10 | 1665.7 | 1667.2 | 14.27 | 42.8 | 0.9 % | 1622.3 | 1714.5 | 200 |
