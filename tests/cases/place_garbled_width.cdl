* Inverter whose PMOS width is garbled in the middle of the number.
.SUBCKT place_garbled_width A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.4x2u l=0.13u
.ENDS
