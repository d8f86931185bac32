# PRBS7 eye bench: half-rate serialisers (issue 6)

Measured on the Magic-extracted `flintmux_sermux_1` / `_2` (C parasitics, as built at
commit a3a0670) and on the same bench built from kit cells. Regenerate with

    python -m bench.eye --kitref --cell flintmux_sermux_1 --cell flintmux_sermux_2 -j 6 --markdown build/eye/table.md
    python -m bench.eye --cell flintmux_sermux_1 --cell flintmux_sermux_2 --rates 1.5 -j 4
    python -m bench.eye --collect build/eye/all.md     # tables of every stored run, no simulation

(64 runs at 2, 3, 4, 5, 6, 8, 10, 12 Gb/s took 88 s wall on 6 jobs; eye PNGs go to
`build/eye/<serialiser>_<corner>_<rate>G.png`, not committed.) At 8 Gb/s and above every
serialiser's eye is shut at both corners, so those rows are left out below (`--collect` lists them).

## Bench (bench/eye.py)

- Pattern: PRBS7, x^7 + x^6 + 1, seed all ones (`flintmux/prbs.py`, committed as
  `tests/cases/prbs7.txt`). 8 unmeasured warm-up bits, then **2 periods = 254 measured bits**:
  127 is odd, so every pattern bit passes once through D0 and once through D1.
- Even bits on D0, odd bits on D1. Each data input changes half a UI after the CK edge that
  closes its latch, in the middle of its opaque half-period, so at the source it is stable
  UI/2 after and 1.5 UI before its capturing edge. The table's "D-CK pin margin" is the smallest
  measured distance at the pins between a data change and its capturing CK edge (ideal UI/2).
- Drivers (kit `sg13g2_stdcell` schematic netlists, copied into `build/eye/kit/` at run time):
  data PWL -> `sg13g2_inv_1` -> `sg13g2_inv_2` -> D0/D1; clock PWL -> `sg13g2_inv_2` -> `sg13g2_inv_4` -> CK.
  PWL sources have 25 ps 0-100 % ramps. CK duty at the pin is given in the table.
- Load on Y: **10 fF plus the input of a kit `sg13g2_inv_2`**.
- Corners: typ = mos_tt 1.20 V 25 C; slow = mos_ss 1.08 V 125 C. Each run is one ngspice
  process (max step 10 ps, `wrdata` of Y, CK, D0, D1; crossings by a cubic through the four
  surrounding points. Against a 2 ps-step run the figures agree to about 0.7 ps).
- Kit references (same pins, written to `build/eye/kitref/` at run time):
  `kitref_sermux` = two `sg13g2_dlhq_1` latches (the D0 latch has GATE = !CK through a `sg13g2_inv_1`,
  so it is transparent while CK=0; the D1 latch has GATE = CK) feeding `sg13g2_mux2_1` (S=CK, A1 = D0 latch).
  `kitref_sermux_ebufn` = the same, plus `sg13g2_ebufn_2` (TE_B = VSS) as the output stage.

## Definitions (all at the VDD/2 crossing of Y)

- Ideal grid: slot k starts at t_k = T0 + k UI (source clock edges). The sampling point is
  tau after t_k. The vertical opening h(tau) = min(Y of ones) - max(Y of zeros) is taken over
  all 254 bits, with tau on a UI/64 grid.
- **Eye height** = max over tau of h (negative means a bit is wrong at every phase).
  **Eye width** = the contiguous span of tau around that maximum where every one is
  > 0.55 VDD and every zero is < 0.45 VDD.
- **DDJ** = peak-to-peak of the crossing offsets (t_cross - t_k) after removing their mean.
  It covers all deterministic jitter: pattern, rise/fall and D0/D1.
- **DCD r/f** = mean high-pulse width minus mean low-pulse width, each taken as width - n UI
  for a pulse of n bits. Positive means high pulses are wider (falling crossings late).
- **DCD slot** = mean D0-slot width minus mean D1-slot width
  = 2 (mean offset at odd boundaries - mean offset at even boundaries).
  It includes the bench clock's own duty error at the CK pin (the CK duty column).
