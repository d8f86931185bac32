* Issue-12 topology study (reports/sermux_sizing.md section 4), not a library cell; schematic only.
* sections: three compact-mux sections: each latch is a clocked-inverter 2:1 mux (mux2ti sizes) whose
* output inverter feeds its hold leg, and the output mux is a transmission-gate mux (mux2tg sizes),
* each with its own select inverter from CK.
.SUBCKT flintmux_sermux_sections CK D0 D1 Y VDD VSS
*.PININFO CK:I D0:I D1:I Y:O VDD:B VSS:B
Msl0_n cb0 CK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Msl0_p cb0 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_nd li0n D0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mli0_ns n0 cb0 li0n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mli0_pd li0p D0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli0_ps n0 CK li0p VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk0_nd lk0n x0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mlk0_ns n0 CK lk0n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mlk0_pd lk0p x0 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk0_ps n0 cb0 lk0p VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlo0_n x0 n0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mlo0_p x0 n0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Msl1_n cb1 CK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Msl1_p cb1 CK VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_nd li1n D1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mli1_ns n1 CK li1n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mli1_pd li1p D1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mli1_ps n1 cb1 li1p VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk1_nd lk1n x1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mlk1_ns n1 cb1 lk1n VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
Mlk1_pd lk1p x1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlk1_ps n1 CK lk1p VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Mlo1_n x1 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mlo1_p x1 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Msm_n cbm CK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Msm_p cbm CK VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
Mtg1_n yn cbm x1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg1_p yn CK x1 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
Mtg0_n yn CK x0 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Mtg0_p yn cbm x0 VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
Mob_n yb yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Mob_p yb yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Modrv_n Y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Modrv_p Y yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
