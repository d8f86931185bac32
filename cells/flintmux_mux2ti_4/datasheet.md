# flintmux_mux2ti_4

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

- Size 5.76 x 3.78 um = 21.77 um2 (12 CoreSites), row cell on CoreSite, taps in the rails.
- Generator: klayout.db (`flintmux.layout.generators.mux2ti.mux2ti`). Why not PDKMaster/c4m-flexcell: PDKMaster/c4m-flexcell canvas cannot fit the 3.78 um CoreSite row ("Not enough height for fitting one row").
- Checked by `make check`: kit DRC (run_drc.py --no_density) on abutment arrays, kit LVS against the hand-written CDL, Magic-extracted netlist against the Verilog model at typ and slow, Liberty and LEF equal to regenerated.

## Timing (50 ps input slew 20-80 %, 10 fF load; from the Liberty, post-layout)

| arc | type | typ rise / fall ps | typ trans r / f ps | slow rise / fall ps |
|---|---|---|---|---|
| A0 -> X | combinational | 170.7 / 228.5 | 48.9 / 63.5 | 266.4 / 347.5 |
| A1 -> X | combinational | 168.3 / 231.9 | 48.4 / 63.6 | 263.0 / 352.9 |
| S -> X | combinational | 189.1 / 251.1 | 48.9 / 63.6 | 302.7 / 382.6 |

## Power

- Leakage (mean over input states): 354.2 pW typ, 1928.0 pW slow. Internal energy tables are in the Liberty.

## Against the kit (typ, same slew and load)

Ours from our post-layout Liberty; the kit's from its Liberty, which is pre-layout (schematic). Extracted-against-extracted comparisons are in reports/.

| cell | area um2 | arc | rise / fall ps | input cap fF |
|---|---|---|---|---|
| flintmux_mux2ti_4 | 21.77 | A0 -> X | 170.7 / 228.5 | 3.37 |
| sg13g2_mux2_2 | 19.96 | A0 -> X | 120.5 / 148.1 | 2.77 |

## At the natural load (100 ps slew, 40 fF = 10 fF x drive 4; typ, Liberty)

Delay = mean of A0 -> X rise and fall. Ratio = area x delay / the best kit cell of the family.

| cell | area um2 | delay ps | area x delay | ratio |
|---|---|---|---|---|
| flintmux_mux2ti_4 | 21.77 | 251.8 | 5482 | 1.30 |
| sg13g2_mux2_1 | 18.14 | 237.8 | 4315 | 1.02 |
| sg13g2_mux2_2 | 19.96 | 211.4 | 4219 | 1.00 |
