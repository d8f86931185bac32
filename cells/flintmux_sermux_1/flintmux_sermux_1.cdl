************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_sermux_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     half-rate 2:1 serialiser (dual-edge flip-flop of the thesis)
*               CK=1: Y = D0 taken at CK rise;  CK=0: Y = D1 taken at CK fall
* Topology (issue 12): clock splitter CKB = !CK (inverter) and CKD = CK (always-on
* transmission gate, matched delay); two C2MOS latches with the clock devices next
* to the storage node, each with an output inverter and a weak clocked keeper;
* a transmission-gate pair driven by the latch output inverters onto yn
* (l0b while CK=1, l1b while CK=0); yn -> ynb -> Y.
* Device names M<group><index>_<role>: the groups bench/sermux_sizing.py sizes.
************************************************************************
.SUBCKT flintmux_sermux_1 CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
* clock splitter: CKB = !CK; CKD = CK through an always-on transmission gate
Mckb_n CKB CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mckb_p CKB CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Mckd_n CKD VDD CK VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mckd_p CKD VSS CK VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 input: l0 = !D0 while CK=0 (N clock CKB, P clock CKD, next to l0)
Mli0_nd n0 D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc l0 CKB n0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd p0 D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc l0 CKD p0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 keeper: l0 = !l0b while CK=1 (weak)
Mlk0_nc k0n CKD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_nd l0 l0b k0n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pc k0p CKB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pd l0 l0b k0p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* latch 0 output inverter l0 -> l0b (= D0), drives the mux
Mlf0_n l0b l0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mlf0_p l0b l0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* mux: l0b -> yn while CK=1, l1b -> yn while CK=0
Mtg0_n yn CKD l0b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg0_p yn CKB l0b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mtg1_n yn CKB l1b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg1_p yn CKD l1b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 1 output inverter l1 -> l1b (= D1)
Mlf1_n l1b l1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mlf1_p l1b l1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* latch 1 keeper: l1 = !l1b while CK=0 (weak)
Mlk1_nc k1n CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_nd l1 l1b k1n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pc k1p CKD VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pd l1 l1b k1p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* latch 1 input: l1 = !D1 while CK=1 (N clock CKD, P clock CKB, next to l1)
Mli1_nd n1 D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc l1 CKD n1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd p1 D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc l1 CKB p1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output: yn -> ynb -> Y
Mobuf_n ynb yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mobuf_p ynb yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Modrv_n Y ynb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Modrv_p Y ynb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
