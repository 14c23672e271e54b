* Two inverters in series.
.SUBCKT solver_buffer A Z VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 an A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Z an VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Z an VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
