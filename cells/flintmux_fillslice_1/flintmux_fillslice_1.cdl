************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_fillslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     pad-pitch fill slice: supply straps and the bias track carried through;
*               no devices, no ties: the circuit has pins and no elements.
************************************************************************
.SUBCKT flintmux_fillslice_1 VBIAS VDD VSS
*.PININFO VBIAS:B VDD:B VSS:B
.ENDS
