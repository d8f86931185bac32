************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_drvslice_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     PAD = DIN while any EN<k> = 1; PAD = Z while every EN<k> = 0.
*               Segmented voltage-mode (source-series-terminated) driver: eight
*               identical legs, each enabled by its own EN<k>; the output resistance
*               is R_leg / (number of enabled legs), set by device width alone (no rppd).
* Pre-driver:   DIN -> MN1/MP1 -> c1 -> MN2/MP2 -> c2 -> MN3/MP3 -> DN (three inverters,
*               so PAD follows DIN), sized for the data gates of all legs
*               (bench/driver_sizing.py, reports/driver_sizing.md).
* Leg k:        pull-up   VDD - MPE<k> (gate ENB<k>) - y<k> - MPD<k> (gate DN) - PAD
*               pull-down PAD - MND<k> (gate DN) - x<k> - MNE<k> (gate EN<k>) - VSS
*               enable inverter MNI<k>/MPI<k>: EN<k> -> ENB<k>.
*               Every stack device is 10 fingers (1.42 um NMOS, 3.10 um PMOS); the
*               inverter one finger of each. VBIAS is the slice's bias track (the swing
*               reference), connected to nothing here.
************************************************************************
.SUBCKT flintmux_drvslice_1 PAD DIN EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 VBIAS VDD VSS
*.PININFO PAD:O DIN:I EN0:I EN1:I EN2:I EN3:I EN4:I EN5:I EN6:I EN7:I VBIAS:B VDD:B VSS:B
* pre-driver
MN1 c1 DIN VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 m=1
MP1 c1 DIN VDD VDD sg13_lv_pmos w=3.50u l=0.13u ng=1 m=1
MN2 c2 c1 VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=2 m=1
MP2 c2 c1 VDD VDD sg13_lv_pmos w=14.10u l=0.13u ng=3 m=1
MN3 DN c2 VSS VSS sg13_lv_nmos w=24.00u l=0.13u ng=8 m=1
MP3 DN c2 VDD VDD sg13_lv_pmos w=56.00u l=0.13u ng=10 m=1
* leg 0
MNE0 x0 EN0 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND0 PAD DN x0 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE0 y0 ENB0 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD0 PAD DN y0 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI0 ENB0 EN0 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI0 ENB0 EN0 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 1
MNE1 x1 EN1 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND1 PAD DN x1 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE1 y1 ENB1 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD1 PAD DN y1 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI1 ENB1 EN1 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI1 ENB1 EN1 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 2
MNE2 x2 EN2 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND2 PAD DN x2 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE2 y2 ENB2 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD2 PAD DN y2 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI2 ENB2 EN2 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI2 ENB2 EN2 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 3
MNE3 x3 EN3 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND3 PAD DN x3 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE3 y3 ENB3 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD3 PAD DN y3 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI3 ENB3 EN3 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI3 ENB3 EN3 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 4
MNE4 x4 EN4 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND4 PAD DN x4 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE4 y4 ENB4 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD4 PAD DN y4 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI4 ENB4 EN4 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI4 ENB4 EN4 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 5
MNE5 x5 EN5 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND5 PAD DN x5 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE5 y5 ENB5 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD5 PAD DN y5 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI5 ENB5 EN5 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI5 ENB5 EN5 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 6
MNE6 x6 EN6 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND6 PAD DN x6 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE6 y6 ENB6 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD6 PAD DN y6 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI6 ENB6 EN6 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI6 ENB6 EN6 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
* leg 7
MNE7 x7 EN7 VSS VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MND7 PAD DN x7 VSS sg13_lv_nmos w=14.20u l=0.13u ng=10 m=1
MPE7 y7 ENB7 VDD VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MPD7 PAD DN y7 VDD sg13_lv_pmos w=31.00u l=0.13u ng=10 m=1
MNI7 ENB7 EN7 VSS VSS sg13_lv_nmos w=1.42u l=0.13u ng=1 m=1
MPI7 ENB7 EN7 VDD VDD sg13_lv_pmos w=3.10u l=0.13u ng=1 m=1
.ENDS