- **Mismatch** = mean CK-pin-edge-to-Y delay of D0 slots (CK rising) minus that of D1 slots
  (CK falling). The delays are in the "CK->Y D0/D1" column.
- Figures based on crossings are shown only when there are no bit errors ("-" = eye shut).
- **Max rate** criterion: eye width > 0.7 UI, and every lower swept rate open too.

## Results

| serialiser | corner | Gb/s | UI ps | eye H mV | eye W ps | eye W UI | DDJ ps | DCD r/f ps | DCD slot ps | mismatch ps | CK->Y D0/D1 ps | CK duty | D-CK pin margin ps | bit errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| flintmux_sermux_1 | typ | 1.5 | 666.7 | 1200 | 562.5 | 0.84 | 89.2 | +56.5 | +8.5 | +0.8 | 228/227 | 0.504 | 318 | 0 |
| flintmux_sermux_1 | typ | 2 | 500.0 | 1199 | 398.4 | 0.80 | 89.2 | +56.5 | +8.5 | +0.8 | 227/227 | 0.505 | 234 | 0 |
| flintmux_sermux_1 | typ | 3 | 333.3 | 1191 | 229.2 | 0.69 | 92.0 | +57.3 | +8.7 | +0.7 | 227/226 | 0.508 | 151 | 0 |
| flintmux_sermux_1 | typ | 4 | 250.0 | 985 | 117.2 | 0.47 | 118.8 | +68.0 | +11.0 | -0.5 | 225/226 | 0.510 | 109 | 0 |
| flintmux_sermux_1 | typ | 5 | 200.0 | -272 | 0.0 | 0.00 | - | - | - | - | - | - | 84 | 32 (eye shut) |
| flintmux_sermux_1 | typ | 6 | 166.7 | -1180 | 0.0 | 0.00 | - | - | - | - | - | - | 68 | 74 (eye shut) |
| flintmux_sermux_1 | slow | 1.5 | 666.7 | 1079 | 510.4 | 0.77 | 139.1 | +82.6 | +9.3 | +2.4 | 365/363 | 0.505 | 311 | 0 |
| flintmux_sermux_1 | slow | 2 | 500.0 | 1069 | 328.1 | 0.66 | 144.3 | +84.0 | +9.7 | +2.1 | 363/361 | 0.507 | 228 | 0 |
| flintmux_sermux_1 | slow | 3 | 333.3 | 30 | 0.0 | 0.00 | - | - | - | - | - | - | 144 | 16 (eye shut) |
| flintmux_sermux_1 | slow | 4 | 250.0 | -1076 | 0.0 | 0.00 | - | - | - | - | - | - | 102 | 71 (eye shut) |
| flintmux_sermux_1 | slow | 5 | 200.0 | -1095 | 0.0 | 0.00 | - | - | - | - | - | - | 78 | 104 (eye shut) |
| flintmux_sermux_1 | slow | 6 | 166.7 | -1087 | 0.0 | 0.00 | - | - | - | - | - | - | 64 | 115 (eye shut) |
| flintmux_sermux_2 | typ | 1.5 | 666.7 | 1200 | 552.1 | 0.83 | 102.2 | +81.9 | +8.3 | +0.9 | 230/229 | 0.504 | 318 | 0 |
| flintmux_sermux_2 | typ | 2 | 500.0 | 1200 | 382.8 | 0.77 | 102.3 | +82.3 | +8.2 | +1.0 | 230/229 | 0.505 | 234 | 0 |
| flintmux_sermux_2 | typ | 3 | 333.3 | 1198 | 208.3 | 0.62 | 111.1 | +88.5 | +9.2 | +0.5 | 228/227 | 0.508 | 151 | 0 |
| flintmux_sermux_2 | typ | 4 | 250.0 | 1019 | 85.9 | 0.34 | 154.1 | +111.1 | +11.7 | -0.9 | 223/224 | 0.510 | 109 | 0 |
| flintmux_sermux_2 | typ | 5 | 200.0 | -432 | 0.0 | 0.00 | - | - | - | - | - | - | 84 | 38 (eye shut) |
| flintmux_sermux_2 | typ | 6 | 166.7 | -1193 | 0.0 | 0.00 | - | - | - | - | - | - | 67 | 79 (eye shut) |
| flintmux_sermux_2 | slow | 1.5 | 666.7 | 1080 | 489.6 | 0.73 | 156.7 | +115.8 | +9.1 | +2.5 | 368/365 | 0.505 | 311 | 0 |
| flintmux_sermux_2 | slow | 2 | 500.0 | 1078 | 312.5 | 0.62 | 171.5 | +126.3 | +10.5 | +1.6 | 364/362 | 0.507 | 228 | 0 |
| flintmux_sermux_2 | slow | 3 | 333.3 | -132 | 0.0 | 0.00 | - | - | - | - | - | - | 144 | 24 (eye shut) |
| flintmux_sermux_2 | slow | 4 | 250.0 | -1082 | 0.0 | 0.00 | - | - | - | - | - | - | 102 | 79 (eye shut) |
| flintmux_sermux_2 | slow | 5 | 200.0 | -1093 | 0.0 | 0.00 | - | - | - | - | - | - | 78 | 106 (eye shut) |
| flintmux_sermux_2 | slow | 6 | 166.7 | -1086 | 0.0 | 0.00 | - | - | - | - | - | - | 64 | 118 (eye shut) |
| kitref_sermux | typ | 2 | 500.0 | 1200 | 421.9 | 0.84 | 61.1 | +51.1 | +9.9 | +0.8 | 159/158 | 0.506 | 243 | 0 |
| kitref_sermux | typ | 3 | 333.3 | 1199 | 260.4 | 0.78 | 61.1 | +51.1 | +10.0 | +0.8 | 159/158 | 0.509 | 160 | 0 |
| kitref_sermux | typ | 4 | 250.0 | 1183 | 175.8 | 0.70 | 61.3 | +50.8 | +10.7 | +0.4 | 158/157 | 0.512 | 118 | 0 |
| kitref_sermux | typ | 5 | 200.0 | 1084 | 121.9 | 0.61 | 63.7 | +48.1 | +11.9 | -0.2 | 155/155 | 0.514 | 93 | 0 |
| kitref_sermux | typ | 6 | 166.7 | 726 | 62.5 | 0.38 | 91.8 | +50.5 | +3.2 | +4.1 | 155/151 | 0.517 | 76 | 0 |
| kitref_sermux | slow | 2 | 500.0 | 1079 | 390.6 | 0.78 | 95.0 | +78.8 | +12.0 | +1.7 | 251/250 | 0.508 | 241 | 0 |
| kitref_sermux | slow | 3 | 333.3 | 1029 | 218.8 | 0.66 | 96.5 | +76.8 | +14.3 | +0.6 | 247/246 | 0.512 | 158 | 0 |
| kitref_sermux | slow | 4 | 250.0 | 476 | 62.5 | 0.25 | 169.7 | +88.4 | -7.2 | +11.3 | 246/235 | 0.515 | 116 | 0 |
| kitref_sermux | slow | 5 | 200.0 | -758 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 56 (eye shut) |
| kitref_sermux | slow | 6 | 166.7 | -1073 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 65 (eye shut) |
| kitref_sermux_ebufn | typ | 2 | 500.0 | 1200 | 445.3 | 0.89 | 47.0 | +32.7 | +12.8 | -0.6 | 222/223 | 0.506 | 243 | 0 |
| kitref_sermux_ebufn | typ | 3 | 333.3 | 1195 | 276.0 | 0.83 | 47.3 | +32.7 | +12.8 | -0.6 | 222/222 | 0.509 | 160 | 0 |
| kitref_sermux_ebufn | typ | 4 | 250.0 | 1181 | 191.4 | 0.77 | 46.9 | +32.2 | +13.3 | -0.9 | 221/222 | 0.512 | 118 | 0 |
| kitref_sermux_ebufn | typ | 5 | 200.0 | 1125 | 140.6 | 0.70 | 48.8 | +30.6 | +13.3 | -0.9 | 219/220 | 0.514 | 93 | 0 |
| kitref_sermux_ebufn | typ | 6 | 166.7 | 915 | 91.1 | 0.55 | 66.4 | +31.1 | +4.0 | +3.7 | 221/218 | 0.517 | 76 | 0 |
| kitref_sermux_ebufn | slow | 2 | 500.0 | 1075 | 406.2 | 0.81 | 72.6 | +48.0 | +16.3 | -0.5 | 350/351 | 0.508 | 241 | 0 |
| kitref_sermux_ebufn | slow | 3 | 333.3 | 1042 | 244.8 | 0.73 | 73.2 | +45.8 | +17.3 | -0.9 | 348/349 | 0.512 | 158 | 0 |
| kitref_sermux_ebufn | slow | 4 | 250.0 | 714 | 109.4 | 0.44 | 128.0 | +54.9 | -2.8 | +9.1 | 351/342 | 0.515 | 116 | 0 |
| kitref_sermux_ebufn | slow | 5 | 200.0 | -1075 | 0.0 | 0.00 | - | - | - | - | - | - | 91 | 52 (eye shut) |
| kitref_sermux_ebufn | slow | 6 | 166.7 | -1080 | 0.0 | 0.00 | - | - | - | - | - | - | 75 | 70 (eye shut) |

