# PRBS7 eye bench: half-rate serialisers (issues 6, 12)

Measured on the Magic-extracted `flintmux_sermux_1` / `_2` (C parasitics) as built by the
issue-12 generator, and on the same bench built from kit cells, in one run. Regenerate with

    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 2,3,4,5,6,8 -j 4
    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 2,3,4,5,6 --load-ff 40 -j 4
    python -m bench.eye --collect reports/eye_tables.md --cost --cell flintmux_sermux_1 --cell flintmux_sermux_2

(88 runs, about 7 min on 4 cores; eye PNGs go to
`build/eye/<serialiser>_<corner>_<rate>G[_40fF].png`, not committed.)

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
| flintmux_sermux_1 | typ | 3 | 333.3 | 1201 | 317.7 | 0.95 | 10.2 | +2.1 | +8.4 | +0.8 | 242/241 | 0.508 | 157 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 4 | 250.0 | 1199 | 230.5 | 0.92 | 10.7 | +2.9 | +9.1 | +0.5 | 242/241 | 0.510 | 115 | 160.8 | 0 |
| flintmux_sermux_1 | typ | 5 | 200.0 | 1190 | 178.1 | 0.89 | 14.3 | +2.6 | +9.0 | +0.5 | 241/240 | 0.513 | 90 | 160.1 | 0 |
| flintmux_sermux_1 | typ | 6 | 166.7 | 1048 | 130.2 | 0.78 | 27.4 | -6.1 | +8.1 | +1.2 | 238/237 | 0.516 | 74 | 159.2 | 0 |
| flintmux_sermux_1 | typ | 8 | 125.0 | -1149 | 0.0 | 0.00 | - | - | - | - | - | - | 53 | 149.7 | 45 (eye shut) |
| flintmux_sermux_1 | slow | 2 | 500.0 | 1081 | 476.6 | 0.95 | 15.8 | +2.2 | +11.0 | +1.5 | 388/386 | 0.507 | 236 | 128.5 | 0 |
| flintmux_sermux_1 | slow | 3 | 333.3 | 1076 | 296.9 | 0.89 | 19.8 | +3.4 | +11.0 | +1.4 | 386/385 | 0.510 | 153 | 128.1 | 0 |
| flintmux_sermux_1 | slow | 4 | 250.0 | 654 | 164.1 | 0.66 | 67.6 | -17.6 | +8.6 | +3.0 | 380/377 | 0.515 | 112 | 126.6 | 0 |
| flintmux_sermux_1 | slow | 5 | 200.0 | -1038 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 120.0 | 51 (eye shut) |
| flintmux_sermux_1 | slow | 6 | 166.7 | -1085 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 109.6 | 86 (eye shut) |
| flintmux_sermux_1 | slow | 8 | 125.0 | -4 | 0.0 | 0.00 | - | - | - | - | - | - | 54 | 71.6 | 123 (eye shut) |
| flintmux_sermux_2 | typ | 2 | 500.0 | 1201 | 476.6 | 0.95 | 9.6 | +2.8 | +8.3 | +0.9 | 249/248 | 0.505 | 240 | 163.7 | 0 |
| flintmux_sermux_2 | typ | 3 | 333.3 | 1201 | 312.5 | 0.94 | 9.6 | +3.2 | +8.2 | +0.9 | 249/248 | 0.508 | 157 | 163.7 | 0 |
| flintmux_sermux_2 | typ | 4 | 250.0 | 1197 | 226.6 | 0.91 | 11.0 | +5.2 | +9.3 | +0.4 | 248/248 | 0.510 | 115 | 163.6 | 0 |
| flintmux_sermux_2 | typ | 5 | 200.0 | 1186 | 168.8 | 0.84 | 20.5 | +6.0 | +10.2 | -0.0 | 245/245 | 0.513 | 90 | 162.7 | 0 |
| flintmux_sermux_2 | typ | 6 | 166.7 | 862 | 109.4 | 0.66 | 46.3 | -1.4 | +9.8 | +0.3 | 241/241 | 0.516 | 74 | 161.4 | 0 |
| flintmux_sermux_2 | typ | 8 | 125.0 | -1167 | 0.0 | 0.00 | - | - | - | - | - | - | 53 | 150.9 | 52 (eye shut) |
| flintmux_sermux_2 | slow | 2 | 500.0 | 1080 | 468.8 | 0.94 | 14.8 | +1.9 | +10.9 | +1.5 | 399/397 | 0.507 | 236 | 130.8 | 0 |
| flintmux_sermux_2 | slow | 3 | 333.3 | 1074 | 291.7 | 0.88 | 23.4 | +5.2 | +12.3 | +0.8 | 395/394 | 0.510 | 153 | 130.3 | 0 |
| flintmux_sermux_2 | slow | 4 | 250.0 | 370 | 121.1 | 0.48 | 107.0 | -15.6 | +8.9 | +2.9 | 384/381 | 0.515 | 112 | 128.1 | 0 |
| flintmux_sermux_2 | slow | 5 | 200.0 | -1056 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 120.9 | 54 (eye shut) |
| flintmux_sermux_2 | slow | 6 | 166.7 | -1086 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 110.3 | 87 (eye shut) |
| flintmux_sermux_2 | slow | 8 | 125.0 | -9 | 0.0 | 0.00 | - | - | - | - | - | - | 54 | 71.7 | 121 (eye shut) |
| kitref_sermux | typ | 2 | 500.0 | 1200 | 421.9 | 0.84 | 61.1 | +51.1 | +9.9 | +0.8 | 159/158 | 0.506 | 243 | 42.0 | 0 |
| kitref_sermux | typ | 3 | 333.3 | 1199 | 260.4 | 0.78 | 61.1 | +51.1 | +10.0 | +0.8 | 159/158 | 0.509 | 160 | 41.9 | 0 |
| kitref_sermux | typ | 4 | 250.0 | 1183 | 175.8 | 0.70 | 61.3 | +50.8 | +10.7 | +0.4 | 158/157 | 0.512 | 118 | 41.9 | 0 |
| kitref_sermux | typ | 5 | 200.0 | 1084 | 121.9 | 0.61 | 63.7 | +48.1 | +11.9 | -0.2 | 155/155 | 0.514 | 93 | 41.6 | 0 |
| kitref_sermux | typ | 6 | 166.7 | 726 | 62.5 | 0.38 | 91.8 | +50.5 | +3.2 | +4.1 | 155/151 | 0.517 | 76 | 41.0 | 0 |
| kitref_sermux | typ | 8 | 125.0 | -872 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 38.5 | 66 (eye shut) |
| kitref_sermux | slow | 2 | 500.0 | 1079 | 390.6 | 0.78 | 95.0 | +78.8 | +12.0 | +1.7 | 251/250 | 0.508 | 241 | 33.3 | 0 |
| kitref_sermux | slow | 3 | 333.3 | 1029 | 218.8 | 0.66 | 96.5 | +76.8 | +14.3 | +0.6 | 247/246 | 0.512 | 158 | 33.1 | 0 |
| kitref_sermux | slow | 4 | 250.0 | 476 | 62.5 | 0.25 | 169.7 | +88.4 | -7.2 | +11.3 | 246/235 | 0.515 | 116 | 32.3 | 0 |
| kitref_sermux | slow | 5 | 200.0 | -758 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 30.6 | 56 (eye shut) |
| kitref_sermux | slow | 6 | 166.7 | -1073 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 29.1 | 65 (eye shut) |
| kitref_sermux | slow | 8 | 125.0 | -1090 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 26.3 | 86 (eye shut) |
| kitref_sermux_ebufn | typ | 2 | 500.0 | 1200 | 445.3 | 0.89 | 47.0 | +32.7 | +12.8 | -0.6 | 222/223 | 0.506 | 243 | 47.8 | 0 |
| kitref_sermux_ebufn | typ | 3 | 333.3 | 1195 | 276.0 | 0.83 | 47.3 | +32.7 | +12.8 | -0.6 | 222/222 | 0.509 | 160 | 47.8 | 0 |
| kitref_sermux_ebufn | typ | 4 | 250.0 | 1181 | 191.4 | 0.77 | 46.9 | +32.2 | +13.3 | -0.9 | 221/222 | 0.512 | 118 | 47.7 | 0 |
| kitref_sermux_ebufn | typ | 5 | 200.0 | 1125 | 140.6 | 0.70 | 48.8 | +30.6 | +13.3 | -0.9 | 219/220 | 0.514 | 93 | 47.5 | 0 |
| kitref_sermux_ebufn | typ | 6 | 166.7 | 915 | 91.1 | 0.55 | 66.4 | +31.1 | +4.0 | +3.7 | 221/218 | 0.517 | 76 | 47.1 | 0 |
| kitref_sermux_ebufn | typ | 8 | 125.0 | -1196 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 42.3 | 58 (eye shut) |
| kitref_sermux_ebufn | slow | 2 | 500.0 | 1075 | 406.2 | 0.81 | 72.6 | +48.0 | +16.3 | -0.5 | 350/351 | 0.508 | 241 | 37.8 | 0 |
| kitref_sermux_ebufn | slow | 3 | 333.3 | 1042 | 244.8 | 0.73 | 73.2 | +45.8 | +17.3 | -0.9 | 348/349 | 0.512 | 158 | 37.7 | 0 |
| kitref_sermux_ebufn | slow | 4 | 250.0 | 714 | 109.4 | 0.44 | 128.0 | +54.9 | -2.8 | +9.1 | 351/342 | 0.515 | 116 | 37.1 | 0 |
| kitref_sermux_ebufn | slow | 5 | 200.0 | -1075 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 33.5 | 52 (eye shut) |
| kitref_sermux_ebufn | slow | 6 | 166.7 | -1080 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 31.2 | 70 (eye shut) |
| kitref_sermux_ebufn | slow | 8 | 125.0 | -1133 | 0.0 | 0.00 | - | - | - | - | - | - | 55 | 27.7 | 124 (eye shut) |

