* Issue-12 topology study (bench/sermux_alt.py; reports/sermux_sizing.md section 4), not a library cell.
* cinv: per-latch clock complements ckl_i = !CK; C2MOS latch D_i -> l_i (clock devices next to l_i),
* clocked keeper f_i -> l_i with its feedback inverter l_i -> f_i; splitter CKB = !CK (inverter), CKD = CK
* (always-on transmission gate); clocked-inverter mux legs l0 -> yn while CK=1, l1 -> yn while CK=0;
* yn -> yb -> Y. LVS reference of bench/sermux_alt.py cinv (stage blocks, 56 sites).
.SUBCKT flintmux_sermux_cinv CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
* clock splitter: CKB = !CK (inverter), CKD = CK through an always-on transmission gate
Mckb_n CKB CK VSS VSS sg13_lv_nmos w=1.10u l=0.13u ng=2 m=1
Mckb_p CKB CK VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 m=1
Mckd_n1 CKD VDD CK VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mckd_p1 CKD VSS CK VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* latch 0 (transparent while CK=0): clock complement, C2MOS input, keeper, feedback inverter
Mckl0_n ckl0 CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mckl0_p ckl0 CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Mli0_nd1 li0na D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc1 l0 ckl0 li0na VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd1 li0pa D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc1 l0 CK li0pa VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_nd2 li0nb D0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_nc2 l0 ckl0 li0nb VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli0_pd2 li0pb D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_pc2 l0 CK li0pb VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk0_nd1 lk0na f0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_nc1 l0 CK lk0na VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pd1 lk0pa f0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pc1 l0 ckl0 lk0pa VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mkf0_n f0 l0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mkf0_p f0 l0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* latch 1 (transparent while CK=1): clock complement, C2MOS input, keeper, feedback inverter
Mckl1_n ckl1 CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mckl1_p ckl1 CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Mli1_nd1 li1na D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc1 l1 CK li1na VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd1 li1pa D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc1 l1 ckl1 li1pa VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_nd2 li1nb D1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_nc2 l1 CK li1nb VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mli1_pd2 li1pb D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_pc2 l1 ckl1 li1pb VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk1_nd1 lk1na f1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_nc1 l1 ckl1 lk1na VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pd1 lk1pa f1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pc1 l1 CK lk1pa VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mkf1_n f1 l1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mkf1_p f1 l1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* mux: leg 0 l0 -> yn while CK=1, leg 1 l1 -> yn while CK=0 (clock devices next to yn)
Mmx0_nd1 mx0na l0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx0_nc1 yn CKD mx0na VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx0_pd1 mx0pa l0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx0_pc1 yn CKB mx0pa VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx0_nd2 mx0nb l0 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx0_nc2 yn CKD mx0nb VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx0_pd2 mx0pb l0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx0_pc2 yn CKB mx0pb VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx1_nd1 mx1na l1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx1_nc1 yn CKB mx1na VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx1_pd1 mx1pa l1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx1_pc1 yn CKD mx1pa VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx1_nd2 mx1nb l1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx1_nc2 yn CKB mx1nb VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mmx1_pd2 mx1pb l1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mmx1_pc2 yn CKD mx1pb VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
* output: yn -> yb (light) -> Y (the drive)
Mob_n yb yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mob_p yb yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Modrv_n Y yb VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=3 m=1
Modrv_p Y yb VDD VDD sg13_lv_pmos w=2.58u l=0.13u ng=3 m=1
.ENDS
