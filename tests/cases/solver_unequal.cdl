* Two inverters whose NMOS widths differ, so they cannot share a diffusion.
.SUBCKT solver_unequal A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 Z B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Z B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