| serialiser | corner | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|
| flintmux_sermux_1 | typ | 6 Gb/s |
| flintmux_sermux_1 | slow | 3 Gb/s |
| flintmux_sermux_2 | typ | 5 Gb/s |
| flintmux_sermux_2 | slow | 3 Gb/s |
| kitref_sermux | typ | 4 Gb/s |
| kitref_sermux | slow | 2 Gb/s |
| kitref_sermux_ebufn | typ | 5 Gb/s |
| kitref_sermux_ebufn | slow | 3 Gb/s |

### Load 40 fF + kit sg13g2_inv_2

| serialiser | corner | load fF | Gb/s | UI ps | eye H mV | eye W ps | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | mismatch ps | CK->Y D0/D1 ps | CK duty | D-CK pin margin ps | fJ/bit | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_sermux_1 | typ | 40 | 2 | 500.0 | 1199 | 460.9 | 0.92 | 17.5 | -22.0 | +8.5 | +0.8 | 291/291 | 0.505 | 240 | 171.9 | 0 |
| flintmux_sermux_1 | typ | 40 | 3 | 333.3 | 1177 | 291.7 | 0.88 | 22.5 | -26.2 | +8.7 | +0.7 | 290/289 | 0.508 | 157 | 171.6 | 0 |
| flintmux_sermux_1 | typ | 40 | 4 | 250.0 | 999 | 191.4 | 0.77 | 41.1 | -36.4 | +11.4 | -0.6 | 284/284 | 0.510 | 115 | 170.3 | 0 |
| flintmux_sermux_1 | typ | 40 | 5 | 200.0 | 518 | 106.3 | 0.53 | 72.7 | -40.8 | +17.2 | -3.5 | 272/275 | 0.513 | 90 | 167.4 | 0 |
| flintmux_sermux_1 | typ | 40 | 6 | 166.7 | 68 | 0.0 | 0.00 | 124.0 | -35.3 | +15.6 | -2.6 | 260/262 | 0.516 | 74 | 164.4 | 0 |
| flintmux_sermux_1 | slow | 40 | 2 | 500.0 | 1055 | 437.5 | 0.88 | 36.5 | -38.6 | +11.7 | +1.1 | 463/462 | 0.507 | 236 | 137.2 | 0 |
| flintmux_sermux_1 | slow | 40 | 3 | 333.3 | 575 | 203.1 | 0.61 | 98.4 | -58.5 | +21.3 | -3.7 | 440/443 | 0.510 | 153 | 134.4 | 0 |
| flintmux_sermux_1 | slow | 40 | 4 | 250.0 | -128 | 0.0 | 0.00 | - | - | - | - | - | - | 112 | 130.4 | 24 (eye shut) |
| flintmux_sermux_1 | slow | 40 | 5 | 200.0 | -1059 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 122.2 | 72 (eye shut) |
| flintmux_sermux_1 | slow | 40 | 6 | 166.7 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 110.9 | 96 (eye shut) |
| flintmux_sermux_2 | typ | 40 | 2 | 500.0 | 1199 | 468.8 | 0.94 | 14.2 | -16.3 | +8.1 | +1.0 | 288/287 | 0.505 | 240 | 174.9 | 0 |
| flintmux_sermux_2 | typ | 40 | 3 | 333.3 | 1192 | 302.1 | 0.91 | 16.3 | -17.6 | +8.2 | +0.9 | 287/286 | 0.508 | 157 | 174.7 | 0 |
| flintmux_sermux_2 | typ | 40 | 4 | 250.0 | 1118 | 203.1 | 0.81 | 27.8 | -23.1 | +10.3 | -0.1 | 283/283 | 0.510 | 115 | 173.7 | 0 |
| flintmux_sermux_2 | typ | 40 | 5 | 200.0 | 669 | 128.1 | 0.64 | 54.4 | -29.1 | +15.6 | -2.7 | 273/275 | 0.513 | 90 | 170.8 | 0 |
| flintmux_sermux_2 | typ | 40 | 6 | 166.7 | 68 | 0.0 | 0.00 | 126.2 | -21.0 | +18.2 | -3.9 | 260/264 | 0.516 | 74 | 167.2 | 0 |
| flintmux_sermux_2 | slow | 40 | 2 | 500.0 | 1072 | 445.3 | 0.89 | 27.2 | -28.6 | +11.0 | +1.5 | 459/457 | 0.507 | 236 | 139.7 | 0 |
| flintmux_sermux_2 | slow | 40 | 3 | 333.3 | 724 | 234.4 | 0.70 | 74.7 | -46.6 | +18.0 | -2.1 | 442/444 | 0.510 | 153 | 137.3 | 0 |
| flintmux_sermux_2 | slow | 40 | 4 | 250.0 | -190 | 0.0 | 0.00 | - | - | - | - | - | - | 112 | 132.3 | 25 (eye shut) |
| flintmux_sermux_2 | slow | 40 | 5 | 200.0 | -1067 | 0.0 | 0.00 | - | - | - | - | - | - | 88 | 123.2 | 70 (eye shut) |
| flintmux_sermux_2 | slow | 40 | 6 | 166.7 | -1084 | 0.0 | 0.00 | - | - | - | - | - | - | 72 | 111.5 | 93 (eye shut) |
| kitref_sermux | typ | 40 | 2 | 500.0 | 1169 | 421.9 | 0.84 | 53.2 | +22.3 | +12.8 | -0.6 | 239/239 | 0.506 | 243 | 52.8 | 0 |
| kitref_sermux | typ | 40 | 3 | 333.3 | 922 | 229.2 | 0.69 | 73.1 | +14.5 | +16.2 | -2.3 | 228/231 | 0.509 | 160 | 51.4 | 0 |
| kitref_sermux | typ | 40 | 4 | 250.0 | 432 | 85.9 | 0.34 | 133.9 | +26.7 | +23.1 | -5.7 | 209/214 | 0.512 | 118 | 49.0 | 0 |
| kitref_sermux | typ | 40 | 5 | 200.0 | 74 | 0.0 | 0.00 | 186.5 | +36.1 | +27.9 | -8.2 | 190/198 | 0.514 | 93 | 46.8 | 0 |
| kitref_sermux | typ | 40 | 6 | 166.7 | -232 | 0.0 | 0.00 | - | - | - | - | - | - | 76 | 44.9 | 55 (eye shut) |
| kitref_sermux | slow | 40 | 2 | 500.0 | 770 | 312.5 | 0.62 | 136.6 | +40.7 | +22.9 | -3.7 | 359/363 | 0.508 | 241 | 40.7 | 0 |
| kitref_sermux | slow | 40 | 3 | 333.3 | 139 | 0.0 | 0.00 | 280.4 | +71.7 | +34.5 | -9.5 | 309/319 | 0.512 | 158 | 37.6 | 0 |
| kitref_sermux | slow | 40 | 4 | 250.0 | -340 | 0.0 | 0.00 | - | - | - | - | - | - | 116 | 35.2 | 69 (eye shut) |
| kitref_sermux | slow | 40 | 5 | 200.0 | -956 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 32.5 | 89 (eye shut) |
| kitref_sermux | slow | 40 | 6 | 166.7 | -1049 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 30.6 | 78 (eye shut) |
| kitref_sermux_ebufn | typ | 40 | 2 | 500.0 | 1170 | 429.7 | 0.86 | 41.0 | -20.9 | +12.7 | -0.6 | 297/298 | 0.506 | 243 | 58.8 | 0 |
| kitref_sermux_ebufn | typ | 40 | 3 | 333.3 | 980 | 250.0 | 0.75 | 57.1 | -29.5 | +15.2 | -1.8 | 290/292 | 0.509 | 160 | 57.7 | 0 |
| kitref_sermux_ebufn | typ | 40 | 4 | 250.0 | 583 | 125.0 | 0.50 | 90.1 | -25.6 | +21.5 | -5.0 | 275/280 | 0.512 | 118 | 55.7 | 0 |
| kitref_sermux_ebufn | typ | 40 | 5 | 200.0 | 198 | 21.9 | 0.11 | 146.3 | -11.1 | +24.9 | -6.7 | 260/266 | 0.514 | 93 | 53.5 | 0 |
| kitref_sermux_ebufn | typ | 40 | 6 | 166.7 | -105 | 0.0 | 0.00 | - | - | - | - | - | - | 76 | 51.5 | 10 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 2 | 500.0 | 851 | 367.2 | 0.73 | 90.7 | -37.2 | +20.6 | -2.6 | 457/460 | 0.508 | 241 | 45.7 | 0 |
| kitref_sermux_ebufn | slow | 40 | 3 | 333.3 | 275 | 78.1 | 0.23 | 205.3 | -12.1 | +32.1 | -8.3 | 418/427 | 0.512 | 158 | 42.9 | 0 |
| kitref_sermux_ebufn | slow | 40 | 4 | 250.0 | -189 | 0.0 | 0.00 | - | - | - | - | - | - | 116 | 40.5 | 46 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 5 | 200.0 | -1078 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 36.0 | 88 (eye shut) |
| kitref_sermux_ebufn | slow | 40 | 6 | 166.7 | -1076 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 33.1 | 69 (eye shut) |

