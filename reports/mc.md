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
| flintmux_mux2ti_1 | typ | process+mismatch | 300 | 16 | 95 |
| flintmux_mux2ti_2 | typ | process+mismatch | 300 | 16 | 106 |
| flintmux_mux2ti_4 | typ | process+mismatch | 300 | 16 | 127 |
| flintmux_mux2tg_1 | typ | process+mismatch | 300 | 16 | 112 |
| flintmux_mux2tg_2 | typ | process+mismatch | 300 | 16 | 114 |
| flintmux_mux2tg_4 | typ | process+mismatch | 300 | 16 | 141 |
| flintmux_sermux_1 | typ | process+mismatch | 300 | 16 | 623 |
| flintmux_sermux_2 | typ | process+mismatch | 300 | 16 | 596 |
| flintmux_dly2_1 | typ | process+mismatch | 300 | 16 | 30 |
| flintmux_dly4_1 | typ | process+mismatch | 300 | 16 | 45 |
| flintmux_dly8_1 | typ | process+mismatch | 300 | 16 | 97 |
| flintmux_mux2ti_1 | slow | mismatch | 200 | 16 | 63 |
| flintmux_mux2ti_2 | slow | mismatch | 200 | 16 | 63 |
| flintmux_mux2ti_4 | slow | mismatch | 200 | 16 | 80 |
| flintmux_mux2tg_1 | slow | mismatch | 200 | 16 | 73 |
| flintmux_mux2tg_2 | slow | mismatch | 200 | 16 | 74 |
| flintmux_mux2tg_4 | slow | mismatch | 200 | 16 | 87 |
| flintmux_sermux_1 | slow | mismatch | 200 | 16 | 414 |
| flintmux_sermux_2 | slow | mismatch | 200 | 16 | 354 |
| flintmux_dly2_1 | slow | mismatch | 200 | 16 | 20 |
| flintmux_dly4_1 | slow | mismatch | 200 | 16 | 32 |
| flintmux_dly8_1 | slow | mismatch | 200 | 16 | 66 |

