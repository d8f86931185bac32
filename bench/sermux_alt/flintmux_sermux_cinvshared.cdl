* Issue-12 topology study (reports/sermux_sizing.md section 4), not a library cell; schematic only.
* cinvshared: as flintmux_sermux_cinv.cdl, but both latches clocked by the CK pin and the splitter's CKB
* (no per-latch complement), so CKB carries latches and mux. The stage blocks' seven Metal2 tracks
* cannot route it in any section order. Widths are totals over ng fingers (the sweep sets totals).
.SUBCKT flintmux_sermux_cinvshared CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
Mckb_n CKB CK VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=4 m=1
Mckb_p CKB CK VDD VDD sg13_lv_pmos w=4.50u l=0.13u ng=4 m=1
Mckd_n CKD VDD CK VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mckd_p CKD VSS CK VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Mli0_nd n0a D0 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mli0_nc l0 CKB n0a VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mli0_pd p0a D0 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mli0_pc l0 CK p0a VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mkf0_n f0 l0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mkf0_p f0 l0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk0_nd k0n f0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_nc l0 CK k0n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pd k0p f0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk0_pc l0 CKB k0p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mmx0_nd m0n l0 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mmx0_nc yn CKD m0n VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mmx0_pd m0p l0 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mmx0_pc yn CKB m0p VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mli1_nd n1a D1 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mli1_nc l1 CK n1a VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mli1_pd p1a D1 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mli1_pc l1 CKB p1a VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mkf1_n f1 l1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mkf1_p f1 l1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk1_nd k1n f1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_nc l1 CKB k1n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pd k1p f1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mlk1_pc l1 CK k1p VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
Mmx1_nd m1n l1 VSS VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mmx1_nc yn CKB m1n VSS sg13_lv_nmos w=1.28u l=0.13u ng=2 m=1
Mmx1_pd m1p l1 VDD VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mmx1_pc yn CKD m1p VDD sg13_lv_pmos w=1.80u l=0.13u ng=2 m=1
Mob_n yb yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mob_p yb yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Modrv_n Y yb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
Modrv_p Y yb VDD VDD sg13_lv_pmos w=2.50u l=0.13u ng=2 m=1
.ENDS
