************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tinv_4
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = !A when TE_B = 0; Y = Z when TE_B = 1
* Drive:        x4 of flintmux_tinv_1 (0.64/0.90 um): output stage of
*               3 fingers x 0.86/1.20 um = 2.58/3.60 um; enable device
*               at the rail, data device at Y, one stack node per strip (nm, pm).
************************************************************************
.SUBCKT flintmux_tinv_4 Y A TE_B VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE (1 finger)
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.86u l=0.13u ng=1 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* output stage
MN1 nm TE VSS VSS sg13_lv_nmos w=2.58u l=0.13u ng=3 m=1
MN2 Y A nm VSS sg13_lv_nmos w=2.58u l=0.13u ng=3 m=1
MP1 pm TE_B VDD VDD sg13_lv_pmos w=3.60u l=0.13u ng=3 m=1
MP2 Y A pm VDD sg13_lv_pmos w=3.60u l=0.13u ng=3 m=1
.ENDS