## typ (typ_1p20V_25C, process+mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_mux2ti_1 | A0 -> X | rise | 10 | 145.1 | 145.9 | 11.04 | 33.1 | 7.6 % | 122.3 | 178.3 | 300 |
| flintmux_mux2ti_1 | A0 -> X | fall | 10 | 160.5 | 161.3 | 9.69 | 29.1 | 6.0 % | 136.3 | 192.2 | 300 |
| flintmux_mux2ti_1 | A1 -> X | rise | 10 | 143.5 | 144.3 | 10.81 | 32.4 | 7.5 % | 116.8 | 175.4 | 300 |
| flintmux_mux2ti_1 | A1 -> X | fall | 10 | 163.2 | 164.0 | 9.80 | 29.4 | 6.0 % | 136.0 | 191.4 | 300 |
| flintmux_mux2ti_1 | S -> X | rise | 10 | 127.3 | 127.8 | 8.61 | 25.8 | 6.7 % | 105.7 | 151.7 | 300 |
| flintmux_mux2ti_1 | S -> X | fall | 10 | 137.8 | 138.4 | 9.60 | 28.8 | 6.9 % | 115.7 | 166.7 | 300 |
| flintmux_mux2ti_2 | A0 -> X | rise | 20 | 170.1 | 171.4 | 13.72 | 41.2 | 8.0 % | 139.4 | 222.7 | 300 |
| flintmux_mux2ti_2 | A0 -> X | fall | 20 | 195.8 | 196.8 | 11.64 | 34.9 | 5.9 % | 164.2 | 237.0 | 300 |
| flintmux_mux2ti_2 | A1 -> X | rise | 20 | 168.4 | 169.2 | 12.91 | 38.7 | 7.6 % | 139.1 | 213.2 | 300 |
| flintmux_mux2ti_2 | A1 -> X | fall | 20 | 198.7 | 199.4 | 11.79 | 35.4 | 5.9 % | 166.0 | 247.4 | 300 |
| flintmux_mux2ti_2 | S -> X | rise | 20 | 153.6 | 154.3 | 10.62 | 31.9 | 6.9 % | 128.3 | 192.9 | 300 |
| flintmux_mux2ti_2 | S -> X | fall | 20 | 171.1 | 172.3 | 11.88 | 35.6 | 6.9 % | 142.8 | 213.0 | 300 |
| flintmux_mux2ti_4 | A0 -> X | rise | 40 | 219.9 | 222.4 | 19.26 | 57.8 | 8.7 % | 181.6 | 302.8 | 300 |
| flintmux_mux2ti_4 | A0 -> X | fall | 40 | 265.4 | 267.2 | 17.02 | 51.1 | 6.4 % | 227.0 | 320.9 | 300 |
| flintmux_mux2ti_4 | A1 -> X | rise | 40 | 218.1 | 220.8 | 18.97 | 56.9 | 8.6 % | 180.1 | 292.5 | 300 |
| flintmux_mux2ti_4 | A1 -> X | fall | 40 | 268.3 | 269.9 | 17.01 | 51.0 | 6.3 % | 231.5 | 326.5 | 300 |
| flintmux_mux2ti_4 | S -> X | rise | 40 | 204.1 | 206.6 | 16.62 | 49.9 | 8.0 % | 169.9 | 273.9 | 300 |
| flintmux_mux2ti_4 | S -> X | fall | 40 | 241.1 | 242.9 | 16.43 | 49.3 | 6.8 % | 203.5 | 296.0 | 300 |
| flintmux_mux2tg_1 | A0 -> X | rise | 10 | 138.3 | 138.3 | 8.84 | 26.5 | 6.4 % | 116.0 | 168.5 | 300 |
| flintmux_mux2tg_1 | A0 -> X | fall | 10 | 134.8 | 135.0 | 9.63 | 28.9 | 7.1 % | 111.3 | 168.9 | 300 |
| flintmux_mux2tg_1 | A1 -> X | rise | 10 | 142.1 | 142.1 | 8.88 | 26.6 | 6.3 % | 118.1 | 174.1 | 300 |
| flintmux_mux2tg_1 | A1 -> X | fall | 10 | 132.3 | 132.4 | 9.48 | 28.4 | 7.2 % | 109.6 | 167.5 | 300 |
| flintmux_mux2tg_1 | S -> X | rise | 10 | 163.7 | 163.9 | 10.02 | 30.1 | 6.1 % | 137.2 | 195.4 | 300 |
| flintmux_mux2tg_1 | S -> X | fall | 10 | 164.7 | 164.8 | 10.13 | 30.4 | 6.1 % | 140.0 | 200.9 | 300 |
| flintmux_mux2tg_2 | A0 -> X | rise | 20 | 152.8 | 153.4 | 10.55 | 31.7 | 6.9 % | 124.4 | 185.9 | 300 |
| flintmux_mux2tg_2 | A0 -> X | fall | 20 | 152.4 | 153.4 | 11.17 | 33.5 | 7.3 % | 125.0 | 184.8 | 300 |
| flintmux_mux2tg_2 | A1 -> X | rise | 20 | 157.0 | 157.6 | 10.65 | 31.9 | 6.8 % | 129.4 | 187.5 | 300 |
| flintmux_mux2tg_2 | A1 -> X | fall | 20 | 150.1 | 150.9 | 10.94 | 32.8 | 7.2 % | 123.5 | 181.9 | 300 |
| flintmux_mux2tg_2 | S -> X | rise | 20 | 176.1 | 176.8 | 11.84 | 35.5 | 6.7 % | 147.4 | 209.7 | 300 |
| flintmux_mux2tg_2 | S -> X | fall | 20 | 180.9 | 182.0 | 11.69 | 35.1 | 6.4 % | 149.7 | 216.2 | 300 |
| flintmux_mux2tg_4 | A0 -> X | rise | 40 | 166.5 | 167.7 | 12.16 | 36.5 | 7.3 % | 135.7 | 209.4 | 300 |
| flintmux_mux2tg_4 | A0 -> X | fall | 40 | 169.1 | 170.8 | 13.19 | 39.6 | 7.7 % | 140.0 | 222.7 | 300 |
| flintmux_mux2tg_4 | A1 -> X | rise | 40 | 169.7 | 170.7 | 12.27 | 36.8 | 7.2 % | 139.2 | 213.5 | 300 |
| flintmux_mux2tg_4 | A1 -> X | fall | 40 | 164.8 | 166.6 | 12.89 | 38.7 | 7.7 % | 136.7 | 216.5 | 300 |
| flintmux_mux2tg_4 | S -> X | rise | 40 | 186.4 | 188.0 | 13.26 | 39.8 | 7.1 % | 153.7 | 234.5 | 300 |
| flintmux_mux2tg_4 | S -> X | fall | 40 | 192.7 | 194.3 | 13.24 | 39.7 | 6.8 % | 165.0 | 244.7 | 300 |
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
| flintmux_dly4_1 | A -> X | rise | 10 | 797.7 | 796.6 | 30.92 | 92.8 | 3.9 % | 714.2 | 922.5 | 300 |
| flintmux_dly4_1 | A -> X | fall | 10 | 720.2 | 719.6 | 33.87 | 101.6 | 4.7 % | 639.5 | 850.9 | 300 |
| flintmux_dly8_1 | A -> X | rise | 10 | 1048.0 | 1056.0 | 46.78 | 140.3 | 4.4 % | 943.6 | 1193.0 | 300 |
| flintmux_dly8_1 | A -> X | fall | 10 | 1036.2 | 1042.9 | 47.85 | 143.6 | 4.6 % | 923.4 | 1202.5 | 300 |

