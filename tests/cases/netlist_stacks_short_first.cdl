* the same two stacks, the shorter one written first
.SUBCKT stacks Y Z A B C D E VDD VSS
MN4 n3 E VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Z D n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
