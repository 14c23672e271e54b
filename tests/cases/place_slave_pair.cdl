* Slave stage of isopitch_tffr_1 with the inverter on s beside it: the clocked inverter
* from m, the feedback from qi with its reset stack, and the pull-up on RESET_B.
.SUBCKT place_slave_pair m CLK cn RESET_B s qi VDD VSS
*.PININFO m:I CLK:I cn:I RESET_B:I s:O qi:O VDD:B VSS:B
MN10 n10 m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 s CLK n10 VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 p10 m VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP11 s cn p10 VDD sg13_lv_pmos w=0.42u l=0.13u
MN12 s cn n12 VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 n12 qi n13 VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 n13 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 p12 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP13 s qi p12 VDD sg13_lv_pmos w=0.42u l=0.13u
MP14 s RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN15 qi s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP15 qi s VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
