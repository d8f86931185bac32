************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_dlybias_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     bias for flintmux_dlyt_1: VCTRL -> VBP, VBN. The input NMOS (gate VCTRL)
*               draws its current from a diode PMOS (VBP); a PMOS mirror copies it into
*               a diode NMOS (VBN). VBN rises and VBP falls as VCTRL rises.
* Sizing:       input NMOS 0.5 um x L 1.0 um (sets the current against VCTRL);
*               diodes and mirror 0.3 / 0.6 um at L 0.13 um, the tunable cell's starving
*               devices, so each starved stage carries the input device's current.
*               bench/tunable_sizing.py --final.
************************************************************************
.SUBCKT flintmux_dlybias_1 VBN VBP VCTRL VDD VSS
*.PININFO VCTRL:I VBN:O VBP:O VDD:B VSS:B
MNI VBP VCTRL VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
MPD VBP VBP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPM VBN VBP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MND VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ENDS
