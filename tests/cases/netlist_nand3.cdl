* three-input NAND with a three-high NMOS stack
.subckt nand3 Y A B C VDD VSS
*.pininfo A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1
+ w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD SG13_LV_PMOS M=1 W=1.12U L=130.00N NG=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12e-6 l=1.3e-7 ng=1
.ends nand3
