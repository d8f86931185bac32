************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_dly8_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     X = A, delayed by a chain of 8 inverters (thesis section 4.7)
* Sizing:       input stage 0.3/0.6 um at L 0.13 um (input capacitance near the kit's),
*               inner stages 0.3/0.6 um at L 0.4 um (long, narrow: delay per area and
*               per energy; bench/delay_sizing.py), output inverter 0.74/1.12 um at
*               L 0.13 um (the kit's x1 output).
************************************************************************
.SUBCKT flintmux_dly8_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* stage 0: A -> n1
MN0 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* stage 1: n1 -> n2
MN1 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
MP1 n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
* stage 2: n2 -> n3
MN2 n3 n2 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
MP2 n3 n2 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
* stage 3: n3 -> n4
MN3 n4 n3 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
MP3 n4 n3 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
* stage 4: n4 -> n5
MN4 n5 n4 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
MP4 n5 n4 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
* stage 5: n5 -> n6
MN5 n6 n5 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
MP5 n6 n5 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
* stage 6: n6 -> n7
MN6 n7 n6 VSS VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 m=1
MP6 n7 n6 VDD VDD sg13_lv_pmos w=0.6u l=0.4u ng=1 m=1
* stage 7: n7 -> X
MN7 X n7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP7 X n7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
