# flintmux_mux2ti_2

X = S ? A1 : A0, compact clocked-inverter mux in one diffusion strip; nf output fingers.

## Function

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | capacitance fF (typ / slow) |
|---|---|---|
| A0 | input | 3.37 / 3.22 |
| A1 | input | 3.24 / 3.09 |
| S | input | 7.03 / 6.79 |
| X | output | - |
| VDD, VSS | supply (Metal1 rails, abutting) | - |

## Physical

- Size 4.80 x 3.78 um = 18.14 um2 (10 CoreSites), row cell on CoreSite, taps in the rails.
- Generator: klayout.db (`flintmux.layout.generators.mux2ti.mux2ti`). Why not PDKMaster/c4m-flexcell: PDKMaster/c4m-flexcell canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 142.0 / 179.4 | 44.6 / 50.5 | 219.7 / 272.4 |
| A1 -> X | combinational | 139.6 / 182.6 | 44.1 / 50.6 | 216.0 / 277.9 |
| S -> X | combinational | 170.4 / 203.0 | 44.6 / 50.6 | 262.4 / 310.5 |

## Power

- Leakage (mean over input states): 234.0 pW typ, 1320.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2ti_2 | 18.14 | A0 -> X | 142.0 / 179.4 | 3.37 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |

## At the natural load (100 ps slew, 20 fF = 10 fF x drive 2; typ, Liberty)

Delay = mean of A0 -> X rise and fall. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2ti_2 | 18.14 | 194.1 | 3521 | 1.06 |
| sg13g2_mux2_1 | 18.14 | 183.5 | 3330 | 1.00 |
| sg13g2_mux2_2 | 19.96 | 175.0 | 3492 | 1.05 |