| serialiser | corner | load fF | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|---|
| flintmux_sermux_1 | typ | 40 | 4 Gb/s |
| flintmux_sermux_1 | slow | 40 | 2 Gb/s |
| flintmux_sermux_2 | typ | 40 | 4 Gb/s |
| flintmux_sermux_2 | slow | 40 | 3 Gb/s |
| kitref_sermux | typ | 40 | 2 Gb/s |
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

**10 fF + inv_2 (the bench load).** Maximum rate (eye width > 0.7 UI, extracted):

| serialiser | typ | slow | issue-12 goal |
|---|---|---|---|
| flintmux_sermux_1 | **6 Gb/s** (0.78 UI) | 3 Gb/s (0.89 UI; 0.66 at 4) | 8 / 5 Gb/s: **not met** |
| flintmux_sermux_2 | 5 Gb/s (0.84 UI; 0.66 at 6) | 3 Gb/s (0.88 UI; 0.48 at 4) | 8 / 5 Gb/s: **not met** |
| kitref_sermux_ebufn | 5 Gb/s (0.70 UI) | 3 Gb/s (0.73 UI) | |
| kitref_sermux | 4 Gb/s | 2 Gb/s | |
| flintmux_sermux_1 / _2 before the CK input buffer | 5 / 4 Gb/s | 3 / 3 Gb/s | |
| previous flintmux_sermux_1 (before issue 12) | 2 Gb/s | 1.5 Gb/s | |

