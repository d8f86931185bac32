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
| flintmux_mux2ti_1 | typ | process+mismatch | 300 | 16 | 125 |
| flintmux_mux2ti_2 | typ | process+mismatch | 300 | 16 | 109 |
| flintmux_mux2ti_4 | typ | process+mismatch | 300 | 16 | 177 |
| flintmux_mux2tg_1 | typ | process+mismatch | 300 | 16 | 91 |
| flintmux_mux2tg_2 | typ | process+mismatch | 300 | 16 | 151 |
| flintmux_mux2tg_4 | typ | process+mismatch | 300 | 16 | 257 |
| flintmux_sermux_1 | typ | process+mismatch | 300 | 16 | 1187 |
| flintmux_sermux_2 | typ | process+mismatch | 300 | 16 | 676 |
| flintmux_dly2_1 | typ | process+mismatch | 300 | 16 | 13 |
| flintmux_dly4_1 | typ | process+mismatch | 300 | 16 | 63 |
| flintmux_dly8_1 | typ | process+mismatch | 300 | 16 | 170 |
| flintmux_mux2ti_1 | slow | mismatch | 200 | 16 | 62 |
| flintmux_mux2ti_2 | slow | mismatch | 200 | 16 | 72 |
| flintmux_mux2ti_4 | slow | mismatch | 200 | 16 | 152 |
| flintmux_mux2tg_1 | slow | mismatch | 200 | 16 | 72 |
| flintmux_mux2tg_2 | slow | mismatch | 200 | 16 | 129 |
| flintmux_mux2tg_4 | slow | mismatch | 200 | 16 | 150 |
| flintmux_sermux_1 | slow | mismatch | 200 | 16 | 330 |
| flintmux_sermux_2 | slow | mismatch | 200 | 16 | 348 |
| flintmux_dly2_1 | slow | mismatch | 200 | 16 | 11 |
| flintmux_dly4_1 | slow | mismatch | 200 | 16 | 57 |
| flintmux_dly8_1 | slow | mismatch | 200 | 16 | 55 |

## typ (typ_1p20V_25C, process+mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_mux2ti_1 | A0 -> X | rise | 10 | 139.2 | 139.7 | 9.42 | 28.3 | 6.7 % | 116.1 | 168.2 | 300 |
| flintmux_mux2ti_1 | A0 -> X | fall | 10 | 156.4 | 156.3 | 8.11 | 24.3 | 5.2 % | 135.1 | 180.1 | 300 |
| flintmux_mux2ti_1 | A1 -> X | rise | 10 | 137.0 | 137.5 | 9.14 | 27.4 | 6.6 % | 113.5 | 168.7 | 300 |
| flintmux_mux2ti_1 | A1 -> X | fall | 10 | 159.2 | 159.1 | 8.17 | 24.5 | 5.1 % | 139.5 | 188.0 | 300 |
| flintmux_mux2ti_1 | S -> X | rise | 10 | 116.1 | 116.5 | 6.75 | 20.2 | 5.8 % | 98.3 | 138.7 | 300 |
| flintmux_mux2ti_1 | S -> X | fall | 10 | 129.6 | 129.6 | 7.37 | 22.1 | 5.7 % | 109.5 | 152.4 | 300 |
| flintmux_mux2ti_2 | A0 -> X | rise | 20 | 163.8 | 164.7 | 12.30 | 36.9 | 7.5 % | 134.0 | 198.5 | 300 |
| flintmux_mux2ti_2 | A0 -> X | fall | 20 | 191.6 | 192.0 | 10.30 | 30.9 | 5.4 % | 162.3 | 225.4 | 300 |
| flintmux_mux2ti_2 | A1 -> X | rise | 20 | 161.6 | 162.3 | 12.01 | 36.0 | 7.4 % | 135.5 | 198.5 | 300 |
| flintmux_mux2ti_2 | A1 -> X | fall | 20 | 194.5 | 195.0 | 10.65 | 31.9 | 5.5 % | 162.2 | 224.2 | 300 |
| flintmux_mux2ti_2 | S -> X | rise | 20 | 140.9 | 141.6 | 9.45 | 28.3 | 6.7 % | 121.2 | 171.6 | 300 |
| flintmux_mux2ti_2 | S -> X | fall | 20 | 162.4 | 163.0 | 9.77 | 29.3 | 6.0 % | 138.5 | 195.6 | 300 |
| flintmux_mux2ti_4 | A0 -> X | rise | 40 | 213.3 | 216.2 | 17.47 | 52.4 | 8.1 % | 175.3 | 274.8 | 300 |
| flintmux_mux2ti_4 | A0 -> X | fall | 40 | 261.1 | 262.6 | 15.65 | 47.0 | 6.0 % | 224.9 | 317.9 | 300 |
| flintmux_mux2ti_4 | A1 -> X | rise | 40 | 211.1 | 214.2 | 17.47 | 52.4 | 8.2 % | 170.8 | 282.7 | 300 |
| flintmux_mux2ti_4 | A1 -> X | fall | 40 | 264.1 | 266.3 | 15.28 | 45.8 | 5.7 % | 227.9 | 310.3 | 300 |
| flintmux_mux2ti_4 | S -> X | rise | 40 | 190.9 | 193.6 | 14.93 | 44.8 | 7.7 % | 159.0 | 251.9 | 300 |
| flintmux_mux2ti_4 | S -> X | fall | 40 | 232.1 | 233.6 | 14.50 | 43.5 | 6.2 % | 197.8 | 282.7 | 300 |
| flintmux_mux2tg_1 | A0 -> X | rise | 10 | 119.8 | 119.4 | 6.61 | 19.8 | 5.5 % | 102.8 | 141.0 | 300 |
| flintmux_mux2tg_1 | A0 -> X | fall | 10 | 117.9 | 117.9 | 7.41 | 22.2 | 6.3 % | 101.1 | 149.5 | 300 |
| flintmux_mux2tg_1 | A1 -> X | rise | 10 | 123.0 | 122.7 | 6.82 | 20.5 | 5.6 % | 105.2 | 144.1 | 300 |
| flintmux_mux2tg_1 | A1 -> X | fall | 10 | 114.6 | 114.5 | 7.00 | 21.0 | 6.1 % | 98.3 | 145.5 | 300 |
| flintmux_mux2tg_1 | S -> X | rise | 10 | 156.2 | 156.0 | 9.75 | 29.2 | 6.2 % | 129.4 | 194.7 | 300 |
| flintmux_mux2tg_1 | S -> X | fall | 10 | 159.5 | 159.4 | 8.86 | 26.6 | 5.6 % | 137.1 | 194.8 | 300 |
| flintmux_mux2tg_2 | A0 -> X | rise | 20 | 131.7 | 131.6 | 6.86 | 20.6 | 5.2 % | 113.7 | 152.0 | 300 |
| flintmux_mux2tg_2 | A0 -> X | fall | 20 | 133.8 | 133.8 | 7.42 | 22.3 | 5.6 % | 115.5 | 160.9 | 300 |
| flintmux_mux2tg_2 | A1 -> X | rise | 20 | 135.2 | 135.4 | 7.16 | 21.5 | 5.3 % | 116.4 | 154.7 | 300 |
| flintmux_mux2tg_2 | A1 -> X | fall | 20 | 130.6 | 130.7 | 7.19 | 21.6 | 5.5 % | 112.9 | 154.0 | 300 |
| flintmux_mux2tg_2 | S -> X | rise | 20 | 168.5 | 168.9 | 10.02 | 30.0 | 5.9 % | 142.8 | 198.5 | 300 |
| flintmux_mux2tg_2 | S -> X | fall | 20 | 175.6 | 175.5 | 8.92 | 26.8 | 5.1 % | 153.1 | 208.9 | 300 |
| flintmux_mux2tg_4 | A0 -> X | rise | 40 | 140.8 | 141.8 | 8.48 | 25.4 | 6.0 % | 120.2 | 165.6 | 300 |
| flintmux_mux2tg_4 | A0 -> X | fall | 40 | 145.2 | 146.6 | 9.18 | 27.5 | 6.3 % | 124.7 | 175.7 | 300 |
| flintmux_mux2tg_4 | A1 -> X | rise | 40 | 143.8 | 144.9 | 8.74 | 26.2 | 6.0 % | 122.9 | 170.3 | 300 |
| flintmux_mux2tg_4 | A1 -> X | fall | 40 | 140.6 | 141.8 | 8.77 | 26.3 | 6.2 % | 119.9 | 171.1 | 300 |
| flintmux_mux2tg_4 | S -> X | rise | 40 | 178.5 | 180.1 | 11.76 | 35.3 | 6.5 % | 149.7 | 214.5 | 300 |
| flintmux_mux2tg_4 | S -> X | fall | 40 | 187.2 | 188.8 | 10.88 | 32.7 | 5.8 % | 163.7 | 222.6 | 300 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | fall | 10 | 240.5 | 240.8 | 15.44 | 46.3 | 6.4 % | 197.6 | 290.5 | 300 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | rise | 10 | 233.7 | 234.1 | 13.91 | 41.7 | 5.9 % | 195.9 | 281.0 | 300 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | rise | 10 | 232.9 | 233.6 | 12.34 | 37.0 | 5.3 % | 200.1 | 273.4 | 300 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | fall | 10 | 232.6 | 232.8 | 15.84 | 47.5 | 6.8 % | 187.7 | 287.8 | 300 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | rise | 10 | 0.8 | 0.5 | 3.86 | 11.6 | - | -9.1 | 11.1 | 300 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | fall | 10 | -7.9 | -8.0 | 3.17 | 9.5 | - | -17.8 | -0.7 | 300 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | fall | 20 | 263.2 | 264.1 | 17.21 | 51.6 | 6.5 % | 220.5 | 315.9 | 300 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | rise | 20 | 258.7 | 259.7 | 14.97 | 44.9 | 5.8 % | 223.0 | 309.5 | 300 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | rise | 20 | 257.5 | 258.4 | 13.72 | 41.1 | 5.3 % | 225.1 | 299.4 | 300 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | fall | 20 | 255.3 | 256.1 | 17.59 | 52.8 | 6.9 % | 213.0 | 311.1 | 300 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | rise | 20 | 1.2 | 1.3 | 4.32 | 13.0 | - | -9.5 | 12.4 | 300 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | fall | 20 | -8.0 | -8.0 | 3.58 | 10.7 | - | -18.6 | 2.3 | 300 |
| flintmux_dly2_1 | A -> X | rise | 10 | 304.5 | 305.6 | 14.46 | 43.4 | 4.7 % | 266.1 | 348.3 | 300 |
| flintmux_dly2_1 | A -> X | fall | 10 | 426.6 | 428.6 | 19.67 | 59.0 | 4.6 % | 373.3 | 483.2 | 300 |
| flintmux_dly4_1 | A -> X | rise | 10 | 789.1 | 792.0 | 31.12 | 93.4 | 3.9 % | 707.2 | 895.3 | 300 |
| flintmux_dly4_1 | A -> X | fall | 10 | 714.0 | 717.5 | 32.87 | 98.6 | 4.6 % | 631.7 | 822.4 | 300 |
| flintmux_dly8_1 | A -> X | rise | 10 | 1039.5 | 1042.4 | 43.48 | 130.4 | 4.2 % | 941.2 | 1178.3 | 300 |
| flintmux_dly8_1 | A -> X | fall | 10 | 1030.4 | 1033.2 | 43.83 | 131.5 | 4.2 % | 912.0 | 1175.6 | 300 |

## slow (slow_1p08V_125C, mismatch)

| cell | arc | edge | load fF | nominal ps | mean ps | sigma ps | 3-sigma ps | sigma / mean | min ps | max ps | N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_mux2ti_1 | A0 -> X | rise | 10 | 214.6 | 214.6 | 4.80 | 14.4 | 2.2 % | 203.9 | 229.6 | 200 |
| flintmux_mux2ti_1 | A0 -> X | fall | 10 | 237.9 | 238.3 | 4.42 | 13.3 | 1.9 % | 223.5 | 252.5 | 200 |
| flintmux_mux2ti_1 | A1 -> X | rise | 10 | 211.0 | 211.2 | 5.00 | 15.0 | 2.4 % | 199.6 | 223.9 | 200 |
| flintmux_mux2ti_1 | A1 -> X | fall | 10 | 242.9 | 243.8 | 4.99 | 15.0 | 2.0 % | 230.2 | 258.1 | 200 |
| flintmux_mux2ti_1 | S -> X | rise | 10 | 177.1 | 177.1 | 4.05 | 12.1 | 2.3 % | 165.2 | 189.0 | 200 |
| flintmux_mux2ti_1 | S -> X | fall | 10 | 197.0 | 197.5 | 3.93 | 11.8 | 2.0 % | 187.3 | 210.1 | 200 |
| flintmux_mux2ti_2 | A0 -> X | rise | 20 | 254.2 | 255.2 | 5.95 | 17.9 | 2.3 % | 240.0 | 273.2 | 200 |
| flintmux_mux2ti_2 | A0 -> X | fall | 20 | 291.2 | 291.0 | 5.01 | 15.0 | 1.7 % | 276.0 | 306.5 | 200 |
| flintmux_mux2ti_2 | A1 -> X | rise | 20 | 250.6 | 250.9 | 5.52 | 16.6 | 2.2 % | 237.7 | 266.4 | 200 |
| flintmux_mux2ti_2 | A1 -> X | fall | 20 | 296.3 | 297.0 | 5.00 | 15.0 | 1.7 % | 281.8 | 308.4 | 200 |
| flintmux_mux2ti_2 | S -> X | rise | 20 | 217.1 | 217.4 | 4.65 | 14.0 | 2.1 % | 205.4 | 229.6 | 200 |
| flintmux_mux2ti_2 | S -> X | fall | 20 | 247.1 | 247.2 | 3.92 | 11.8 | 1.6 % | 235.9 | 257.8 | 200 |
| flintmux_mux2ti_4 | A0 -> X | rise | 40 | 334.3 | 335.2 | 7.86 | 23.6 | 2.3 % | 316.4 | 365.5 | 200 |
| flintmux_mux2ti_4 | A0 -> X | fall | 40 | 397.4 | 398.4 | 6.79 | 20.4 | 1.7 % | 381.3 | 414.9 | 200 |
| flintmux_mux2ti_4 | A1 -> X | rise | 40 | 330.8 | 330.7 | 7.30 | 21.9 | 2.2 % | 313.6 | 349.4 | 200 |
| flintmux_mux2ti_4 | A1 -> X | fall | 40 | 402.6 | 403.5 | 6.93 | 20.8 | 1.7 % | 385.4 | 419.4 | 200 |
| flintmux_mux2ti_4 | S -> X | rise | 40 | 298.0 | 297.8 | 6.68 | 20.0 | 2.2 % | 282.9 | 316.8 | 200 |
| flintmux_mux2ti_4 | S -> X | fall | 40 | 352.9 | 353.8 | 6.10 | 18.3 | 1.7 % | 339.5 | 369.4 | 200 |
| flintmux_mux2tg_1 | A0 -> X | rise | 10 | 179.4 | 179.2 | 2.97 | 8.9 | 1.7 % | 171.2 | 187.0 | 200 |
| flintmux_mux2tg_1 | A0 -> X | fall | 10 | 179.3 | 179.7 | 3.43 | 10.3 | 1.9 % | 170.0 | 188.5 | 200 |
| flintmux_mux2tg_1 | A1 -> X | rise | 10 | 185.4 | 185.2 | 3.06 | 9.2 | 1.7 % | 175.9 | 195.4 | 200 |
| flintmux_mux2tg_1 | A1 -> X | fall | 10 | 172.7 | 173.1 | 3.38 | 10.1 | 2.0 % | 163.2 | 181.3 | 200 |
| flintmux_mux2tg_1 | S -> X | rise | 10 | 238.2 | 238.1 | 4.04 | 12.1 | 1.7 % | 226.0 | 251.8 | 200 |
| flintmux_mux2tg_1 | S -> X | fall | 10 | 243.8 | 244.4 | 4.00 | 12.0 | 1.6 % | 235.1 | 253.0 | 200 |
| flintmux_mux2tg_2 | A0 -> X | rise | 20 | 198.2 | 198.6 | 3.59 | 10.8 | 1.8 % | 190.1 | 209.1 | 200 |
| flintmux_mux2tg_2 | A0 -> X | fall | 20 | 203.0 | 203.4 | 3.45 | 10.3 | 1.7 % | 194.0 | 211.8 | 200 |
| flintmux_mux2tg_2 | A1 -> X | rise | 20 | 204.8 | 204.9 | 3.81 | 11.4 | 1.9 % | 196.4 | 216.0 | 200 |
| flintmux_mux2tg_2 | A1 -> X | fall | 20 | 196.6 | 196.9 | 3.28 | 9.8 | 1.7 % | 188.8 | 205.4 | 200 |
| flintmux_mux2tg_2 | S -> X | rise | 20 | 257.6 | 257.5 | 4.39 | 13.2 | 1.7 % | 247.4 | 272.3 | 200 |
| flintmux_mux2tg_2 | S -> X | fall | 20 | 268.0 | 268.3 | 4.11 | 12.3 | 1.5 % | 258.6 | 280.4 | 200 |
| flintmux_mux2tg_4 | A0 -> X | rise | 40 | 212.2 | 212.7 | 3.43 | 10.3 | 1.6 % | 203.4 | 222.9 | 200 |
| flintmux_mux2tg_4 | A0 -> X | fall | 40 | 220.5 | 220.5 | 3.03 | 9.1 | 1.4 % | 213.3 | 227.2 | 200 |
| flintmux_mux2tg_4 | A1 -> X | rise | 40 | 217.9 | 218.5 | 3.08 | 9.2 | 1.4 % | 211.5 | 229.8 | 200 |
| flintmux_mux2tg_4 | A1 -> X | fall | 40 | 211.8 | 211.7 | 2.80 | 8.4 | 1.3 % | 203.8 | 220.7 | 200 |
| flintmux_mux2tg_4 | S -> X | rise | 40 | 272.3 | 273.2 | 3.58 | 10.7 | 1.3 % | 263.5 | 284.5 | 200 |
| flintmux_mux2tg_4 | S -> X | fall | 40 | 285.2 | 285.0 | 3.76 | 11.3 | 1.3 % | 274.2 | 293.5 | 200 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | fall | 10 | 286.3 | 286.4 | 4.14 | 12.4 | 1.4 % | 274.6 | 296.1 | 200 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | rise | 10 | 283.9 | 284.4 | 4.12 | 12.4 | 1.4 % | 274.5 | 296.8 | 200 |
| flintmux_sermux_1 | CK -> Y (D1 slot) | rise | 10 | 291.5 | 292.0 | 4.62 | 13.9 | 1.6 % | 277.4 | 302.4 | 200 |
| flintmux_sermux_1 | CK -> Y (D0 slot) | fall | 10 | 284.0 | 284.3 | 4.58 | 13.7 | 1.6 % | 271.3 | 299.2 | 200 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | rise | 10 | -7.6 | -7.5 | 3.89 | 11.7 | - | -19.0 | 3.7 | 200 |
| flintmux_sermux_1 | D0 - D1 slot mismatch | fall | 10 | -2.2 | -2.1 | 4.48 | 13.5 | - | -17.8 | 11.1 | 200 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | fall | 20 | 410.1 | 410.5 | 4.45 | 13.3 | 1.1 % | 397.2 | 422.2 | 200 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | rise | 20 | 404.9 | 405.8 | 5.05 | 15.2 | 1.2 % | 393.3 | 424.0 | 200 |
| flintmux_sermux_2 | CK -> Y (D1 slot) | rise | 20 | 401.4 | 401.6 | 4.68 | 14.0 | 1.2 % | 389.6 | 413.1 | 200 |
| flintmux_sermux_2 | CK -> Y (D0 slot) | fall | 20 | 396.9 | 397.2 | 4.58 | 13.7 | 1.2 % | 385.1 | 410.4 | 200 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | rise | 20 | 3.5 | 4.2 | 6.11 | 18.3 | - | -10.2 | 20.6 | 200 |
| flintmux_sermux_2 | D0 - D1 slot mismatch | fall | 20 | -13.2 | -13.3 | 5.37 | 16.1 | - | -27.3 | 3.1 | 200 |
| flintmux_dly2_1 | A -> X | rise | 10 | 525.9 | 526.4 | 8.99 | 27.0 | 1.7 % | 502.6 | 552.4 | 200 |
| flintmux_dly2_1 | A -> X | fall | 10 | 663.0 | 662.5 | 8.88 | 26.6 | 1.3 % | 627.1 | 688.3 | 200 |
| flintmux_dly4_1 | A -> X | rise | 10 | 1260.9 | 1259.6 | 13.23 | 39.7 | 1.0 % | 1228.1 | 1304.4 | 200 |
| flintmux_dly4_1 | A -> X | fall | 10 | 1162.1 | 1164.7 | 13.52 | 40.6 | 1.2 % | 1130.9 | 1201.7 | 200 |
| flintmux_dly8_1 | A -> X | rise | 10 | 1674.2 | 1676.2 | 15.78 | 47.3 | 0.9 % | 1636.9 | 1718.4 | 200 |
| flintmux_dly8_1 | A -> X | fall | 10 | 1658.4 | 1660.7 | 15.29 | 45.9 | 0.9 % | 1625.2 | 1718.3 | 200 |
