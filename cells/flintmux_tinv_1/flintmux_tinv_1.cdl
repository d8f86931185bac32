************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tinv_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = !A when TE_B = 0; Y = Z when TE_B = 1
************************************************************************
.SUBCKT flintmux_tinv_1 Y A TE_B VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* clocked-inverter stack: enable devices at the rails, A at the output
MN1 nm TE VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 Y A nm VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 pm TE_B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP2 Y A pm VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ENDS
