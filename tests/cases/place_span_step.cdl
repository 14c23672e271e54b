* An inverter driving x, and a gate on x whose PMOS source is the input r, so the two
* groups never abut and keep one empty slot between them.
.SUBCKT place_span_step A r q VDD VSS
*.PININFO A:I r:I q:O VDD:B VSS:B
MN0 x A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 x A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 q x r VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
