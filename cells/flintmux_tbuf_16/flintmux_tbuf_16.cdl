************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tbuf_16
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = A when TE_B = 0; Y = Z when TE_B = 1
* Topology:     NAND/NOR pre-drivers and an unstacked output pair
*               (flintmux/layout/generators/tbufnn.py):
*               PG = NAND(A, TE) gates the output PMOS, NG = NOR(A, TE_B) the
*               output NMOS; TE_B = 1 gives PG = 1, NG = 0: both off, Y floats.
* Drive:        output 8 fingers, 6.88/9.60 um, one device per rail (no stack):
*               about 17x flintmux_tbuf_1's output current (bench/tristate_sizing.py).
*               Pre-drivers: every device 2 fingers of 0.86/1.20 um; the NAND's
*               NMOS stack and the NOR's PMOS stack are two separate one-finger
*               stacks each (their middle nodes are not contacted: x1a/x1b, x2a/x2b).
************************************************************************
.SUBCKT flintmux_tbuf_16 Y A TE_B VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE (2 fingers)
MN0 TE TE_B VSS VSS sg13_lv_nmos w=1.72u l=0.13u ng=2 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
* NAND(A, TE) -> PG
MN1 x1a TE VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MN2 PG A x1a VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MN3 x1b TE VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MN4 PG A x1b VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MP1 PG A VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
MP2 PG TE VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 m=1
* NOR(A, TE_B) -> NG
MN5 NG A VSS VSS sg13_lv_nmos w=1.72u l=0.13u ng=2 m=1
MN6 NG TE_B VSS VSS sg13_lv_nmos w=1.72u l=0.13u ng=2 m=1
MP3 x2a TE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP4 NG A x2a VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP5 x2b TE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP6 NG A x2b VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* output pair
MN7 Y NG VSS VSS sg13_lv_nmos w=6.88u l=0.13u ng=8 m=1
MP7 Y PG VDD VDD sg13_lv_pmos w=9.60u l=0.13u ng=8 m=1
.ENDS
