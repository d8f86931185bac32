************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_decapslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     MOS decoupling capacitance between VDD and VSS, lv devices,
*               gate length 1 um: NMOS 57 fingers x 18.255 um (gate VDD),
*               PMOS 56 fingers x 18.015 um (gate VSS). VBIAS carried through.
************************************************************************
.SUBCKT flintmux_decapslice_1 VBIAS VDD VSS
*.PININFO VBIAS:B VDD:B VSS:B
MN0 VSS VDD VSS VSS sg13_lv_nmos w=1040.535u l=1.00u ng=57 m=1
MP0 VDD VSS VDD VDD sg13_lv_pmos w=1008.84u l=1.00u ng=56 m=1
.ENDS
