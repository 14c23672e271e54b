* Five-input NAND: one NMOS past a compute section, so the group spans two basic cells.
.SUBCKT group_nand5 A B C D E Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n3 D n4 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n4 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 Y C VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 Y D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP4 Y E VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
