************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tieslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     TIE_HI = 1, TIE_LO = 0 for the driver's static controls.
*               No gate on a rail: MN0 diode-connected holds net1 near VSS, MP0 pulls
*               net2 to VDD, MN1 pulls TIE_LO to VSS, MP1 (gate TIE_LO) pulls TIE_HI
*               to VDD. VBIAS is the slice's bias track, connected to nothing here.
************************************************************************
.SUBCKT flintmux_tieslice_1 TIE_HI TIE_LO VBIAS VDD VSS
*.PININFO TIE_HI:O TIE_LO:O VBIAS:B VDD:B VSS:B
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0 net2 net1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN1 TIE_LO net2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP1 TIE_HI TIE_LO VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
.ENDS
