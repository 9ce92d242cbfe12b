* ocx_tap: NWell and substrate ties, also the row end cap
.SUBCKT ocx_tap VDD VSS
*.PININFO VDD:P VSS:G
.ENDS
