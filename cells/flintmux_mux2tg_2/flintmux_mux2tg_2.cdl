************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_mux2tg_2
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     X = S ? A1 : A0   (transmission-gate style, drive 2)
************************************************************************
.SUBCKT flintmux_mux2tg_2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter S -> SB
MN0 SB S VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 SB S VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* input inverters A0 -> a0b, A1 -> a1b
MN1 a0b A0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 a0b A0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN2 a1b A1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 a1b A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* transmission gate a0b -> n, on while S=0
MN3 n SB a0b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 n S a0b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* transmission gate a1b -> n, on while S=1
MN4 n S a1b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP4 n SB a1b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output inverter n -> X, 2 finger(s)
MN5 X n VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP5 X n VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
