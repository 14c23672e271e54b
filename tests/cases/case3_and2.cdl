* Two-input AND for the height case of the second review: the NAND at the sizes
* of sg13g2_and2_1, the output inverter at the same widths so that diffusions can be shared.
.SUBCKT case3_and2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 n1 A nab VSS sg13_lv_nmos w=0.64u l=0.13u
MN1 nab B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP1 n1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP2 X n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
