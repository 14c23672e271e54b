* Two pass gates on four nets, each of which drives a gate of the other pass
* gate, so no net crosses the row and neither pass gate may abut the other.
.SUBCKT solver_two_pass_gates A B C D VDD VSS
*.PININFO A:I B:O C:I D:O VDD:B VSS:B
MN0 B D A VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 B C A VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 D B C VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 D A C VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
