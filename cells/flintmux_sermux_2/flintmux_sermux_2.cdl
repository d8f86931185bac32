************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_sermux_2
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     half-rate 2:1 serialiser (dual-edge flip-flop of the thesis)
*               CK=1: Y = D0 taken at CK rise;  CK=0: Y = D1 taken at CK fall
* Topology (issue 12; generators/mux.py sermux):
*   CK -> ckn -> cki clock input buffer (cki = CK, delayed; every clock device
*   below takes cki); D0 -> d0b input inverter; latch 0 = C2MOS input d0b -> l0 (clock devices next
*   to l0, transparent while CK=0, clocked by cki and its own complement ckl0),
*   weak clocked keeper, output inverter l0 -> l0b; clock splitter CKB = !cki
*   (inverter) and CKD = cki (an always-on transmission gate, matched delay);
*   transmission-gate mux l0b -> yn while CK=1, l1b -> yn while CK=0;
*   output inverter yn -> Y (3 fingers); latch 1 mirrored (transparent while CK=1).
* Device names M<group><index>_<role>: the groups bench/sermux_sizing.py sizes.
* Widths are totals over the fingers (ng); parallel blocks are separate devices.
************************************************************************
.SUBCKT flintmux_sermux_2 Y CK D0 D1 VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
* data input inverters
Mdi0_n d0b D0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mdi0_p d0b D0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Mdi1_n d1b D1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mdi1_p d1b D1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* clock input buffer: CK -> ckn -> cki, the internal clock (light CK pin; a strong
* local driver owns the internal clock wire)
Mcbi_n ckn CK VSS VSS sg13_lv_nmos w=4.44u l=0.13u ng=6 m=1
Mcbi_p ckn CK VDD VDD sg13_lv_pmos w=6.72u l=0.13u ng=6 m=1
Mcbo_n cki ckn VSS VSS sg13_lv_nmos w=8.88u l=0.13u ng=12 m=1
Mcbo_p cki ckn VDD VDD sg13_lv_pmos w=13.44u l=0.13u ng=12 m=1
* latch clock complements ckl0 = ckl1 = !cki, one beside each latch
Mckl0_n ckl0 cki VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mckl0_p ckl0 cki VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Mckl1_n ckl1 cki VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mckl1_p ckl1 cki VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* latch 0 input, two parallel stages: l0 = !d0b = D0 while CK=0 (NMOS clock ckl0, PMOS clock cki)
Mli0_nd1 n0a d0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc1 l0 ckl0 n0a VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd1 p0a d0b VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc1 l0 cki p0a VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_nd2 n0b d0b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc2 l0 ckl0 n0b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd2 p0b d0b VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc2 l0 cki p0b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 keeper: l0 = !l0b while cki=1 (weak)
Mlk0_nc k0n cki VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_nd l0 l0b k0n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pc k0p ckl0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pd l0 l0b k0p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* latch 0 output inverter l0 -> l0b (= !D0), drives the mux
Mlf0_n l0b l0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
Mlf0_p l0b l0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
* clock splitter: CKB = !cki; CKD = cki through one always-on transmission gate
Mckb_n CKB cki VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
Mckb_p CKB cki VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mckd_n1 CKD VDD cki VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mckd_p1 CKD VSS cki VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* mux: l0b -> yn while CK=1, l1b -> yn while CK=0
Mtg0_n yn CKD l0b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg0_p yn CKB l0b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mtg1_n yn CKB l1b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg1_p yn CKD l1b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output inverter yn -> Y (the drive)
Modrv_n Y yn VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
Modrv_p Y yn VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=3 m=1
* latch 1 output inverter l1 -> l1b (= !D1)
Mlf1_n l1b l1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
Mlf1_p l1b l1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
* latch 1 keeper: l1 = !l1b while cki=0 (weak)
Mlk1_nc k1n ckl1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_nd l1 l1b k1n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pc k1p cki VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pd l1 l1b k1p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* latch 1 input, two parallel stages: l1 = !d1b = D1 while CK=1 (NMOS clock cki, PMOS clock ckl1)
Mli1_nd1 n1a d1b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc1 l1 cki n1a VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd1 p1a d1b VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc1 l1 ckl1 p1a VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_nd2 n1b d1b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc2 l1 cki n1b VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd2 p1b d1b VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc2 l1 ckl1 p1b VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ENDS
