# flintmux_dlybias_1

Bias for flintmux_dlyt_1: analog control VCTRL -> bias voltages VBN (rises with VCTRL) and VBP (falls with VCTRL); drive 1.

## Function

Analog: VCTRL -> VBN, VBP (DC levels; see DC figures). No logic function, no timing arc.

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| VCTRL | analog input (bias, a routed net of its own, never a rail) | - |
| VBN | analog output (bias, a routed net of its own, never a rail) | - |
| VBP | analog output (bias, a routed net of its own, never a rail) | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Limits (Liberty, typ)

- cell_footprint "dlybias": the cell name without prefix and drive, the kit's rule (sg13g2_mux2_1/_2 share "mux2"); the resizer swaps only among drives of one family, never between our mux styles (tg inputs are diffusions, ti inputs gates).

## Physical

- Size 2.88 x 3.78 um = 10.89 um2 (6 CoreSites), row cell on CoreSite, taps in the rails.
- Devices (hand-written CDL, the LVS reference): 2 sg13_lv_nmos (2 gate fingers, total W 0.80 um), 2 sg13_lv_pmos (2 gate fingers, total W 1.20 um).
- Drawn by `flintmux.layout.generators.dlyt.dlybias` with klayout.db; not with PDKMaster/c4m-flexcell: its canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist's DC figures against this datasheet at typ, slow and fast (no logic: the stated DC test), Liberty and LEF equal to regenerated, this page's static power within 10 % of ngspice on the Magic-extracted cell (flintmux.verify.sheetcheck).

![layout of flintmux_dlybias_1](../../build/datasheets/flintmux_dlybias_1.png)

Layout rendered by KLayout in the kit's layer colours (sg13g2.lyp), 60 pixels per um; `make` builds it from the generator into build/datasheets/flintmux_dlybias_1.png (not committed).

## Power

- Static power (Liberty cell_leakage_power) at the nominal control: 57.2 uW typ, 23.6 uW slow.

## DC figures (Magic-extracted; VCTRL / VDD at the tunable cell's points min = 0.40, mid = 0.70, max = 1.00)

| corner | control | VBN V | VBP V | IDD uA | stage In uA | stage Ip uA |
|---|---|---|---|---|---|---|
| typ | min 0.40 | 0.595 | 0.645 | 8.91 | 4.54 | 4.51 |
| typ | mid 0.70 | 0.775 | 0.434 | 47.67 | 20.49 | 24.05 |
| typ | max 1.00 | 0.849 | 0.331 | 77.26 | 30.92 | 39.59 |
| slow | min 0.40 | 0.551 | 0.573 | 4.33 | 2.16 | 2.20 |
| slow | mid 0.70 | 0.701 | 0.400 | 21.89 | 9.33 | 11.06 |
| slow | max 1.00 | 0.772 | 0.307 | 37.98 | 15.08 | 19.46 |
| fast | min 0.40 | 0.637 | 0.728 | 20.36 | 10.55 | 10.30 |
| fast | mid 0.70 | 0.841 | 0.490 | 93.52 | 40.78 | 47.20 |
| fast | max 1.00 | 0.915 | 0.386 | 139.75 | 56.88 | 71.56 |

- IDD: the cell's supply current; stage In / Ip: the current a starving NMOS / PMOS of flintmux_dlyt_1 (0.3 / 0.6 um, L 0.13 um) carries at VBN / VBP with VDD/2 across it. `make check` re-measures every level of figures.toml: voltages within 2 mV, currents within 1 %.
- Static power above: at the nominal point (mid 0.70 x VDD), the bias current; one bias cell serves every tunable cell on its nets.
