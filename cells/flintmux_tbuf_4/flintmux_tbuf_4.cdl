************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tbuf_4
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = A when TE_B = 0; Y = Z when TE_B = 1
* Topology:     NAND/NOR pre-drivers and an unstacked output pair, as flintmux_tbuf_16
*               (flintmux/layout/generators/tbufnn.py, pre_fingers=1):
*               PG = NAND(A, TE) gates the output PMOS, NG = NOR(A, TE_B) the
*               output NMOS; TE_B = 1 gives PG = 1, NG = 0: both off, Y floats.
* Drive:        output 2 fingers, 1.72/2.40 um, one device per rail (no stack):
*               about 4x flintmux_tbuf_1's output current (bench/tristate_sizing.py).
*               Pre-drivers: one finger of 0.64/1.20 um per device (their own diffusion:
*               the narrower NMOS slows the NAND's pull-down of PG, the Y rise, to the
*               NOR's series PMOS pull-up of NG, the Y fall: a balanced clock buffer);
*               the enable inverter two fingers (its rail columns join NAND and NOR).
************************************************************************
.SUBCKT flintmux_tbuf_4 Y A TE_B VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE (2 fingers)
MN0 TE TE_B VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
* NAND(A, TE) -> PG (A at the output node of the NMOS stack)
MN1 x1 TE VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 PG A x1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 PG A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP2 PG TE VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* NOR(A, TE_B) -> NG (A at the output node of the PMOS stack)
MN3 NG A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 NG TE_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 x2 TE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP4 NG A x2 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* output pair
MN5 Y NG VSS VSS sg13_lv_nmos w=1.72u l=0.13u ng=2 m=1
MP5 Y PG VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
.ENDS
