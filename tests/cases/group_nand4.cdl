* Four-input NAND: four series NMOS and four parallel PMOS, one compute section.
.SUBCKT group_nand4 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 Y C VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 Y D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
