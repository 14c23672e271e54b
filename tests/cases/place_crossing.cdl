* Pull-downs on a and b in one group and pull-ups on a and b in another, so that both
* gate nets cross the gap between the groups.
.SUBCKT place_crossing a b y z VDD VSS
*.PININFO a:I b:I y:O z:O VDD:B VSS:B
MN0 y a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN1 y b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 z a VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP1 z b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
