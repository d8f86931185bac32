************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_tinv_16
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     Y = !A when TE_B = 0; Y = Z when TE_B = 1
* Drive:        x16 of flintmux_tinv_1 (0.64/0.90 um; 14.4x measured at Y = VDD/2,
*               schematic). Output stage: data devices at the rails, 14 fingers
*               (11.62/16.38 um); enable devices at Y, 9 fingers (7.47/10.53 um);
*               one stack node per strip (nm, pm). Enable devices at Y keep the Y
*               capacitance in high impedance small (funcsim Z check); 14 data
*               fingers from bench/tristate_sizing.py (least area x delay at 160 fF
*               with the drive within 15 % of x16).
************************************************************************
.SUBCKT flintmux_tinv_16 A TE_B Y VDD VSS
*.PININFO A:I TE_B:I Y:O VDD:B VSS:B
* enable inverter TE_B -> TE (2 fingers)
MN0 TE TE_B VSS VSS sg13_lv_nmos w=1.66u l=0.13u ng=2 m=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=2.34u l=0.13u ng=2 m=1
* output stage
MN1 nm A VSS VSS sg13_lv_nmos w=11.62u l=0.13u ng=14 m=1
MN2 Y TE nm VSS sg13_lv_nmos w=7.47u l=0.13u ng=9 m=1
MP1 pm A VDD VDD sg13_lv_pmos w=16.38u l=0.13u ng=14 m=1
MP2 Y TE_B pm VDD sg13_lv_pmos w=10.53u l=0.13u ng=9 m=1
.ENDS