The CK input buffer (CK -> ckn -> cki, 6 and 12 fingers; generators/mux.py) gained one rate step at typ
for both drives (x1 5 -> 6, x2 4 -> 5 Gb/s) and lost none; slow stays at 3 Gb/s for both. The internal
clock wire is now driven by a local 12-finger inverter instead of through the CK pin from the bench's
sg13g2_inv_4, and runs on the outermost Metal2 tracks with its inverted nets kept off the tracks beside
it (the ckroute experiment of reports/sermux_wiring.md); the latch clock inverters are one finger and the
splitter one transmission gate. The buffer's size was chosen on the extracted layout at 6 Gb/s typ and
4 Gb/s slow (bigger was better up to 6 / 12 fingers: 1 / 4 fingers shut both eyes, 4 / 8 gave 0.73 /
0.58 UI, 6 / 12 0.78 / 0.66 UI; the ratio matters: 4 / 12 left 7 ps of D0/D1 mismatch).

- **Floor against `kitref_sermux_ebufn`** (same run, same rates):
  - DDJ and |DCD r/f| are better at every rate where both eyes are open, both corners, both drives.
    At the claimed rates: sermux_1 typ 6 Gb/s DDJ 27.4 / |DCD| 6.1 ps against the kit's 66.4 / 31.1;
    slow 3 Gb/s 19.8 / 3.4 against 73.2 / 45.8. sermux_2 typ 5 Gb/s 20.5 / 6.0 against 48.8 / 30.6;
    slow 3 Gb/s 23.4 / 5.2 against 73.2 / 45.8.
  - Maximum rate: sermux_1 **beats** the kit's at typ (6 against 5 Gb/s) and equals it at slow (3);
    sermux_2 equals it at both corners (5 / 3). Both in reports/unmet.toml against the 8 / 5 goal.
