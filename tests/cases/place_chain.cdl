* Three inverters in a chain, each its own group, joined by the nets x and y.
.SUBCKT place_chain A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 x A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 x A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 y x VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Z y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Z y VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
