************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_mux2tg_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     X = S ? A1 : A0   (transmission-gate style, drive 1)
* Topology:     the inputs drive the transmission gates directly; the TG
*               output n is buffered by two inverters (n -> nb -> X)
************************************************************************
.SUBCKT flintmux_mux2tg_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter S -> SB
MN0 SB S VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 SB S VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
* transmission gate A0 -> n, on while S=0
MN1 n SB A0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 n S A0 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
* transmission gate A1 -> n, on while S=1
MN2 n S A1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 n SB A1 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
* inverter n -> nb
MN3 nb n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 nb n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* output inverter nb -> X
MN4 X nb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 X nb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