| serialiser | corner | max rate (eye width > 0.7 UI, all lower rates open) |
|---|---|---|
| flintmux_sermux_1 | typ | 2 Gb/s |
| flintmux_sermux_1 | slow | 1.5 Gb/s |
| flintmux_sermux_2 | typ | 2 Gb/s |
| flintmux_sermux_2 | slow | 1.5 Gb/s |
| kitref_sermux | typ | 4 Gb/s |
| kitref_sermux | slow | 2 Gb/s |
| kitref_sermux_ebufn | typ | 5 Gb/s |
| kitref_sermux_ebufn | slow | 3 Gb/s |

### Against the kit, and the limits checked by `make check`

- The limits are in `cells/flintmux_sermux_<n>/eye_limits.toml`. That file is the one source of
  truth, and the datasheet should quote it. The check rate is 3 Gb/s at both corners.
  The values are "no worse than the kit-built serialiser": for each figure, the larger of
  `kitref_sermux` and `kitref_sermux_ebufn` at 3 Gb/s, rounded up to 5 ps.
  typ: DDJ 65, |DCD r/f| 55, |DCD slot| 15, |mismatch| 5 ps; slow: 100 / 80 / 20 / 5 ps.
  Any bit error fails as well.
- **Both flintmux serialisers currently fail these limits**, so `tests/test_eye.py` fails 4 of its
  tests, and that is correct. At 3 Gb/s typ, sermux_1 has DDJ 92 ps and DCD r/f +57 ps, and
  sermux_2 has 111 and +89 ps. At 3 Gb/s slow both have bit errors (16 and 24).
