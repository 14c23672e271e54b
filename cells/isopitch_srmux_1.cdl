* Readout bit: a D flip-flop on the rising CLK edge whose D is P while LOAD
* is high, else SI. Two three-state inverters, enabled by LOAD and by ln, put
* !P or !SI on d, so both data pins drive gates only. The master stage (input
* from d, feedback from mb) holds m while CLK is high, the slave stage (input
* from m, feedback from qi) holds s while CLK is low. Q has its own inverter
* on s, so its load stays out of the loop. Every feedback stack has its
* clocked devices at the rails.
* Sizes: the clock inverter, the slave stage and the Q inverter keep
* 0.74/0.75 um. The select, the master, both keepers and the inverter from s to qi
* are at the least compute size of 0.42 um, because they drive gates inside
* the cell only.
.SUBCKT isopitch_srmux_1 CLK LOAD P SI Q VDD VSS
*.PININFO CLK:I LOAD:I P:I SI:I Q:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 ln LOAD VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 ln LOAD VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 x2 P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 d LOAD x2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 y2 P VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP3 d ln y2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 x4 SI VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 d ln x4 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 y4 SI VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP5 d LOAD y4 VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 n6 d VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 m cn n6 VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 p6 d VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP7 m CLK p6 VDD sg13_lv_pmos w=0.42u l=0.13u
MN8 n8 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN9 m mb n8 VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 p8 cn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 m mb p8 VDD sg13_lv_pmos w=0.42u l=0.13u
MN10 mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP10 mb m VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN12 n12 m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN13 s CLK n12 VSS sg13_lv_nmos w=0.74u l=0.13u
MP12 p12 m VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP13 s cn p12 VDD sg13_lv_pmos w=0.75u l=0.13u
MN14 n14 cn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN15 s qi n14 VSS sg13_lv_nmos w=0.42u l=0.13u
MP14 p14 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP15 s qi p14 VDD sg13_lv_pmos w=0.42u l=0.13u
MN16 qi s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP16 qi s VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN17 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP17 Q s VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS
