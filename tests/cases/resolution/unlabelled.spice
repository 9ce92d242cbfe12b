* ocx_mutex_x1 with its NAND outputs under other names
.subckt ocx_mutex_x1 R1 R2 G1 G2 VDD VSS
X0 q2 q1 VDD VDD sg13_hv_pmos w=0.4u l=0.6u
X1 q1 q2 VDD VDD sg13_hv_pmos w=0.4u l=0.6u
Cw0 q1 q2 1e-16
.ends ocx_mutex_x1
