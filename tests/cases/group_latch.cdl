* Latch core whose data node joins a transmission gate, an inverter and a clocked
* feedback inverter: one channel-connected group of five NMOS fingers and four PMOS.
.SUBCKT group_latch D G GB Q VDD VSS
*.PININFO D:I G:I GB:I Q:O VDD:B VSS:B
MN0 db D VSS VSS sg13_lv_nmos w=0.42u l=0.13u m=2
MP0 db D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 m G db VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 m GB db VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 Q m VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Q m VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 m GB nf VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 nf Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP3 m G pf VDD sg13_lv_pmos w=0.42u l=0.13u
MP4 pf Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
