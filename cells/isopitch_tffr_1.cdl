* Toggle flip-flop with active-low reset: Q toggles on the rising CLK edge
* while T is high. Two pass gates, switched by T and tn, put qi (Q's level) or
* s (Q_N's level) on d, so the toggle path stays off the loaded outputs. The
* master stage (clocked inverter from d, feedback from mb) holds m while CLK is
* high; mb is NAND(m, RESET_B), so a reset with CLK high stores 0. The slave
* stage (clocked inverter from m, feedback from qi) holds s while CLK is low,
* and a reset pulls s high through its own PMOS and opens the feedback's NMOS
* stack. Q and Q_N have their own inverters on s and qi.
* Sizes: the clock inverter and the two output inverters keep 0.74/0.75 um.
* Every other device is at the least compute size of 0.42 um, the slave stage
* and the inverter from s to qi too, because their loads are gates inside the cell
* and the narrow fingers leave the contact sites and gap crossings that the
* slice needs to route at the pitch.
.SUBCKT isopitch_tffr_1 CLK T RESET_B Q Q_N VDD VSS
*.PININFO CLK:I T:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 tn T VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 tn T VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 d T qi VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 d tn qi VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 d tn s VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 d T s VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 n4 d VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 m cn n4 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 p4 d VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP5 m CLK p4 VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 n6 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 m mb n6 VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 p6 cn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP7 m mb p6 VDD sg13_lv_pmos w=0.42u l=0.13u
MN8 mb m n8 VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 n8 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 mb m VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 mb RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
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
MN16 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP16 Q s VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN17 Q_N qi VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP17 Q_N qi VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