- **At 4 Gb/s typ** (issue-12 figures): DDJ 10.7 / 11.0 ps (goal 10; kit 46.9), DCD r/f +2.9 / +5.2 ps
  (goal 5: met by sermux_1, sermux_2 0.2 ps over; kit +32.2), D0/D1 mismatch +0.5 / +0.4 ps (goal 2: met;
  kit -0.9). The buffer feeds both clock paths from one local wire, so the CK-rise/CK-fall split of the
  earlier draw (about 9 ps) is gone.
- **`make check`** (tests/test_eye.py) runs each serialiser at the rate its datasheet claims
  (`cells/<name>/eye_claim.toml`: sermux_1 6 Gb/s typ, 3 Gb/s slow; sermux_2 5 / 3) beside
  `kitref_sermux_ebufn` in the same run, and fails on a bit error of ours, or where our DDJ or |DCD r/f|
  is larger than the kit's.

**40 fF + inv_2 (heavy load).** At 4 Gb/s typ sermux_2 has the wider eye and smaller DDJ (0.81 UI,
27.8 ps) than sermux_1 (0.77 UI, 41.1 ps) and `kitref_sermux_ebufn` (0.50 UI, 90.1 ps); at slow
sermux_2 opens to 3 Gb/s (0.70 UI, DDJ 74.7 ps) where sermux_1 (0.61 UI) and the kit (0.23 UI) do not.
So x1 wins at 10 fF (6 against 5 Gb/s typ) and x2 from about 40 fF; `make check` checks the 40 fF /
4 Gb/s typ pair (x2 wider eye, smaller DDJ).

