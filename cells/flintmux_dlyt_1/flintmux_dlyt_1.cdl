************************************************************************
* Library Name: flintmux
* Cell Name:    flintmux_dlyt_1
* View Name:    schematic (hand-written; the LVS reference, never derived from layout)
* Function:     X = A, delayed by 3 current-starved inverters and an output inverter;
*               the delay falls as the stage current rises: VBN up / VBP down
*               (from flintmux_dlybias_1, control VCTRL)
* Sizing:       starved stages 0.3 / 0.6 um at L 0.13 um, each with a starving NMOS
*               (gate VBN) at VSS and a starving PMOS (gate VBP) at VDD of the same size
*               (the bias cell's diodes are the same devices: 1:1 mirrors);
*               output inverter 0.74 / 1.12 um (the kit's x1). bench/tunable_sizing.py --final.
************************************************************************
.SUBCKT flintmux_dlyt_1 X A VBN VBP VDD VSS
*.PININFO A:I X:O VBN:I VBP:I VDD:B VSS:B
* stage 0: A -> n1
MNS0 sn0 VBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN0 n1 A sn0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 n1 A sp0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPS0 sp0 VBP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* stage 1: n1 -> n2
MNS1 sn1 VBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN1 n2 n1 sn1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP1 n2 n1 sp1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPS1 sp1 VBP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* stage 2: n2 -> n3
MNS2 sn2 VBN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 n3 n2 sn2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP2 n3 n2 sp2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPS2 sp2 VBP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* output inverter: n3 -> X
MN3 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
