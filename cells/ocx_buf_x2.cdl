* ocx_buf_x2: Y = A
* The input stage has the sizes of ocx_inv_x1, and the output stage drives x2.
.SUBCKT ocx_buf_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
* input stage
MN1 x A VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.55u ng=1
MP1 x A VDD VDD sg13_hv_pmos m=1 w=0.60u l=0.55u ng=1
* output stage
MN2 Y x VSS VSS sg13_hv_nmos m=1 w=0.55u l=0.60u ng=1
MP2 Y x VDD VDD sg13_hv_pmos m=1 w=1.30u l=0.60u ng=1
.ENDS