- D0/D1 mismatch is fine: 0.5-2.5 ps for ours, 0.6-1.7 ps for the kit reference.
  DCD slot is 8-11 ps for ours and 10-17 ps for the kit. Most of it is the bench clock
  (CK duty about 0.505-0.51 at the pin).
- What limits our cells is the output edge: falling crossings are late by DCD/2, about 28 ps
  (x1) and 44 ps (x2) at typ. The CK->Y delay is about 227 ps against 159 ps for kit
  mux2_1 (typ) and 363 ps against 250 ps (slow). The x2 drive is *worse* than x1 on DCD and DDJ:
  its wider output inverter loads the internal yn node, which the clocked tri-state legs
  drive through two series devices.
- The kit `ebufn_2` output stage trades 63 ps more latency for 14-18 ps less DCD
  and DDJ, and gains 1 Gb/s of maximum rate at both corners.
- Cross-check of the bench: the kit reference's DCD r/f at typ (+51 ps) is twice the
  fall-minus-rise delay of mux2_1 that FLOW_NOTES gives (141.5 - 117.9 = 23.6 ps, at 50 ps / 10 fF).
  Its mismatch is about 0, as expected for two identical latch paths.
- The 1.5 Gb/s rows were run only for the flintmux cells, to find their maximum rate at slow.
