************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_sermux_2
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     half-rate 2:1 serialiser (dual-edge flip-flop of the thesis)
*               CK=1: Y = D0 taken at CK rise;  CK=0: Y = D1 taken at CK fall
* Clocked inverter "CINV(A, EN, ENB) -> out": PMOS stack VDD-ENB-A-out,
* NMOS stack VSS-EN-A-out; on while EN=1. CK and CKB drive them directly.
************************************************************************
.SUBCKT flintmux_sermux_2 CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
* clock complement CK -> CKB, two fingers
MN0 CKB CK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 CKB CK VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
* latch 0 input: CINV(D0, EN=CKB, ENB=CK) -> l0, open while CK=0
MP1 p1 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP2 l0 D0 p1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN1 n1 CKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 l0 D0 n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* latch 0 inverter l0 -> l0b
MN3 l0b l0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP3 l0b l0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 keeper: CINV(l0b, EN=CK, ENB=CKB) -> l0, on while CK=1
MP4 p2 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP5 l0 l0b p2 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN4 n2 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 l0 l0b n2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* mux leg 0: CINV(l0b, EN=CK, ENB=CKB) -> yn, on while CK=1
MP6 p3 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP7 yn l0b p3 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN6 n3 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN7 yn l0b n3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* mux leg 1: CINV(l1b, EN=CKB, ENB=CK) -> yn, on while CK=0
MP8 p4 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP9 yn l1b p4 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN8 n4 CKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN9 yn l1b n4 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* output inverter yn -> Y, 2 finger(s)
MN10 Y yn VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP10 Y yn VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
* latch 1 keeper: CINV(l1b, EN=CKB, ENB=CK) -> l1, on while CK=0
MP11 p5 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP12 l1 l1b p5 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN11 n5 CKB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN12 l1 l1b n5 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* latch 1 input: CINV(D1, EN=CK, ENB=CKB) -> l1, open while CK=1
MP13 p6 CKB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MP14 l1 D1 p6 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MN13 n6 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN14 l1 D1 n6 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
* latch 1 inverter l1 -> l1b
MN15 l1b l1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP15 l1b l1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ENDS
