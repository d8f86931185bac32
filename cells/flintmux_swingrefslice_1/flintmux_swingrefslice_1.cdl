************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_swingrefslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     swing reference: VBIAS near VDD/2 on the slice's bias track, set by a
*               diode-connected PMOS over a diode-connected NMOS (no gate on a rail).
************************************************************************
.SUBCKT flintmux_swingrefslice_1 VBIAS VDD VSS
*.PININFO VBIAS:B VDD:B VSS:B
MN0 VBIAS VBIAS VSS VSS sg13_lv_nmos w=0.60u l=1.00u ng=1 m=1
MP0 VBIAS VBIAS VDD VDD sg13_lv_pmos w=4.20u l=1.00u ng=1 m=1
.ENDS
