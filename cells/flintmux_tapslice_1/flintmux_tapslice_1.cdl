************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tapslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     pad-pitch tap slice: substrate tie (VSS) and NWell tie (VDD) only;
*               ties are not devices, so the circuit has pins and no elements.
*               VBIAS is the slice's bias track, carried through, connected to nothing.
************************************************************************
.SUBCKT flintmux_tapslice_1 VBIAS VDD VSS
*.PININFO VBIAS:B VDD:B VSS:B
.ENDS