## slow (slow_1p08V_125C, mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_mux2ti_1 | A0 -> X | rise | 10 | 222.3 | 222.7 | 4.89 | 14.7 | 2.2 % | 211.5 | 235.3 | 200 |
| flintmux_mux2ti_1 | A0 -> X | fall | 10 | 243.0 | 243.2 | 4.37 | 13.1 | 1.8 % | 229.3 | 260.0 | 200 |
| flintmux_mux2ti_1 | A1 -> X | rise | 10 | 219.5 | 219.9 | 4.81 | 14.4 | 2.2 % | 207.3 | 232.1 | 200 |
| flintmux_mux2ti_1 | A1 -> X | fall | 10 | 247.8 | 248.8 | 4.65 | 13.9 | 1.9 % | 238.3 | 261.7 | 200 |
| flintmux_mux2ti_1 | S -> X | rise | 10 | 192.7 | 193.1 | 4.14 | 12.4 | 2.1 % | 182.7 | 204.7 | 200 |
| flintmux_mux2ti_1 | S -> X | fall | 10 | 207.5 | 207.7 | 4.05 | 12.2 | 2.0 % | 197.8 | 223.9 | 200 |
| flintmux_mux2ti_2 | A0 -> X | rise | 20 | 262.0 | 263.3 | 6.10 | 18.3 | 2.3 % | 247.8 | 282.7 | 200 |
| flintmux_mux2ti_2 | A0 -> X | fall | 20 | 296.5 | 296.3 | 4.89 | 14.7 | 1.7 % | 283.2 | 309.4 | 200 |
| flintmux_mux2ti_2 | A1 -> X | rise | 20 | 259.0 | 259.6 | 6.08 | 18.2 | 2.3 % | 245.1 | 277.8 | 200 |
| flintmux_mux2ti_2 | A1 -> X | fall | 20 | 301.4 | 301.3 | 5.22 | 15.7 | 1.7 % | 287.5 | 315.8 | 200 |
| flintmux_mux2ti_2 | S -> X | rise | 20 | 233.4 | 233.9 | 5.55 | 16.6 | 2.4 % | 222.3 | 253.0 | 200 |
| flintmux_mux2ti_2 | S -> X | fall | 20 | 257.9 | 257.8 | 4.23 | 12.7 | 1.6 % | 243.9 | 270.1 | 200 |
| flintmux_mux2ti_4 | A0 -> X | rise | 40 | 342.3 | 343.3 | 7.88 | 23.6 | 2.3 % | 323.7 | 364.6 | 200 |
| flintmux_mux2ti_4 | A0 -> X | fall | 40 | 402.7 | 402.3 | 6.25 | 18.7 | 1.6 % | 388.8 | 418.9 | 200 |
| flintmux_mux2ti_4 | A1 -> X | rise | 40 | 339.3 | 340.0 | 7.71 | 23.1 | 2.3 % | 319.5 | 359.4 | 200 |
| flintmux_mux2ti_4 | A1 -> X | fall | 40 | 407.8 | 407.6 | 7.24 | 21.7 | 1.8 % | 391.1 | 426.0 | 200 |
| flintmux_mux2ti_4 | S -> X | rise | 40 | 314.2 | 315.1 | 7.38 | 22.1 | 2.3 % | 295.1 | 336.9 | 200 |
| flintmux_mux2ti_4 | S -> X | fall | 40 | 363.5 | 362.9 | 5.71 | 17.1 | 1.6 % | 350.9 | 378.3 | 200 |
| flintmux_mux2tg_1 | A0 -> X | rise | 10 | 210.9 | 210.8 | 4.08 | 12.2 | 1.9 % | 198.5 | 223.1 | 200 |
| flintmux_mux2tg_1 | A0 -> X | fall | 10 | 206.6 | 206.9 | 4.09 | 12.3 | 2.0 % | 196.0 | 217.5 | 200 |
| flintmux_mux2tg_1 | A1 -> X | rise | 10 | 218.1 | 218.0 | 4.10 | 12.3 | 1.9 % | 206.3 | 228.7 | 200 |
| flintmux_mux2tg_1 | A1 -> X | fall | 10 | 201.5 | 202.0 | 4.16 | 12.5 | 2.1 % | 188.8 | 213.3 | 200 |
| flintmux_mux2tg_1 | S -> X | rise | 10 | 248.2 | 248.4 | 4.21 | 12.6 | 1.7 % | 236.5 | 260.4 | 200 |
| flintmux_mux2tg_1 | S -> X | fall | 10 | 249.9 | 250.1 | 4.24 | 12.7 | 1.7 % | 237.8 | 258.9 | 200 |
| flintmux_mux2tg_2 | A0 -> X | rise | 20 | 232.7 | 233.2 | 4.40 | 13.2 | 1.9 % | 222.2 | 244.2 | 200 |
| flintmux_mux2tg_2 | A0 -> X | fall | 20 | 232.2 | 232.6 | 3.98 | 12.0 | 1.7 % | 222.6 | 243.6 | 200 |
| flintmux_mux2tg_2 | A1 -> X | rise | 20 | 240.7 | 241.3 | 4.79 | 14.4 | 2.0 % | 230.1 | 255.0 | 200 |
| flintmux_mux2tg_2 | A1 -> X | fall | 20 | 227.4 | 227.6 | 4.03 | 12.1 | 1.8 % | 216.9 | 243.9 | 200 |
| flintmux_mux2tg_2 | S -> X | rise | 20 | 267.6 | 267.9 | 4.32 | 13.0 | 1.6 % | 257.7 | 279.5 | 200 |
| flintmux_mux2tg_2 | S -> X | fall | 20 | 274.1 | 274.3 | 4.18 | 12.5 | 1.5 % | 264.0 | 287.1 | 200 |
| flintmux_mux2tg_4 | A0 -> X | rise | 40 | 252.1 | 252.3 | 4.06 | 12.2 | 1.6 % | 241.8 | 262.8 | 200 |
| flintmux_mux2tg_4 | A0 -> X | fall | 40 | 255.1 | 255.2 | 3.55 | 10.7 | 1.4 % | 246.1 | 265.4 | 200 |
| flintmux_mux2tg_4 | A1 -> X | rise | 40 | 258.2 | 258.6 | 4.21 | 12.6 | 1.6 % | 245.7 | 272.0 | 200 |
| flintmux_mux2tg_4 | A1 -> X | fall | 40 | 247.1 | 247.4 | 3.45 | 10.4 | 1.4 % | 238.9 | 256.5 | 200 |
| flintmux_mux2tg_4 | S -> X | rise | 40 | 282.8 | 283.0 | 4.32 | 13.0 | 1.5 % | 269.4 | 298.2 | 200 |
| flintmux_mux2tg_4 | S -> X | fall | 40 | 291.6 | 291.5 | 3.72 | 11.2 | 1.3 % | 282.1 | 302.9 | 200 |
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
| flintmux_dly2_1 | A -> X | fall | 10 | 671.3 | 672.2 | 9.04 | 27.1 | 1.3 % | 650.1 | 700.6 | 200 |
| flintmux_dly4_1 | A -> X | rise | 10 | 1271.8 | 1272.7 | 14.63 | 43.9 | 1.1 % | 1230.6 | 1318.9 | 200 |
| flintmux_dly4_1 | A -> X | fall | 10 | 1169.4 | 1169.6 | 12.73 | 38.2 | 1.1 % | 1140.5 | 1201.5 | 200 |
| flintmux_dly8_1 | A -> X | rise | 10 | 1685.1 | 1688.5 | 15.31 | 45.9 | 0.9 % | 1650.8 | 1727.0 | 200 |
| flintmux_dly8_1 | A -> X | fall | 10 | 1665.2 | 1666.7 | 14.26 | 42.8 | 0.9 % | 1621.7 | 1713.9 | 200 |
