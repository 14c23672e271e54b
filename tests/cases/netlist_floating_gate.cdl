* buffer whose second stage takes its gate from an undriven net
.SUBCKT buf X A VDD VSS
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 X nowhere VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X nowhere VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
