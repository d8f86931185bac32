************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_termslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Split line termination, 50 ohm to VDD/2 at the typical code: a pull-down
*               half (PAD to VSS) and a pull-up half (PAD to VDD), each 2 x 50 ohm, each a
*               base leg (PD_EN / PU_EN_B) and four binary-weighted trim legs (PD0..PD3 /
*               PU_B0..PU_B3; bit i = 2^i unit legs). Each leg: rppd from PAD to its drain
*               node, a switch from there to the rail (NMOS, active-high gates; PMOS,
*               active-low gates). Sizes: bench/term_sizing.py (reports/term_sizing.md).
*               rppd values: the kit formula at res_typ, 260 ohm/sq x L / (W + 0.006 um)
*               + 2 x 35 ohm um / W (ends); the kit LVS compares W, L and m.
*               Unit rppd W 1 L 13.22 = 3487 ohm; base rppd W 10 L 3.61 = 100.8 ohm.
*               Unit switch: two fingers (NMOS 0.87 um, PMOS 2.385 um each).
*               VBIAS is the slice's bias track, connected to nothing here.
************************************************************************
.SUBCKT flintmux_termslice_1 PD_EN PD0 PD1 PD2 PD3 PU_EN_B PU_B0 PU_B1 PU_B2 PU_B3 PAD VBIAS VDD VSS
*.PININFO PD_EN:I PD0:I PD1:I PD2:I PD3:I PU_EN_B:I PU_B0:I PU_B1:I PU_B2:I PU_B3:I PAD:B VBIAS:B VDD:B VSS:B
* pull-down half: base leg (35 unit switches) and trim legs 1, 2, 4, 8 units
RDB PAD ndb VSS rppd 100.8 w=10u l=3.61u m=1
MNDB ndb PD_EN VSS VSS sg13_lv_nmos w=60.9u l=0.13u ng=70 m=1
RD0 PAD nd0 VSS rppd 3487 w=1u l=13.22u m=1
MND0 nd0 PD0 VSS VSS sg13_lv_nmos w=1.74u l=0.13u ng=2 m=1
RD1 PAD nd1 VSS rppd 3487 w=1u l=13.22u m=2
MND1 nd1 PD1 VSS VSS sg13_lv_nmos w=3.48u l=0.13u ng=4 m=1
RD2 PAD nd2 VSS rppd 3487 w=1u l=13.22u m=4
MND2 nd2 PD2 VSS VSS sg13_lv_nmos w=6.96u l=0.13u ng=8 m=1
RD3 PAD nd3 VSS rppd 3487 w=1u l=13.22u m=8
MND3 nd3 PD3 VSS VSS sg13_lv_nmos w=13.92u l=0.13u ng=16 m=1
* pull-up half: the same legs to VDD through PMOS switches (gates active low)
RUB PAD nub VSS rppd 100.8 w=10u l=3.61u m=1
MPUB nub PU_EN_B VDD VDD sg13_lv_pmos w=166.95u l=0.13u ng=70 m=1
RU0 PAD nu0 VSS rppd 3487 w=1u l=13.22u m=1
MPU0 nu0 PU_B0 VDD VDD sg13_lv_pmos w=4.77u l=0.13u ng=2 m=1
RU1 PAD nu1 VSS rppd 3487 w=1u l=13.22u m=2
MPU1 nu1 PU_B1 VDD VDD sg13_lv_pmos w=9.54u l=0.13u ng=4 m=1
RU2 PAD nu2 VSS rppd 3487 w=1u l=13.22u m=4
MPU2 nu2 PU_B2 VDD VDD sg13_lv_pmos w=19.08u l=0.13u ng=8 m=1
RU3 PAD nu3 VSS rppd 3487 w=1u l=13.22u m=8
MPU3 nu3 PU_B3 VDD VDD sg13_lv_pmos w=38.16u l=0.13u ng=16 m=1
.ENDS
