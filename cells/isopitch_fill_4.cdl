* Fill slice of 4 track(s): rails, taps and wells, no devices.
.SUBCKT isopitch_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
