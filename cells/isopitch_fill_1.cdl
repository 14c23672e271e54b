* Fill slice of 1 track(s): rails, taps and wells, no devices.
.SUBCKT isopitch_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
