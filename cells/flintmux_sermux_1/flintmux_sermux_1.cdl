************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_sermux_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     half-rate 2:1 serialiser (dual-edge flip-flop of the thesis)
*               CK=1: Y = D0 taken at CK rise;  CK=0: Y = D1 taken at CK fall
* Every clocked inverter below is "TINV(A, TE_B) -> out": own enable inverter
* TE_B -> e, PMOS stack VDD-TE_B-A-out, NMOS stack VSS-e-A-out.
************************************************************************
.SUBCKT flintmux_sermux_1 CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
* clock inverter CK -> CKB
MN0 CKB CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP0 CKB CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 input: TINV(D0, TE_B=CK) -> l0, open while CK=0
MN1 e1 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 e1 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN2 s1 e1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN3 l0 D0 s1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 t1 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP3 l0 D0 t1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 inverter l0 -> l0b
MN4 l0b l0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP4 l0b l0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 keeper: TINV(l0b, TE_B=CKB) -> l0, on while CK=1
MN5 e3 CKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP5 e3 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN6 s3 e3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN7 l0 l0b s3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP6 t3 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP7 l0 l0b t3 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* mux leg 0: TINV(l0b, TE_B=CKB) -> yn, on while CK=1
MN8 e4 CKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP8 e4 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN9 s4 e4 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN10 yn l0b s4 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP9 t4 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP10 yn l0b t4 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output inverter yn -> Y, 1 finger(s)
MN11 Y yn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP11 Y yn VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
* mux leg 1: TINV(l1b, TE_B=CK) -> yn, on while CK=0
MN12 e6 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP12 e6 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN13 s6 e6 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN14 yn l1b s6 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP13 t6 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP14 yn l1b t6 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 1 keeper: TINV(l1b, TE_B=CK) -> l1, on while CK=0
MN15 e7 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP15 e7 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN16 s7 e7 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN17 l1 l1b s7 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP16 t7 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP17 l1 l1b t7 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 1 inverter l1 -> l1b
MN18 l1b l1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP18 l1b l1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 1 input: TINV(D1, TE_B=CKB) -> l1, open while CK=1
MN19 e9 CKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP19 e9 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN20 s9 e9 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN21 l1 D1 s9 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP20 t9 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP21 l1 D1 t9 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ENDS
