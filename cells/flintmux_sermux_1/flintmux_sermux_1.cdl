************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_sermux_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     half-rate 2:1 serialiser (dual-edge flip-flop of the thesis)
*               CK=1: Y = D0 taken at CK rise;  CK=0: Y = D1 taken at CK fall
* Topology (issue 12, "t6"; generators/sermux_tg.py, hand-placed): the CK pin drives the
*   latches' clock devices, each latch's own clock complement (ckl0, ckl1) and the splitter
*   (CKB = !CK inverter, CKD = CK through an always-on transmission gate); latch i = C2MOS
*   input D_i -> l_i (clock devices next to l_i), weak clocked keeper, output inverter
*   l_i -> lb_i; transmission-gate mux lb0 -> yn while CK=1, lb1 -> yn while CK=0;
*   yn -> yb -> Y (two output fingers). No CK input buffer, no data input inverters.
* Sizes: bench/sermux_alt.py and the extracted sweep in reports/sermux_sizing.md section 5.
* Device names M<group><index>_<role>; widths are totals over the fingers (ng);
* parallel stacks are separate devices.
************************************************************************
.SUBCKT flintmux_sermux_1 CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
* clock splitter for the mux: CKB = !CK (inverter, narrow P) and CKD = CK (always-on
* transmission gate), matched, so each mux gate opens on both halves at once
Mckb_n CKB CK VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mckb_p CKB CK VDD VDD sg13_lv_pmos w=1.28u l=0.13u ng=2 m=1
Mckd_n1 CKD VDD CK VSS sg13_lv_nmos w=0.71u l=0.13u ng=1 m=1
Mckd_p1 CKD VSS CK VDD sg13_lv_pmos w=1.19u l=0.13u ng=1 m=1
* latch 0 (transparent while CK=0): its own clock complement ckl0, C2MOS input (two
* parallel stacks, clock devices next to l0), weak clocked keeper, output inverter l0 -> lb0
Mckl0_n ckl0 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mckl0_p ckl0 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_nd1 li0na D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc1 l0 ckl0 li0na VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd1 li0pa D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc1 l0 CK li0pa VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_nd2 li0nb D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc2 l0 ckl0 li0nb VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd2 li0pb D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc2 l0 CK li0pb VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk0_nc1 lk0na CK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_nd1 l0 lb0 lk0na VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pc1 lk0pa ckl0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pd1 l0 lb0 lk0pa VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlf0_n lb0 l0 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mlf0_p lb0 l0 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
* latch 1 (transparent while CK=1), mirrored
Mckl1_n ckl1 CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mckl1_p ckl1 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_nd1 li1na D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc1 l1 CK li1na VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd1 li1pa D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc1 l1 ckl1 li1pa VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_nd2 li1nb D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc2 l1 CK li1nb VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd2 li1pb D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc2 l1 ckl1 li1pb VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk1_nc1 lk1na ckl1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_nd1 l1 lb1 lk1na VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pc1 lk1pa CK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pd1 l1 lb1 lk1pa VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlf1_n lb1 l1 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mlf1_p lb1 l1 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
* transmission-gate mux: lb0 -> yn while CK=1, lb1 -> yn while CK=0
Mtg0_n1 yn CKD lb0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg0_p1 yn CKB lb0 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mtg1_n1 yn CKB lb1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg1_p1 yn CKD lb1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output: yn -> yb -> Y (the drive)
Mob_n yb yn VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
Mob_p yb yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Modrv_n Y yb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
Modrv_p Y yb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
