# PRBS7 eye bench: half-rate serialisers (issues 6, 12)

Measured on the Magic-extracted `flintmux_sermux_1` / `_2` (C parasitics) as built by the
issue-12 generator, and on the same bench built from kit cells, in one run. Regenerate with

    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 2,3,4,5,6,8 -j 2
    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 2,3,4 --load-ff 40 -j 2
    python -m bench.eye --collect reports/eye_tables.md --cost --cell flintmux_sermux_1 --cell flintmux_sermux_2

(72 runs, about 21 min on 2 cores shared with a characterization run; eye PNGs go to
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
| flintmux_sermux_1 | typ | 2 | 500.0 | 1201 | 476.6 | 0.95 | 12.3 | -4.5 | -14.0 | +8.5 | 195/186 | 0.501 | 220 | 58.5 | 0 |
| flintmux_sermux_1 | typ | 3 | 333.3 | 1201 | 312.5 | 0.94 | 12.6 | -4.3 | -13.8 | +8.5 | 194/186 | 0.502 | 137 | 58.5 | 0 |
| flintmux_sermux_1 | typ | 4 | 250.0 | 1198 | 222.7 | 0.89 | 17.0 | -4.3 | -15.6 | +8.8 | 194/185 | 0.502 | 95 | 58.3 | 0 |
| flintmux_sermux_1 | typ | 5 | 200.0 | 1160 | 153.1 | 0.77 | 38.4 | -7.8 | -23.4 | +11.0 | 193/182 | 0.498 | 71 | 57.7 | 0 |
| flintmux_sermux_1 | typ | 6 | 166.7 | 190 | 0.0 | 0.00 | - | - | - | - | - | - | 57 | 55.8 | 8 (eye shut) |
| flintmux_sermux_1 | typ | 8 | 125.0 | -1201 | 0.0 | 0.00 | - | - | - | - | - | - | 41 | 48.8 | 86 (eye shut) |
| flintmux_sermux_1 | slow | 2 | 500.0 | 1081 | 468.8 | 0.94 | 17.8 | -8.6 | -16.5 | +11.4 | 313/301 | 0.503 | 204 | 47.2 | 0 |
| flintmux_sermux_1 | slow | 3 | 333.3 | 1066 | 270.8 | 0.81 | 48.2 | -13.6 | -25.5 | +13.4 | 310/297 | 0.501 | 121 | 46.8 | 0 |
| flintmux_sermux_1 | slow | 4 | 250.0 | -467 | 0.0 | 0.00 | - | - | - | - | - | - | 87 | 44.0 | 19 (eye shut) |
| flintmux_sermux_1 | slow | 5 | 200.0 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 68 | 39.3 | 86 (eye shut) |
| flintmux_sermux_1 | slow | 6 | 166.7 | -1088 | 0.0 | 0.00 | - | - | - | - | - | - | 62 | 34.6 | 94 (eye shut) |
| flintmux_sermux_1 | slow | 8 | 125.0 | -1086 | 0.0 | 0.00 | - | - | - | - | - | - | 54 | 23.8 | 128 (eye shut) |
| flintmux_sermux_2 | typ | 2 | 500.0 | 1201 | 476.6 | 0.95 | 13.0 | +8.5 | -13.6 | +8.2 | 202/194 | 0.501 | 219 | 60.9 | 0 |
| flintmux_sermux_2 | typ | 3 | 333.3 | 1201 | 312.5 | 0.94 | 13.3 | +9.3 | -13.2 | +8.1 | 202/194 | 0.502 | 136 | 60.9 | 0 |
| flintmux_sermux_2 | typ | 4 | 250.0 | 1197 | 226.6 | 0.91 | 18.1 | +11.3 | -14.4 | +7.9 | 200/192 | 0.501 | 95 | 60.5 | 0 |
| flintmux_sermux_2 | typ | 5 | 200.0 | 1091 | 134.4 | 0.67 | 55.8 | +7.5 | -27.6 | +12.9 | 198/185 | 0.498 | 71 | 59.7 | 0 |
| flintmux_sermux_2 | typ | 6 | 166.7 | -236 | 0.0 | 0.00 | - | - | - | - | - | - | 57 | 56.9 | 16 (eye shut) |
| flintmux_sermux_2 | typ | 8 | 125.0 | -1199 | 0.0 | 0.00 | - | - | - | - | - | - | 40 | 49.3 | 77 (eye shut) |
| flintmux_sermux_2 | slow | 2 | 500.0 | 1080 | 476.6 | 0.95 | 15.9 | +9.9 | -15.1 | +10.5 | 324/314 | 0.503 | 203 | 49.1 | 0 |
| flintmux_sermux_2 | slow | 3 | 333.3 | 1058 | 255.2 | 0.77 | 64.7 | +7.0 | -28.9 | +14.9 | 318/304 | 0.501 | 120 | 48.4 | 0 |
| flintmux_sermux_2 | slow | 4 | 250.0 | -722 | 0.0 | 0.00 | - | - | - | - | - | - | 86 | 44.9 | 35 (eye shut) |
| flintmux_sermux_2 | slow | 5 | 200.0 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 67 | 39.7 | 85 (eye shut) |
| flintmux_sermux_2 | slow | 6 | 166.7 | -1088 | 0.0 | 0.00 | - | - | - | - | - | - | 61 | 34.8 | 97 (eye shut) |
| flintmux_sermux_2 | slow | 8 | 125.0 | -1081 | 0.0 | 0.00 | - | - | - | - | - | - | 53 | 23.6 | 127 (eye shut) |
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
| flintmux_sermux_1 | typ | 5 Gb/s |
| flintmux_sermux_1 | slow | 3 Gb/s |
| flintmux_sermux_2 | typ | 4 Gb/s |
| flintmux_sermux_2 | slow | 3 Gb/s |
| kitref_sermux | typ | 4 Gb/s |
| kitref_sermux | slow | 2 Gb/s |
| kitref_sermux_ebufn | typ | 5 Gb/s |
| kitref_sermux_ebufn | slow | 3 Gb/s |

### Load 40 fF + kit sg13g2_inv_2

| serialiser | corner | load fF | Gb/s | UI ps | eye H mV | eye W ps | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | mismatch ps | CK->Y D0/D1 ps | CK duty | D-CK pin margin ps | fJ/bit | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_sermux_1 | typ | 40 | 2 | 500.0 | 1199 | 453.1 | 0.91 | 24.1 | -28.6 | -13.7 | +8.3 | 244/235 | 0.501 | 220 | 69.6 | 0 |
| flintmux_sermux_1 | typ | 40 | 3 | 333.3 | 1170 | 281.3 | 0.84 | 32.4 | -33.9 | -15.0 | +9.1 | 242/233 | 0.502 | 137 | 69.2 | 0 |
| flintmux_sermux_1 | typ | 40 | 4 | 250.0 | 921 | 171.9 | 0.69 | 58.0 | -46.5 | -18.3 | +10.1 | 236/226 | 0.502 | 95 | 67.5 | 0 |
| flintmux_sermux_1 | slow | 40 | 2 | 500.0 | 1044 | 414.1 | 0.83 | 50.5 | -52.0 | -18.4 | +12.3 | 387/375 | 0.503 | 204 | 55.7 | 0 |
| flintmux_sermux_1 | slow | 40 | 3 | 333.3 | 414 | 145.8 | 0.44 | 151.0 | -69.6 | -39.3 | +20.4 | 367/346 | 0.501 | 121 | 52.7 | 0 |
| flintmux_sermux_1 | slow | 40 | 4 | 250.0 | -763 | 0.0 | 0.00 | - | - | - | - | - | - | 87 | 47.4 | 66 (eye shut) |
| flintmux_sermux_2 | typ | 40 | 2 | 500.0 | 1200 | 476.6 | 0.95 | 10.5 | -2.2 | -13.2 | +8.0 | 239/231 | 0.501 | 219 | 72.1 | 0 |
| flintmux_sermux_2 | typ | 40 | 3 | 333.3 | 1195 | 302.1 | 0.91 | 14.3 | -3.0 | -13.7 | +8.3 | 238/230 | 0.502 | 136 | 71.9 | 0 |
| flintmux_sermux_2 | typ | 40 | 4 | 250.0 | 1096 | 203.1 | 0.81 | 35.2 | -7.1 | -18.1 | +9.8 | 234/224 | 0.501 | 95 | 70.7 | 0 |
| flintmux_sermux_2 | slow | 40 | 2 | 500.0 | 1074 | 453.1 | 0.91 | 23.7 | -7.4 | -16.1 | +11.0 | 382/371 | 0.503 | 203 | 58.0 | 0 |
| flintmux_sermux_2 | slow | 40 | 3 | 333.3 | 457 | 171.9 | 0.52 | 132.1 | -16.1 | -39.4 | +20.1 | 367/347 | 0.501 | 120 | 55.0 | 0 |
| flintmux_sermux_2 | slow | 40 | 4 | 250.0 | -890 | 0.0 | 0.00 | - | - | - | - | - | - | 87 | 48.6 | 68 (eye shut) |
| kitref_sermux | typ | 40 | 2 | 500.0 | 1169 | 421.9 | 0.84 | 53.2 | +22.3 | +12.8 | -0.6 | 239/239 | 0.506 | 243 | 52.8 | 0 |
| kitref_sermux | typ | 40 | 3 | 333.3 | 922 | 229.2 | 0.69 | 73.1 | +14.5 | +16.2 | -2.3 | 228/231 | 0.509 | 160 | 51.4 | 0 |
| kitref_sermux | typ | 40 | 4 | 250.0 | 432 | 85.9 | 0.34 | 133.9 | +26.7 | +23.1 | -5.7 | 209/214 | 0.512 | 118 | 49.0 | 0 |
| kitref_sermux | slow | 40 | 2 | 500.0 | 770 | 312.5 | 0.62 | 136.6 | +40.7 | +22.9 | -3.7 | 359/363 | 0.508 | 241 | 40.7 | 0 |
| kitref_sermux | slow | 40 | 3 | 333.3 | 139 | 0.0 | 0.00 | 280.4 | +71.7 | +34.5 | -9.5 | 309/319 | 0.512 | 158 | 37.6 | 0 |
| kitref_sermux | slow | 40 | 4 | 250.0 | -340 | 0.0 | 0.00 | - | - | - | - | - | - | 116 | 35.2 | 69 (eye shut) |
| kitref_sermux_ebufn | typ | 40 | 2 | 500.0 | 1170 | 429.7 | 0.86 | 41.0 | -20.9 | +12.7 | -0.6 | 297/298 | 0.506 | 243 | 58.8 | 0 |
| kitref_sermux_ebufn | typ | 40 | 3 | 333.3 | 980 | 250.0 | 0.75 | 57.1 | -29.5 | +15.2 | -1.8 | 290/292 | 0.509 | 160 | 57.7 | 0 |
| kitref_sermux_ebufn | typ | 40 | 4 | 250.0 | 583 | 125.0 | 0.50 | 90.1 | -25.6 | +21.5 | -5.0 | 275/280 | 0.512 | 118 | 55.7 | 0 |
| kitref_sermux_ebufn | slow | 40 | 2 | 500.0 | 851 | 367.2 | 0.73 | 90.7 | -37.2 | +20.6 | -2.6 | 457/460 | 0.508 | 241 | 45.7 | 0 |
| kitref_sermux_ebufn | slow | 40 | 3 | 333.3 | 275 | 78.1 | 0.23 | 205.3 | -12.1 | +32.1 | -8.3 | 418/427 | 0.512 | 158 | 42.9 | 0 |
| kitref_sermux_ebufn | slow | 40 | 4 | 250.0 | -189 | 0.0 | 0.00 | - | - | - | - | - | - | 116 | 40.5 | 46 (eye shut) |

| serialiser | corner | load fF | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|---|
| flintmux_sermux_1 | typ | 40 | 3 Gb/s |
| flintmux_sermux_1 | slow | 40 | 2 Gb/s |
| flintmux_sermux_2 | typ | 40 | 4 Gb/s |
| flintmux_sermux_2 | slow | 40 | 2 Gb/s |
| kitref_sermux | typ | 40 | 2 Gb/s |
| kitref_sermux | slow | 40 | below 2 Gb/s |
| kitref_sermux_ebufn | typ | 40 | 3 Gb/s |
| kitref_sermux_ebufn | slow | 40 | 2 Gb/s |

| serialiser | area um2 | CK input cap fF (typ Liberty) | fJ/bit at 4 Gb/s typ (PRBS7, supply of the serialiser only) |
|---|---|---|---|
| flintmux_sermux_1 | 107.05 | 73.45 | 58.3 |
| flintmux_sermux_2 | 112.49 | 74.18 | 60.5 |
| kitref_sermux (kit cells, schematic netlists) | 85.28 | 10.20 | 41.9 |
| kitref_sermux_ebufn (kit cells, schematic netlists) | 103.42 | 10.20 | 47.7 |

## Against the kit, and what `make check` enforces

**10 fF + inv_2 (the bench load).** Maximum rate (eye width > 0.7 UI, extracted):

| serialiser | typ | slow | issue-12 goal |
|---|---|---|---|
| flintmux_sermux_1 | 5 Gb/s (0.77 UI) | 3 Gb/s (0.81 UI) | 8 / 5 Gb/s: **not met** |
| flintmux_sermux_2 | 4 Gb/s (0.67 UI at 5) | 3 Gb/s (0.77 UI) | 8 / 5 Gb/s: **not met** |
| kitref_sermux_ebufn | 5 Gb/s (0.70 UI) | 3 Gb/s (0.73 UI) | |
| kitref_sermux | 4 Gb/s | 2 Gb/s | |
| previous flintmux_sermux_1 (before issue 12) | 2 Gb/s | 1.5 Gb/s | |

- **Floor against `kitref_sermux_ebufn`** (same run, same rates):
  - DDJ and |DCD r/f| are better at every rate up to the claimed ones, both corners, both drives
    (above them ours loses bits first: sermux_1 at 6 Gb/s typ, where the kit's eye is 0.55 UI without
    errors; sermux_2 at 5 Gb/s typ has DDJ 55.8 ps against the kit's 48.8). At the claimed rates: sermux_1 typ 5 Gb/s DDJ 38.4 / |DCD| 7.8 ps against the kit's 48.8 / 30.6;
    slow 3 Gb/s 48.2 / 13.6 against 73.2 / 45.8. sermux_2 typ 4 Gb/s 18.1 / 11.3 against 46.9 / 32.2;
    slow 3 Gb/s 64.7 / 7.0 against 73.2 / 45.8.
  - Maximum rate: sermux_1 **equals** the kit's (5 / 3 Gb/s) and does not beat it; sermux_2 is one step
    below at typ (its larger output inverter loads the mux node). Both in reports/unmet.toml.
- **At 4 Gb/s typ** (issue-12 figures): DDJ 17.0 / 18.1 ps (goal 10; kit 46.9), DCD r/f -4.3 / +11.3 ps
  (goal 5: met by sermux_1 only; kit +32.2), D0/D1 mismatch +8.8 / +7.9 ps (goal 2; kit -0.9).
  What is left of the DDJ is mostly the D0/D1 split: the CK-rise path (matched CKB/CKD through the
  splitter) is about 9 ps slower than the CK-fall path, and DCD slot is -14 to -16 ps, of which the bench
  clock's own duty error is a few ps (CK duty at the pin 0.51).
- **`make check`** (tests/test_eye.py) runs each serialiser at the rate its datasheet claims
  (`cells/<name>/eye_claim.toml`: sermux_1 5 Gb/s typ, 3 Gb/s slow; sermux_2 4 / 3) beside
  `kitref_sermux_ebufn` in the same run, and fails on a bit error of ours, or where our DDJ or |DCD r/f|
  is larger than the kit's. This replaces the old `eye_limits.toml` self-figures.

**40 fF + inv_2 (heavy load).** sermux_2 opens to 4 Gb/s typ (0.81 UI, DDJ 35.2 ps) where sermux_1
(0.69 UI, DDJ 58.0 ps) and `kitref_sermux_ebufn` (0.50 UI, DDJ 90.1 ps) do not; at slow all reach 2 Gb/s,
sermux_2 with the smallest DDJ (23.7 ps against 50.5 and 90.7). So x1 wins at 10 fF (5 against 4 Gb/s typ)
and x2 from about 40 fF; `make check` checks the 40 fF / 4 Gb/s typ pair (x2 wider eye, smaller DDJ).

**Cost** (last table): area 107 / 112 um2 against 85 (kitref_sermux) and 103 um2 (kitref_sermux_ebufn);
energy 58.3 / 60.5 fJ/bit at 4 Gb/s typ against 41.9 / 47.7 (the kit references are schematic netlists, so
their wiring is not in that figure; extraction added about 40 % to the kit serialiser's current in
reports/thesis_detff.md). The CK pin is the largest cost: 73 fF against 10 fF (kit Liberty figures read
6-34 % below a charge measurement, FLOW_NOTES), from the two per-latch clock inverters, the splitter and
the CK net's wiring along the row; the sizing sweep shows one-finger latch clock inverters and one splitter
transmission gate lower it and the DDJ (reports/sermux_sizing.md, section 2: 5 Gb/s typ DDJ 38 -> 27 ps),
found after the characterization of these sizes: the next sizing step. Area x CK->Y (Liberty, 10 fF, typ,
mean of the rising/falling-edge arcs) is about 107 um2 x 153 ps for sermux_1.

## Why not 8 / 5 Gb/s, and what would get there

The same topology at schematic level (hand CDL, no wiring; reports/sermux_sizing.md) opens the eye at
the goal rates. Extraction adds the composed layout's wiring (generators/blocks.py: every net joins on
full-height Metal1 bars and horizontal Metal2 tracks): several fF per internal net against gate loads
of a few fF. Measured on an earlier draw of this topology (latches on the shared CKB/CKD pair): removing
every extracted capacitor from its netlist (junctions kept) took the eye at 6 Gb/s typ from shut to
0.83 UI and its DDJ at 4 Gb/s typ to 9.1 ps. The next step is a
hand-placed layout with the clock pair, the mux node and the latch nodes on local Metal1 (as
generators/mux2tg.py does for the plain mux), not more sizing.
