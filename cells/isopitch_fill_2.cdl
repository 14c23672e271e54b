* Fill slice of 2 track(s): rails, taps and wells, no devices.
.SUBCKT isopitch_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
