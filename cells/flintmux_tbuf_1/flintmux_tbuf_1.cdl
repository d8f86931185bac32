************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tbuf_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = A when TE_B = 0; Y = Z when TE_B = 1
* Drive:        one output finger of 0.86/1.20 um, the widest strips the sectioned
*               plan fits in the same 9 sites (issue 13: area x delay; the x4 and x16
*               stay within 15 % of 4x / 16x its current); enable device at the rail,
*               data device (AB) at Y.
************************************************************************
.SUBCKT flintmux_tbuf_1 Y A TE_B VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* pre-inverter A -> AB
MN3 AB A VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MP3 AB A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* output stage
MN1 nm TE VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MN2 Y AB nm VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MP1 pm TE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MP2 Y AB pm VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS
