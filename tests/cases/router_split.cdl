* One slot whose NMOS and PMOS take different gates, so its poly is split in two.
.SUBCKT router_split A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
