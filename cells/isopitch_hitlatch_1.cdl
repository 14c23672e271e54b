* Hit latch: Q follows D while GATE is high and holds while GATE is low.
* Two clocked inverters share the storage node x: the input stage drives it
* from D while GATE is high, the feedback stage from y while GATE is low. The
* loop inverter (y) and the output inverter (Q) both read x, so the load on Q
* stays out of the loop and the setup time does not grow with it. The feedback
* stage has its clocked devices at the rails. The output PMOS is 1.12 um, as in
* sg13g2_dlhq_1.
.SUBCKT isopitch_hitlatch_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 gn GATE VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 gn GATE VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN1 nd D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 x GATE nd VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 pd D VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP2 x gn pd VDD sg13_lv_pmos w=0.75u l=0.13u
MN3 ny gn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 x y ny VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 py GATE VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MP4 x y py VDD sg13_lv_pmos w=0.75u l=0.13u
MN5 y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 y x VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN6 Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
