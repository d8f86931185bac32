************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_dly2_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     X = A, delayed by a chain of 2 inverters (thesis section 4.7)
* Sizing:       inner stages wn/wp 0.3/0.75 um at L 1.0 um (long, narrow: delay
*               per area and per energy; bench/delay_sizing.py), output inverter
*               0.74/1.12 um at L 0.13 um (the kit's x1 output).
************************************************************************
.SUBCKT flintmux_dly2_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* stage 0: A -> n1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.75u l=1u ng=1 m=1
* stage 1: n1 -> X
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
