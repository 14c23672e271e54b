* Tri-state column driver: Z follows A while TE_B is low.
* The output stacks carry the drive of sg13g2_ebufn_2 (NMOS 2 x 0.74 um,
* PMOS 2.25 um), written one stack a finger so that the inner nodes stay
* uncontacted. PMOS fingers of 0.75 um let the TE_B gates share slots with
* the NMOS enable gates.
.SUBCKT isopitch_coldrv_2 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 an A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 en TE_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 en TE_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 Z an nz0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 nz0 en VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Z an nz1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 nz1 en VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Z an pz0 VDD sg13_lv_pmos w=0.75u l=0.13u
MP3 pz0 TE_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP4 Z an pz1 VDD sg13_lv_pmos w=0.75u l=0.13u
MP5 pz1 TE_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP6 Z an pz2 VDD sg13_lv_pmos w=0.75u l=0.13u
MP7 pz2 TE_B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
