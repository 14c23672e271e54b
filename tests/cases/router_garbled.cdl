* The pull-down with its device line cut short before the model.
.SUBCKT router_garbled A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS
.ENDS
