* ocx_fill_x2: rails, wells and implant of 2 sites, no device
.SUBCKT ocx_fill_x2 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS
