# PRBS7 eye bench: half-rate serialisers (issues 6, 12)

Measured on the Magic-extracted `flintmux_sermux_1` / `_2` (C parasitics) as built by the
issue-12 generator, and on the same bench built from kit cells, in one run per load. Regenerate with

    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 2,2.5,3,3.5,4,4.5,5,5.5,6,6.5,7,8 -j 2 --no-png
    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 2,2.5,3,3.5,4,4.5,5,6 --load-ff 40 -j 2 --no-png
    python -m bench.eye --collect reports/eye_tables.md --cost --cell flintmux_sermux_1 --cell flintmux_sermux_2

(160 runs, about 27 min on 2 shared cores; with PNGs they go to
`build/eye/<serialiser>_<corner>_<rate>G[_40fF].png`, not committed.) The rate grid is 0.5 Gb/s
(issue 12 allows a finer step than the integer one): on the integer grid sermux_2 tied the kit
reference at typ (5 / 5 Gb/s) and both drives tied it at slow (3 / 3); the half steps tell them
apart. That is a finer measurement of the same cells, not a faster cell.

## Bench (bench/eye.py)

- Pattern: PRBS7, x^7 + x^6 + 1, seed all ones (`flintmux/char/prbs.py`, committed as
  `tests/cases/prbs7.txt`). 8 unmeasured warm-up bits, then **2 periods = 254 measured bits**:
  127 is odd, so every pattern bit passes once through D0 and once through D1.
- Even bits on D0, odd bits on D1. Each data input changes half a UI after the CK edge that
  closes its latch, in the middle of its opaque half-period. The "D-CK pin margin" column is the
  smallest measured distance at the pins between a data change and its capturing CK edge (ideal UI/2).
- Drivers (kit `sg13g2_stdcell` schematic netlists): data PWL -> `sg13g2_inv_1` -> `sg13g2_inv_2` -> D0/D1;
  clock PWL -> `sg13g2_inv_2` -> `sg13g2_inv_4` -> CK. 25 ps 0-100 % source ramps.
- Load on Y: **10 fF plus the input of a kit `sg13g2_inv_2`**; the heavy case **40 fF** plus the same
  inverter (about the input of a driver slice's pre-driver).
- Corners: typ = mos_tt 1.20 V 25 C; slow = mos_ss 1.08 V 125 C. Max step 10 ps; crossings by a cubic
  through the four surrounding points (about 0.7 ps of a 2 ps-step run).
- The serialiser has its own supply source: **fJ/bit** = its supply energy over the 254 measured bits / 254
  (drivers and load excluded).
- Kit references (written to `build/eye/kitref/` at run time, kit schematic netlists, so without the
  wiring our extracted cells carry): `kitref_sermux` = two `sg13g2_dlhq_1` (D0 latch GATE = !CK through
  `sg13g2_inv_1`) + `sg13g2_mux2_1` (S=CK); `kitref_sermux_ebufn` = the same plus `sg13g2_ebufn_2`
  (TE_B = VSS) as the output stage.

## Definitions (all at the VDD/2 crossing of Y)

- **Eye height** = max over the sampling phase tau of (min Y of ones - max Y of zeros).
  **Eye width** = the contiguous span of tau around that maximum where every one is > 0.55 VDD and
  every zero < 0.45 VDD.
- **DDJ** = peak-to-peak of the crossing offsets (t_cross - t_k) after removing their mean: pattern,
  rise/fall and D0/D1 effects together.
- **DCD r/f** = mean high-pulse width minus mean low-pulse width (positive: falling crossings late).
- **DCD slot** = mean D0-slot width minus mean D1-slot width (includes the bench clock's duty error).
- **Mismatch** = mean CK-pin-to-Y delay of D0 slots (CK rising) minus that of D1 slots (CK falling).
- Crossing-based figures are shown only when there are no bit errors ("-" = eye shut).
- **Max rate**: eye width > 0.7 UI, and every lower swept rate open too.

## Results (bench load 10 fF first, then 40 fF; cost table last)

| serialiser | corner | Gb/s | UI ps | eye H mV | eye W ps | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | mismatch ps | CK->Y D0/D1 ps | CK duty | D-CK pin margin ps | fJ/bit | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_sermux_1 | typ | 2 | 500.0 | 1201 | 476.6 | 0.95 | 10.2 | +2.0 | +8.6 | +0.7 | 242/241 | 0.505 | 240 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 2.5 | 400.0 | 1201 | 381.2 | 0.95 | 10.2 | +2.0 | +8.5 | +0.8 | 242/241 | 0.506 | 190 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 3 | 333.3 | 1201 | 317.7 | 0.95 | 10.2 | +2.1 | +8.4 | +0.8 | 242/241 | 0.508 | 157 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 3.5 | 285.7 | 1200 | 267.9 | 0.94 | 10.1 | +2.4 | +8.5 | +0.8 | 242/241 | 0.509 | 133 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 4 | 250.0 | 1199 | 230.5 | 0.92 | 10.7 | +2.9 | +9.1 | +0.5 | 242/241 | 0.510 | 115 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 4.5 | 222.2 | 1196 | 201.4 | 0.91 | 11.5 | +3.5 | +9.0 | +0.6 | 241/241 | 0.511 | 101 | 160.5 | 0 |
| flintmux_sermux_1 | typ | 5 | 200.0 | 1190 | 178.1 | 0.89 | 14.3 | +2.6 | +9.0 | +0.5 | 241/240 | 0.513 | 90 | 160.1 | 0 |
| flintmux_sermux_1 | typ | 5.5 | 181.8 | 1174 | 153.4 | 0.84 | 18.0 | -0.9 | +8.7 | +0.8 | 240/239 | 0.514 | 81 | 159.9 | 0 |
| flintmux_sermux_1 | typ | 6 | 166.7 | 1048 | 130.2 | 0.78 | 27.4 | -6.1 | +8.1 | +1.2 | 238/237 | 0.516 | 74 | 159.2 | 0 |
| flintmux_sermux_1 | typ | 6.5 | 153.8 | 633 | 93.8 | 0.61 | 49.7 | -9.7 | +9.1 | +1.0 | 236/235 | 0.518 | 67 | 157.8 | 0 |
| flintmux_sermux_1 | typ | 7 | 142.9 | 131 | 0.0 | 0.00 | 119.8 | -18.1 | +1.2 | +5.1 | 234/229 | 0.520 | 62 | 155.7 | 0 |
| flintmux_sermux_1 | typ | 8 | 125.0 | -1149 | 0.0 | 0.00 | - | - | - | - | - | - | 53 | 149.7 | 45 (eye shut) |
| flintmux_sermux_1 | slow | 2 | 500.0 | 1081 | 476.6 | 0.95 | 15.8 | +2.2 | +11.0 | +1.5 | 388/386 | 0.507 | 236 | 128.5 | 0 |
| flintmux_sermux_1 | slow | 2.5 | 400.0 | 1079 | 375.0 | 0.94 | 16.2 | +3.1 | +11.0 | +1.4 | 387/386 | 0.509 | 186 | 128.5 | 0 |
| flintmux_sermux_1 | slow | 3 | 333.3 | 1076 | 296.9 | 0.89 | 19.8 | +3.4 | +11.0 | +1.4 | 386/385 | 0.510 | 153 | 128.1 | 0 |
| flintmux_sermux_1 | slow | 3.5 | 285.7 | 1060 | 241.1 | 0.84 | 31.7 | -5.2 | +9.5 | +2.3 | 384/382 | 0.512 | 130 | 127.8 | 0 |
| flintmux_sermux_1 | slow | 4 | 250.0 | 654 | 164.1 | 0.66 | 67.6 | -17.6 | +8.6 | +3.0 | 380/377 | 0.515 | 112 | 126.6 | 0 |
| flintmux_sermux_1 | slow | 4.5 | 222.2 | -128 | 0.0 | 0.00 | - | - | - | - | - | - | 98 | 124.0 | 8 (eye shut) |
| flintmux_sermux_1 | slow | 5 | 200.0 | -1038 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 120.0 | 51 (eye shut) |
| flintmux_sermux_1 | slow | 5.5 | 181.8 | -1077 | 0.0 | 0.00 | - | - | - | - | - | - | 79 | 115.1 | 78 (eye shut) |
| flintmux_sermux_1 | slow | 6 | 166.7 | -1085 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 109.6 | 86 (eye shut) |
| flintmux_sermux_1 | slow | 6.5 | 153.8 | -1088 | 0.0 | 0.00 | - | - | - | - | - | - | 66 | 102.7 | 106 (eye shut) |
| flintmux_sermux_1 | slow | 7 | 142.9 | -1083 | 0.0 | 0.00 | - | - | - | - | - | - | 62 | 94.0 | 124 (eye shut) |
| flintmux_sermux_1 | slow | 8 | 125.0 | -4 | 0.0 | 0.00 | - | - | - | - | - | - | 54 | 71.6 | 123 (eye shut) |
| flintmux_sermux_2 | typ | 2 | 500.0 | 1201 | 476.6 | 0.95 | 9.6 | +2.8 | +8.3 | +0.9 | 249/248 | 0.505 | 240 | 163.7 | 0 |
| flintmux_sermux_2 | typ | 2.5 | 400.0 | 1200 | 381.2 | 0.95 | 9.6 | +2.9 | +8.2 | +0.9 | 249/248 | 0.506 | 190 | 163.7 | 0 |
| flintmux_sermux_2 | typ | 3 | 333.3 | 1201 | 312.5 | 0.94 | 9.6 | +3.2 | +8.2 | +0.9 | 249/248 | 0.508 | 157 | 163.7 | 0 |
| flintmux_sermux_2 | typ | 3.5 | 285.7 | 1200 | 267.9 | 0.94 | 9.7 | +4.0 | +8.5 | +0.8 | 249/248 | 0.509 | 133 | 163.6 | 0 |
| flintmux_sermux_2 | typ | 4 | 250.0 | 1197 | 226.6 | 0.91 | 11.0 | +5.2 | +9.3 | +0.4 | 248/248 | 0.510 | 115 | 163.6 | 0 |
| flintmux_sermux_2 | typ | 4.5 | 222.2 | 1194 | 197.9 | 0.89 | 15.0 | +6.5 | +9.7 | +0.2 | 247/247 | 0.511 | 101 | 163.1 | 0 |
| flintmux_sermux_2 | typ | 5 | 200.0 | 1186 | 168.8 | 0.84 | 20.5 | +6.0 | +10.2 | -0.0 | 245/245 | 0.513 | 90 | 162.7 | 0 |
| flintmux_sermux_2 | typ | 5.5 | 181.8 | 1139 | 144.9 | 0.80 | 27.8 | +2.6 | +9.9 | +0.2 | 244/243 | 0.514 | 81 | 162.4 | 0 |
| flintmux_sermux_2 | typ | 6 | 166.7 | 862 | 109.4 | 0.66 | 46.3 | -1.4 | +9.8 | +0.3 | 241/241 | 0.516 | 74 | 161.4 | 0 |
| flintmux_sermux_2 | typ | 6.5 | 153.8 | 323 | 57.7 | 0.38 | 78.7 | -4.9 | +10.2 | +0.4 | 238/237 | 0.518 | 67 | 159.7 | 0 |
| flintmux_sermux_2 | typ | 7 | 142.9 | -170 | 0.0 | 0.00 | - | - | - | - | - | - | 62 | 157.3 | 10 (eye shut) |
| flintmux_sermux_2 | typ | 8 | 125.0 | -1167 | 0.0 | 0.00 | - | - | - | - | - | - | 53 | 150.9 | 52 (eye shut) |
| flintmux_sermux_2 | slow | 2 | 500.0 | 1080 | 468.8 | 0.94 | 14.8 | +1.9 | +10.9 | +1.5 | 399/397 | 0.507 | 236 | 130.8 | 0 |
| flintmux_sermux_2 | slow | 2.5 | 400.0 | 1078 | 368.8 | 0.92 | 15.7 | +3.9 | +11.4 | +1.2 | 398/396 | 0.509 | 186 | 130.7 | 0 |
| flintmux_sermux_2 | slow | 3 | 333.3 | 1074 | 291.7 | 0.88 | 23.4 | +5.2 | +12.3 | +0.8 | 395/394 | 0.510 | 153 | 130.3 | 0 |
| flintmux_sermux_2 | slow | 3.5 | 285.7 | 1020 | 227.7 | 0.80 | 44.3 | -3.4 | +11.1 | +1.5 | 391/389 | 0.512 | 130 | 129.8 | 0 |
| flintmux_sermux_2 | slow | 4 | 250.0 | 370 | 121.1 | 0.48 | 107.0 | -15.6 | +8.9 | +2.9 | 384/381 | 0.515 | 112 | 128.1 | 0 |
| flintmux_sermux_2 | slow | 4.5 | 222.2 | -384 | 0.0 | 0.00 | - | - | - | - | - | - | 98 | 125.2 | 32 (eye shut) |
| flintmux_sermux_2 | slow | 5 | 200.0 | -1056 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 120.9 | 54 (eye shut) |
| flintmux_sermux_2 | slow | 5.5 | 181.8 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 79 | 115.9 | 83 (eye shut) |
| flintmux_sermux_2 | slow | 6 | 166.7 | -1086 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 110.3 | 87 (eye shut) |
| flintmux_sermux_2 | slow | 6.5 | 153.8 | -1088 | 0.0 | 0.00 | - | - | - | - | - | - | 66 | 103.2 | 93 (eye shut) |
| flintmux_sermux_2 | slow | 7 | 142.9 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 62 | 94.3 | 124 (eye shut) |
| flintmux_sermux_2 | slow | 8 | 125.0 | -9 | 0.0 | 0.00 | - | - | - | - | - | - | 54 | 71.7 | 121 (eye shut) |
| kitref_sermux | typ | 2 | 500.0 | 1200 | 421.9 | 0.84 | 61.1 | +51.1 | +9.9 | +0.8 | 159/158 | 0.506 | 243 | 42.0 | 0 |
| kitref_sermux | typ | 2.5 | 400.0 | 1199 | 325.0 | 0.81 | 61.1 | +51.1 | +9.9 | +0.8 | 159/158 | 0.507 | 193 | 42.0 | 0 |
| kitref_sermux | typ | 3 | 333.3 | 1199 | 260.4 | 0.78 | 61.1 | +51.1 | +10.0 | +0.8 | 159/158 | 0.509 | 160 | 41.9 | 0 |
| kitref_sermux | typ | 3.5 | 285.7 | 1195 | 214.3 | 0.75 | 60.9 | +51.0 | +10.3 | +0.6 | 158/158 | 0.510 | 136 | 41.9 | 0 |
| kitref_sermux | typ | 4 | 250.0 | 1183 | 175.8 | 0.70 | 61.3 | +50.8 | +10.7 | +0.4 | 158/157 | 0.512 | 118 | 41.9 | 0 |
| kitref_sermux | typ | 4.5 | 222.2 | 1149 | 149.3 | 0.67 | 62.3 | +50.3 | +11.2 | +0.2 | 156/156 | 0.513 | 104 | 41.7 | 0 |
| kitref_sermux | typ | 5 | 200.0 | 1084 | 121.9 | 0.61 | 63.7 | +48.1 | +11.9 | -0.2 | 155/155 | 0.514 | 93 | 41.6 | 0 |
| kitref_sermux | typ | 5.5 | 181.8 | 958 | 96.6 | 0.53 | 71.2 | +46.5 | +9.8 | +0.9 | 154/153 | 0.516 | 84 | 41.4 | 0 |
| kitref_sermux | typ | 6 | 166.7 | 726 | 62.5 | 0.38 | 91.8 | +50.5 | +3.2 | +4.1 | 155/151 | 0.517 | 76 | 41.0 | 0 |
| kitref_sermux | typ | 6.5 | 153.8 | 352 | 16.8 | 0.11 | 123.0 | +60.2 | -3.2 | +7.4 | 154/147 | 0.519 | 70 | 40.5 | 0 |
| kitref_sermux | typ | 7 | 142.9 | 34 | 0.0 | 0.00 | - | - | - | - | - | - | 64 | 39.9 | 32 (eye shut) |
| kitref_sermux | typ | 8 | 125.0 | -872 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 38.5 | 66 (eye shut) |
| kitref_sermux | slow | 2 | 500.0 | 1079 | 390.6 | 0.78 | 95.0 | +78.8 | +12.0 | +1.7 | 251/250 | 0.508 | 241 | 33.3 | 0 |
| kitref_sermux | slow | 2.5 | 400.0 | 1072 | 281.2 | 0.70 | 94.7 | +78.6 | +12.9 | +1.2 | 250/249 | 0.510 | 191 | 33.2 | 0 |
| kitref_sermux | slow | 3 | 333.3 | 1029 | 218.8 | 0.66 | 96.5 | +76.8 | +14.3 | +0.6 | 247/246 | 0.512 | 158 | 33.1 | 0 |
| kitref_sermux | slow | 3.5 | 285.7 | 884 | 156.2 | 0.55 | 110.3 | +73.3 | +10.4 | +2.4 | 245/242 | 0.513 | 134 | 32.8 | 0 |
| kitref_sermux | slow | 4 | 250.0 | 476 | 62.5 | 0.25 | 169.7 | +88.4 | -7.2 | +11.3 | 246/235 | 0.515 | 116 | 32.3 | 0 |
| kitref_sermux | slow | 4.5 | 222.2 | -51 | 0.0 | 0.00 | - | - | - | - | - | - | 102 | 31.5 | 32 (eye shut) |
| kitref_sermux | slow | 5 | 200.0 | -758 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 30.6 | 56 (eye shut) |
| kitref_sermux | slow | 5.5 | 181.8 | -1028 | 0.0 | 0.00 | - | - | - | - | - | - | 82 | 29.8 | 78 (eye shut) |
| kitref_sermux | slow | 6 | 166.7 | -1073 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 29.1 | 65 (eye shut) |
| kitref_sermux | slow | 6.5 | 153.8 | -1078 | 0.0 | 0.00 | - | - | - | - | - | - | 68 | 28.6 | 65 (eye shut) |
| kitref_sermux | slow | 7 | 142.9 | -1080 | 0.0 | 0.00 | - | - | - | - | - | - | 63 | 28.1 | 70 (eye shut) |
| kitref_sermux | slow | 8 | 125.0 | -1090 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 26.3 | 86 (eye shut) |
| kitref_sermux_ebufn | typ | 2 | 500.0 | 1200 | 445.3 | 0.89 | 47.0 | +32.7 | +12.8 | -0.6 | 222/223 | 0.506 | 243 | 47.8 | 0 |
| kitref_sermux_ebufn | typ | 2.5 | 400.0 | 1198 | 343.8 | 0.86 | 47.1 | +32.7 | +12.8 | -0.6 | 222/222 | 0.507 | 193 | 47.8 | 0 |
| kitref_sermux_ebufn | typ | 3 | 333.3 | 1195 | 276.0 | 0.83 | 47.3 | +32.7 | +12.8 | -0.6 | 222/222 | 0.509 | 160 | 47.8 | 0 |
| kitref_sermux_ebufn | typ | 3.5 | 285.7 | 1191 | 227.7 | 0.80 | 47.1 | +32.5 | +13.1 | -0.7 | 221/222 | 0.510 | 136 | 47.8 | 0 |
| kitref_sermux_ebufn | typ | 4 | 250.0 | 1181 | 191.4 | 0.77 | 46.9 | +32.2 | +13.3 | -0.9 | 221/222 | 0.512 | 118 | 47.7 | 0 |
| kitref_sermux_ebufn | typ | 4.5 | 222.2 | 1162 | 166.7 | 0.75 | 47.1 | +31.7 | +13.6 | -1.0 | 220/221 | 0.513 | 104 | 47.6 | 0 |
| kitref_sermux_ebufn | typ | 5 | 200.0 | 1125 | 140.6 | 0.70 | 48.8 | +30.6 | +13.3 | -0.9 | 219/220 | 0.514 | 93 | 47.5 | 0 |
| kitref_sermux_ebufn | typ | 5.5 | 181.8 | 1048 | 119.3 | 0.66 | 51.6 | +28.6 | +11.3 | +0.1 | 220/219 | 0.516 | 84 | 47.3 | 0 |
| kitref_sermux_ebufn | typ | 6 | 166.7 | 915 | 91.1 | 0.55 | 66.4 | +31.1 | +4.0 | +3.7 | 221/218 | 0.517 | 76 | 47.1 | 0 |
| kitref_sermux_ebufn | typ | 6.5 | 153.8 | 565 | 40.9 | 0.27 | 102.5 | +43.5 | +0.3 | +5.7 | 221/215 | 0.519 | 70 | 46.6 | 0 |
| kitref_sermux_ebufn | typ | 7 | 142.9 | 71 | 0.0 | 0.00 | - | - | - | - | - | - | 64 | 45.7 | 16 (eye shut) |
| kitref_sermux_ebufn | typ | 8 | 125.0 | -1196 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 42.3 | 58 (eye shut) |
| kitref_sermux_ebufn | slow | 2 | 500.0 | 1075 | 406.2 | 0.81 | 72.6 | +48.0 | +16.3 | -0.5 | 350/351 | 0.508 | 241 | 37.8 | 0 |
| kitref_sermux_ebufn | slow | 2.5 | 400.0 | 1069 | 312.5 | 0.78 | 72.3 | +47.5 | +16.8 | -0.7 | 349/350 | 0.510 | 191 | 37.8 | 0 |
| kitref_sermux_ebufn | slow | 3 | 333.3 | 1042 | 244.8 | 0.73 | 73.2 | +45.8 | +17.3 | -0.9 | 348/349 | 0.512 | 158 | 37.7 | 0 |
| kitref_sermux_ebufn | slow | 3.5 | 285.7 | 970 | 192.0 | 0.67 | 78.7 | +41.7 | +12.0 | +1.7 | 348/346 | 0.513 | 134 | 37.5 | 0 |
| kitref_sermux_ebufn | slow | 4 | 250.0 | 714 | 109.4 | 0.44 | 128.0 | +54.9 | -2.8 | +9.1 | 351/342 | 0.515 | 116 | 37.1 | 0 |
| kitref_sermux_ebufn | slow | 4.5 | 222.2 | -27 | 0.0 | 0.00 | - | - | - | - | - | - | 102 | 36.1 | 16 (eye shut) |
| kitref_sermux_ebufn | slow | 5 | 200.0 | -1075 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 33.5 | 52 (eye shut) |
| kitref_sermux_ebufn | slow | 5.5 | 181.8 | -1080 | 0.0 | 0.00 | - | - | - | - | - | - | 82 | 32.3 | 72 (eye shut) |
| kitref_sermux_ebufn | slow | 6 | 166.7 | -1080 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 31.2 | 70 (eye shut) |
| kitref_sermux_ebufn | slow | 6.5 | 153.8 | -1080 | 0.0 | 0.00 | - | - | - | - | - | - | 68 | 30.3 | 64 (eye shut) |
| kitref_sermux_ebufn | slow | 7 | 142.9 | -1103 | 0.0 | 0.00 | - | - | - | - | - | - | 63 | 29.7 | 65 (eye shut) |
| kitref_sermux_ebufn | slow | 8 | 125.0 | -1133 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 27.7 | 124 (eye shut) |

| serialiser | corner | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|
| flintmux_sermux_1 | typ | 6 Gb/s |
| flintmux_sermux_1 | slow | 3.5 Gb/s |
| flintmux_sermux_2 | typ | 5.5 Gb/s |
| flintmux_sermux_2 | slow | 3.5 Gb/s |
| kitref_sermux | typ | 4 Gb/s |
| kitref_sermux | slow | 2.5 Gb/s |
| kitref_sermux_ebufn | typ | 5 Gb/s |
| kitref_sermux_ebufn | slow | 3 Gb/s |

### Load 40 fF + kit sg13g2_inv_2

| serialiser | corner | load fF | Gb/s | UI ps | eye H mV | eye W ps | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | mismatch ps | CK->Y D0/D1 ps | CK duty | D-CK pin margin ps | fJ/bit | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_sermux_1 | typ | 40 | 2 | 500.0 | 1199 | 460.9 | 0.92 | 17.5 | -22.0 | +8.5 | +0.8 | 291/291 | 0.505 | 240 | 171.9 | 0 |
| flintmux_sermux_1 | typ | 40 | 2.5 | 400.0 | 1194 | 362.5 | 0.91 | 18.7 | -23.2 | +8.5 | +0.8 | 291/290 | 0.506 | 190 | 171.8 | 0 |
| flintmux_sermux_1 | typ | 40 | 3 | 333.3 | 1177 | 291.7 | 0.88 | 22.5 | -26.2 | +8.7 | +0.7 | 290/289 | 0.508 | 157 | 171.6 | 0 |
| flintmux_sermux_1 | typ | 40 | 3.5 | 285.7 | 1121 | 236.6 | 0.83 | 29.5 | -31.2 | +9.7 | +0.2 | 288/287 | 0.509 | 133 | 171.1 | 0 |
| flintmux_sermux_1 | typ | 40 | 4 | 250.0 | 999 | 191.4 | 0.77 | 41.1 | -36.4 | +11.4 | -0.6 | 284/284 | 0.510 | 115 | 170.3 | 0 |
| flintmux_sermux_1 | typ | 40 | 4.5 | 222.2 | 785 | 145.8 | 0.66 | 54.9 | -40.4 | +14.0 | -2.0 | 278/280 | 0.511 | 101 | 168.9 | 0 |
| flintmux_sermux_1 | typ | 40 | 5 | 200.0 | 518 | 106.3 | 0.53 | 72.7 | -40.8 | +17.2 | -3.5 | 272/275 | 0.513 | 90 | 167.4 | 0 |
| flintmux_sermux_1 | typ | 40 | 6 | 166.7 | 68 | 0.0 | 0.00 | 124.0 | -35.3 | +15.6 | -2.6 | 260/262 | 0.516 | 74 | 164.4 | 0 |
| flintmux_sermux_1 | slow | 40 | 2 | 500.0 | 1055 | 437.5 | 0.88 | 36.5 | -38.6 | +11.7 | +1.1 | 463/462 | 0.507 | 236 | 137.2 | 0 |
| flintmux_sermux_1 | slow | 40 | 2.5 | 400.0 | 916 | 312.5 | 0.78 | 61.2 | -51.3 | +13.9 | -0.0 | 455/455 | 0.509 | 186 | 136.2 | 0 |
| flintmux_sermux_1 | slow | 40 | 3 | 333.3 | 575 | 203.1 | 0.61 | 98.4 | -58.5 | +21.3 | -3.7 | 440/443 | 0.510 | 153 | 134.4 | 0 |
| flintmux_sermux_1 | slow | 40 | 3.5 | 285.7 | 215 | 89.3 | 0.31 | 147.1 | -51.5 | +19.2 | -2.6 | 424/427 | 0.512 | 130 | 132.6 | 0 |
| flintmux_sermux_1 | slow | 40 | 4 | 250.0 | -128 | 0.0 | 0.00 | - | - | - | - | - | - | 112 | 130.4 | 24 (eye shut) |
| flintmux_sermux_1 | slow | 40 | 4.5 | 222.2 | -639 | 0.0 | 0.00 | - | - | - | - | - | - | 98 | 127.2 | 59 (eye shut) |
| flintmux_sermux_1 | slow | 40 | 5 | 200.0 | -1059 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 122.2 | 72 (eye shut) |
| flintmux_sermux_1 | slow | 40 | 6 | 166.7 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 110.9 | 96 (eye shut) |
| flintmux_sermux_2 | typ | 40 | 2 | 500.0 | 1199 | 468.8 | 0.94 | 14.2 | -16.3 | +8.1 | +1.0 | 288/287 | 0.505 | 240 | 174.9 | 0 |
| flintmux_sermux_2 | typ | 40 | 2.5 | 400.0 | 1197 | 368.8 | 0.92 | 14.5 | -16.5 | +8.0 | +1.0 | 288/287 | 0.506 | 190 | 174.8 | 0 |
| flintmux_sermux_2 | typ | 40 | 3 | 333.3 | 1192 | 302.1 | 0.91 | 16.3 | -17.6 | +8.2 | +0.9 | 287/286 | 0.508 | 157 | 174.7 | 0 |
| flintmux_sermux_2 | typ | 40 | 3.5 | 285.7 | 1176 | 250.0 | 0.88 | 20.4 | -19.8 | +8.8 | +0.6 | 286/285 | 0.509 | 133 | 174.3 | 0 |
| flintmux_sermux_2 | typ | 40 | 4 | 250.0 | 1118 | 203.1 | 0.81 | 27.8 | -23.1 | +10.3 | -0.1 | 283/283 | 0.510 | 115 | 173.7 | 0 |
| flintmux_sermux_2 | typ | 40 | 4.5 | 222.2 | 955 | 166.7 | 0.75 | 39.5 | -27.2 | +11.6 | -0.8 | 279/280 | 0.511 | 101 | 172.5 | 0 |
| flintmux_sermux_2 | typ | 40 | 5 | 200.0 | 669 | 128.1 | 0.64 | 54.4 | -29.1 | +15.6 | -2.7 | 273/275 | 0.513 | 90 | 170.8 | 0 |
| flintmux_sermux_2 | typ | 40 | 6 | 166.7 | 68 | 0.0 | 0.00 | 126.2 | -21.0 | +18.2 | -3.9 | 260/264 | 0.516 | 74 | 167.2 | 0 |
| flintmux_sermux_2 | slow | 40 | 2 | 500.0 | 1072 | 445.3 | 0.89 | 27.2 | -28.6 | +11.0 | +1.5 | 459/457 | 0.507 | 236 | 139.7 | 0 |
| flintmux_sermux_2 | slow | 40 | 2.5 | 400.0 | 1017 | 337.5 | 0.84 | 42.8 | -36.5 | +12.5 | +0.7 | 454/453 | 0.509 | 186 | 139.0 | 0 |
| flintmux_sermux_2 | slow | 40 | 3 | 333.3 | 724 | 234.4 | 0.70 | 74.7 | -46.6 | +18.0 | -2.1 | 442/444 | 0.510 | 153 | 137.3 | 0 |
| flintmux_sermux_2 | slow | 40 | 3.5 | 285.7 | 259 | 120.5 | 0.42 | 126.6 | -41.5 | +20.3 | -3.1 | 426/429 | 0.512 | 130 | 135.1 | 0 |
| flintmux_sermux_2 | slow | 40 | 4 | 250.0 | -190 | 0.0 | 0.00 | - | - | - | - | - | - | 112 | 132.3 | 25 (eye shut) |
| flintmux_sermux_2 | slow | 40 | 4.5 | 222.2 | -722 | 0.0 | 0.00 | - | - | - | - | - | - | 98 | 128.5 | 62 (eye shut) |
| flintmux_sermux_2 | slow | 40 | 5 | 200.0 | -1067 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 123.2 | 70 (eye shut) |
| flintmux_sermux_2 | slow | 40 | 6 | 166.7 | -1084 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 111.5 | 93 (eye shut) |
| kitref_sermux | typ | 40 | 2 | 500.0 | 1169 | 421.9 | 0.84 | 53.2 | +22.3 | +12.8 | -0.6 | 239/239 | 0.506 | 243 | 52.8 | 0 |
| kitref_sermux | typ | 40 | 2.5 | 400.0 | 1089 | 312.5 | 0.78 | 57.8 | +17.3 | +13.9 | -1.1 | 235/237 | 0.507 | 193 | 52.3 | 0 |
| kitref_sermux | typ | 40 | 3 | 333.3 | 922 | 229.2 | 0.69 | 73.1 | +14.5 | +16.2 | -2.3 | 228/231 | 0.509 | 160 | 51.4 | 0 |
| kitref_sermux | typ | 40 | 3.5 | 285.7 | 682 | 156.2 | 0.55 | 100.8 | +18.3 | +19.7 | -4.1 | 219/223 | 0.510 | 136 | 50.2 | 0 |
| kitref_sermux | typ | 40 | 4 | 250.0 | 432 | 85.9 | 0.34 | 133.9 | +26.7 | +23.1 | -5.7 | 209/214 | 0.512 | 118 | 49.0 | 0 |
| kitref_sermux | typ | 40 | 4.5 | 222.2 | 222 | 27.8 | 0.12 | 163.5 | +33.1 | +25.3 | -6.9 | 199/206 | 0.513 | 104 | 47.8 | 0 |
| kitref_sermux | typ | 40 | 5 | 200.0 | 74 | 0.0 | 0.00 | 186.5 | +36.1 | +27.9 | -8.2 | 190/198 | 0.514 | 93 | 46.8 | 0 |
| kitref_sermux | typ | 40 | 6 | 166.7 | -232 | 0.0 | 0.00 | - | - | - | - | - | - | 76 | 44.9 | 55 (eye shut) |
| kitref_sermux | slow | 40 | 2 | 500.0 | 770 | 312.5 | 0.62 | 136.6 | +40.7 | +22.9 | -3.7 | 359/363 | 0.508 | 241 | 40.7 | 0 |
| kitref_sermux | slow | 40 | 2.5 | 400.0 | 409 | 137.5 | 0.34 | 216.1 | +60.2 | +29.6 | -7.1 | 333/340 | 0.510 | 191 | 39.0 | 0 |
| kitref_sermux | slow | 40 | 3 | 333.3 | 139 | 0.0 | 0.00 | 280.4 | +71.7 | +34.5 | -9.5 | 309/319 | 0.512 | 158 | 37.6 | 0 |
| kitref_sermux | slow | 40 | 3.5 | 285.7 | -65 | 0.0 | 0.00 | - | - | - | - | - | - | 134 | 36.4 | 18 (eye shut) |
| kitref_sermux | slow | 40 | 4 | 250.0 | -340 | 0.0 | 0.00 | - | - | - | - | - | - | 116 | 35.2 | 69 (eye shut) |
| kitref_sermux | slow | 40 | 4.5 | 222.2 | -661 | 0.0 | 0.00 | - | - | - | - | - | - | 102 | 34.0 | 71 (eye shut) |
| kitref_sermux | slow | 40 | 5 | 200.0 | -956 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 32.5 | 89 (eye shut) |
| kitref_sermux | slow | 40 | 6 | 166.7 | -1049 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 30.6 | 78 (eye shut) |
| kitref_sermux_ebufn | typ | 40 | 2 | 500.0 | 1170 | 429.7 | 0.86 | 41.0 | -20.9 | +12.7 | -0.6 | 297/298 | 0.506 | 243 | 58.8 | 0 |
| kitref_sermux_ebufn | typ | 40 | 2.5 | 400.0 | 1105 | 325.0 | 0.81 | 47.2 | -25.3 | +13.4 | -0.9 | 295/295 | 0.507 | 193 | 58.4 | 0 |
| kitref_sermux_ebufn | typ | 40 | 3 | 333.3 | 980 | 250.0 | 0.75 | 57.1 | -29.5 | +15.2 | -1.8 | 290/292 | 0.509 | 160 | 57.7 | 0 |
| kitref_sermux_ebufn | typ | 40 | 3.5 | 285.7 | 802 | 187.5 | 0.66 | 69.6 | -30.0 | +18.2 | -3.3 | 283/286 | 0.510 | 136 | 56.7 | 0 |
| kitref_sermux_ebufn | typ | 40 | 4 | 250.0 | 583 | 125.0 | 0.50 | 90.1 | -25.6 | +21.5 | -5.0 | 275/280 | 0.512 | 118 | 55.7 | 0 |
| kitref_sermux_ebufn | typ | 40 | 4.5 | 222.2 | 380 | 72.9 | 0.33 | 118.7 | -18.1 | +23.9 | -6.1 | 267/273 | 0.513 | 104 | 54.6 | 0 |
| kitref_sermux_ebufn | typ | 40 | 5 | 200.0 | 198 | 21.9 | 0.11 | 146.3 | -11.1 | +24.9 | -6.7 | 260/266 | 0.514 | 93 | 53.5 | 0 |
| kitref_sermux_ebufn | typ | 40 | 6 | 166.7 | -105 | 0.0 | 0.00 | - | - | - | - | - | - | 76 | 51.5 | 10 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 2 | 500.0 | 851 | 367.2 | 0.73 | 90.7 | -37.2 | +20.6 | -2.6 | 457/460 | 0.508 | 241 | 45.7 | 0 |
| kitref_sermux_ebufn | slow | 40 | 2.5 | 400.0 | 558 | 212.5 | 0.53 | 137.0 | -29.5 | +27.3 | -6.0 | 438/444 | 0.510 | 191 | 44.3 | 0 |
| kitref_sermux_ebufn | slow | 40 | 3 | 333.3 | 275 | 78.1 | 0.23 | 205.3 | -12.1 | +32.1 | -8.3 | 418/427 | 0.512 | 158 | 42.9 | 0 |
| kitref_sermux_ebufn | slow | 40 | 3.5 | 285.7 | 52 | 0.0 | 0.00 | 262.1 | -3.0 | +24.3 | -4.5 | 404/408 | 0.513 | 134 | 41.7 | 0 |
| kitref_sermux_ebufn | slow | 40 | 4 | 250.0 | -189 | 0.0 | 0.00 | - | - | - | - | - | - | 116 | 40.5 | 46 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 4.5 | 222.2 | -600 | 0.0 | 0.00 | - | - | - | - | - | - | 102 | 39.0 | 70 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 5 | 200.0 | -1078 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 36.0 | 88 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 6 | 166.7 | -1076 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 33.1 | 69 (eye shut) |

| serialiser | corner | load fF | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|---|
| flintmux_sermux_1 | typ | 40 | 4 Gb/s |
| flintmux_sermux_1 | slow | 40 | 2.5 Gb/s |
| flintmux_sermux_2 | typ | 40 | 4.5 Gb/s |
| flintmux_sermux_2 | slow | 40 | 3 Gb/s |
| kitref_sermux | typ | 40 | 2.5 Gb/s |
| kitref_sermux | slow | 40 | below 2 Gb/s |
| kitref_sermux_ebufn | typ | 40 | 3 Gb/s |
| kitref_sermux_ebufn | slow | 40 | 2 Gb/s |

| serialiser | area um2 | CK input cap fF (typ Liberty) | fJ/bit at 4 Gb/s typ (PRBS7, supply of the serialiser only) |
|---|---|---|---|
| flintmux_sermux_1 | 146.97 | 26.07 | 160.8 |
| flintmux_sermux_2 | 152.41 | 26.07 | 163.6 |
| kitref_sermux (kit cells, schematic netlists) | 85.28 | 10.20 | 41.9 |
| kitref_sermux_ebufn (kit cells, schematic netlists) | 103.42 | 10.20 | 47.7 |

## Against the kit, and what `make check` enforces

**10 fF + inv_2 (the bench load).** Maximum rate (eye width > 0.7 UI, every lower rate open;
0.5 Gb/s grid, extracted):

| serialiser | typ | slow | issue-12 goal |
|---|---|---|---|
| flintmux_sermux_1 | **6 Gb/s** (0.78 UI; 0.61 at 6.5) | **3.5 Gb/s** (0.84 UI; 0.66 at 4) | 8 / 5 Gb/s: **not met** |
| flintmux_sermux_2 | **5.5 Gb/s** (0.80 UI; 0.66 at 6) | **3.5 Gb/s** (0.80 UI; 0.48 at 4) | 8 / 5 Gb/s: **not met** |
| kitref_sermux_ebufn | 5 Gb/s (0.70 UI; 0.66 at 5.5) | 3 Gb/s (0.73 UI; 0.67 at 3.5) | |
| kitref_sermux | 4 Gb/s | 2.5 Gb/s | |
| previous flintmux_sermux_1 (before issue 12) | 2 Gb/s | 1.5 Gb/s | |

The cells are those of the CK-input-buffer draw (generators/mux.py; reports/sermux_sizing.md,
section 3); this session changed the measurement grid, not the cells. The integer grid read
sermux_2 typ and both slow rates as ties with the kit reference (5 / 3 Gb/s); on the 0.5 Gb/s grid
both drives are above it at both corners (x1 6 / 3.5, x2 5.5 / 3.5 against 5 / 3).

- **Floor against `kitref_sermux_ebufn`** (same run, same rates):
  - Maximum rate: above the kit's at both corners, both drives (above).
  - DDJ and |DCD r/f| are smaller at every rate where both are measured (no bit errors), both
    corners, both drives. At the claimed rates: sermux_1 typ 6 Gb/s DDJ 27.4 / |DCD| 6.1 ps against the
    kit's 66.4 / 31.1; slow 3.5 Gb/s 31.7 / 5.2 against 78.7 / 41.7. sermux_2 typ 5.5 Gb/s 27.8 / 2.6
    against 51.6 / 28.6; slow 3.5 Gb/s 44.3 / 3.4 against 78.7 / 41.7.
- **At 4 Gb/s typ** (issue-12 figures): DDJ 10.7 / 11.0 ps (goal 10: not met; kit 46.9), DCD r/f
  +2.9 / +5.2 ps (goal 5: met by sermux_1, sermux_2 0.2 ps over; kit +32.2), D0/D1 mismatch +0.5 /
  +0.4 ps (goal 2: met; kit -0.9). Not met: reports/unmet.toml.
- **`make check`** (tests/test_eye.py) runs each serialiser at the rate its datasheet claims
  (`cells/<name>/eye_claim.toml`, now the 0.5 Gb/s-grid maxima: sermux_1 6 Gb/s typ, 3.5 Gb/s slow;
  sermux_2 5.5 / 3.5) beside `kitref_sermux_ebufn` in the same run, and fails on a bit error of ours,
  or where our DDJ or |DCD r/f| is larger than the kit's.

**40 fF + inv_2 (heavy load).** x2 wins: maximum rate 4.5 / 3 Gb/s (typ / slow) against x1's
4 / 2.5 and the kit reference's 3 / 2. At 4 Gb/s typ sermux_2 has the wider eye and the smaller DDJ
(0.81 UI, 27.8 ps) than sermux_1 (0.77 UI, 41.1 ps) and `kitref_sermux_ebufn` (0.50 UI, 90.1 ps);
at 3 Gb/s slow sermux_2 is open (0.70 UI, DDJ 74.7 ps) where sermux_1 (0.61 UI) and the kit (0.23 UI)
are not. x1 wins at 10 fF (6 against 5.5 Gb/s typ), x2 from about 40 fF; `make check` checks the
40 fF / 4 Gb/s typ pair (x2 wider eye, smaller DDJ).

**Cost** (last table, unchanged cells): area 147 / 152 um2 against 85 (kitref_sermux) and 103 um2
(kitref_sermux_ebufn); CK input 26 fF (typ Liberty) against 10; energy 160.8 / 163.6 fJ/bit at 4 Gb/s
typ against 41.9 / 47.7 (the kit references are schematic netlists, so their wiring is not in that
figure; extraction added about 40 % to the kit serialiser's current in reports/thesis_detff.md). The
CK input buffer's 6 + 12 fingers and the internal clock wire switch on every CK edge; the study
layouts of reports/sermux_sizing.md section 4 without that buffer draw 38-50 fJ/bit at 4-6 Gb/s, but
lose the rate. Area x CK->Y (Liberty, 10 fF, typ, mean of the rising/falling-edge arcs) is about
147 um2 x 232 ps for sermux_1.

## Why not 8 / 5 Gb/s, and what would get there

Measured in reports/sermux_sizing.md (section 4, bench/sermux_alt.py) and reports/sermux_wiring.md:

- The library cell's topology is not fast enough even with ideal wires: its drawn devices with every
  extracted capacitor removed give 0.73 UI at 5 Gb/s slow (reports/sermux_wiring.md, x0), against
  0.83 UI for its hand CDL. (The kit's model card gives a schematic device junction areas from its
  width, so the CDL figure is not junction-free; the 0.10 UI between the two is the drawn devices'
  own diffusions and splits, not measured apart.)
- A leaner topology, `t6` (bench/sermux_alt/flintmux_sermux_t6.cdl: the same latches and
  transmission-gate mux, no CK input buffer and no data input inverters, two output inverters,
  44 devices and about half the device width), opens 0.84 / 0.84 UI at 8 / 5 Gb/s as a schematic,
  and 0.84 / 0.86 UI when drawn from the stage blocks with ideal wires. With the blocks' wiring (49
  sites) it is shut above 6 Gb/s typ and at 4 Gb/s slow; at 0.3 x that wiring it is 0.70 / 0.70 UI at
  8 / 5 Gb/s; with the wiring of CK, CKB, CKD, yn, yb, lb0, lb1 removed (the splitter, mux and output
  nets) 0.80 UI at 8 Gb/s typ. So the goal needs t6 (or similar) drawn by hand with those nets on
  local Metal1 at about a third of the stage blocks' wiring; composing it from stage blocks, in any
  order the seven Metal2 tracks route, does not get there.
