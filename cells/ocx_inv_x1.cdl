* ocx_inv_x1: Y = !A
.SUBCKT ocx_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.55u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=0.60u l=0.55u ng=1
.ENDS
