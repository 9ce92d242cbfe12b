* ocx_fill_x1: rails, wells and implant of 1 site, no device
.SUBCKT ocx_fill_x1 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS
