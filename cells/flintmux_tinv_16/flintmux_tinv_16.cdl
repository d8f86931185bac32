************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tinv_16
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = !A when TE_B = 0; Y = Z when TE_B = 1
* Topology:     gated output gates and an unstacked output pair
*               (flintmux/layout/generators/tinvtg.py): A reaches PG (output PMOS
*               gates) and NG (output NMOS gates) through transmission gates that
*               TE / TE_B open; while disabled PG is pulled to VDD and NG to VSS:
*               both output devices off, Y floats.
* Drive:        output 6 fingers, 5.16/7.20 um, one device per rail (no stack):
*               about 15x flintmux_tinv_1's output current (bench/tristate_sizing.py).
*               Gating devices one finger of 0.86/1.20 um each; the turn-on edges
*               (PG falling, NG rising) through two fingers.
************************************************************************
.SUBCKT flintmux_tinv_16 Y A TE_B VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE (2 fingers)
MN0 TE TE_B VSS VSS sg13_lv_nmos w=1.72u l=0.13u ng=2 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
* PG: transmission gate from A (NMOS 2 fingers, PMOS 1), pull-up while TE = 0
MN1 PG TE A VSS sg13_lv_nmos w=1.72u l=0.13u ng=2 m=1
MP1 PG TE_B A VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP2 PG TE VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* NG: transmission gate from A (NMOS 1 finger, PMOS 2), pull-down while TE_B = 1
MN2 NG TE A VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MP3 NG TE_B A VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
MN3 NG TE_B VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
* output pair
MN4 Y NG VSS VSS sg13_lv_nmos w=5.16u l=0.13u ng=6 m=1
MP4 Y PG VDD VDD sg13_lv_pmos w=7.20u l=0.13u ng=6 m=1
.ENDS