**Cost** (last table): area 147 / 152 um2 (107 / 112 before the CK input buffer) against 85
(kitref_sermux) and 103 um2 (kitref_sermux_ebufn); energy 160.8 / 163.6 fJ/bit at 4 Gb/s typ (58.3 / 60.5
before the buffer) against 41.9 / 47.7 (the kit references are schematic netlists, so their wiring is not
in that figure; extraction added about 40 % to the kit serialiser's current in reports/thesis_detff.md).
The buffer's 6 + 12 fingers and the internal clock wire switch on every CK edge: the rate step is bought
with about 2.7 x the energy per bit; a 4 / 8-finger buffer costs less and may keep the x1 typ step
(0.73 UI at 6 Gb/s typ on a sizing point, reports/sermux_sizing.md, section 3; not measured for x2).
The CK pin carries only the buffer's first inverter now
(26 fF in the typ Liberty, 73 fF before; the kit reference 10 fF: six fingers and the pin bar, sized for
the eye, not a few fF). Area x CK->Y (Liberty, 10 fF,
typ, mean of the rising/falling-edge arcs) is about 147 um2 x 232 ps for sermux_1 (107 um2 x 151 ps before: the buffer adds two stages of latency,
which the eye does not see but STA does).

## Why not 8 / 5 Gb/s, and what would get there

The same topology at schematic level (hand CDL, no wiring; reports/sermux_sizing.md) opens the eye at
the goal rates. Extraction adds the composed layout's wiring (generators/blocks.py: every net joins on
full-height Metal1 bars and horizontal Metal2 tracks): several fF per internal net against gate loads
of a few fF. Measured on an earlier draw of this topology (latches on the shared CKB/CKD pair): removing
every extracted capacitor from its netlist (junctions kept) took the eye at 6 Gb/s typ from shut to
0.83 UI and its DDJ at 4 Gb/s typ to 9.1 ps. The next step is a
hand-placed layout with the clock pair, the mux node and the latch nodes on local Metal1 (as
generators/mux2tg.py does for the plain mux), not more sizing. The CK input buffer took the largest single
wiring load (the CK net, 22-25 fF, reports/sermux_wiring.md) off the bench's clock driver and put it on a
local driver; what remains at 8 / 5 Gb/s is the wiring of the latch nodes, the mux node and the splitter
pair on the composed row.
