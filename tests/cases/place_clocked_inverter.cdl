* Clocked inverter of the toggle flip-flop's master stage. Its clocks differ between the
* rows, so some slot of the stacks takes two gates.
.SUBCKT place_clocked_inverter d CLK cn m VDD VSS
*.PININFO d:I CLK:I cn:I m:O VDD:B VSS:B
MN4 n4 d VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 m cn n4 VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 p4 d VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP5 m CLK p4 VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
