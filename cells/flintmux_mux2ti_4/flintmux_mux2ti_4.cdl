************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_mux2ti_4
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     X = S ? A1 : A0   (clocked-inverter style, drive 4)
* Topology:     two clocked inverters onto n, data gate at the rail side and
*               select gate next to n (one diffusion strip, split select gates;
*               bench/mux_sizing.py style "tir"), output inverter n -> X
************************************************************************
.SUBCKT flintmux_mux2ti_4 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
* select inverter S -> SB
MN0 SB S VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP0 SB S VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* clocked inverter on A0, on while S=0: PMOS stack VDD-A0-S-n, NMOS stack VSS-A0-SB-n
MP1 p0 A0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP2 n S p0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN1 n0 A0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN2 n SB n0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* clocked inverter on A1, on while S=1: PMOS stack VDD-A1-SB-n, NMOS stack VSS-A1-S-n
MP3 p1 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP4 n SB p1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN3 n1 A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN4 n S n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
* output inverter n -> X, 4 finger(s) of 0.74 / 1.12
MN5 X n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP5 X n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
