* a Magic-style extracted netlist fragment: three capacitors in the units Magic writes
.subckt t VSS VDD CK Y
X0 Y CK VSS VSS sg13_lv_nmos ad=0.24p pd=1.39u as=0.24p ps=1.39u w=0.64u l=0.13u
C0 CK VSS 2.5f
C1 CK Y 500a
C2 Y VSS 0
.ends
