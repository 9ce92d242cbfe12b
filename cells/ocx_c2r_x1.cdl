* ocx_c2r_x1: Q = C(A, B), RN low forces Q = 0
* x = !(A.B + Q.(A + B)) while RN is high, as in ocx_c2_x1, and Q = !x.
* RN low turns off MN7, which joins x to the pull-down network at y, and
* turns on MP7, which pulls x high.
.SUBCKT ocx_c2r_x1 A B RN Q VDD VSS
*.PININFO A:I B:I RN:I Q:O VDD:P VSS:G
* reset
MN7 x RN y VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP7 x RN VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
* pull-down of x through y
MN1 y A n2 VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN2 n2 B VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN3 y Q n1 VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN4 n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN5 n1 B VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
* pull-up of x
MP1 x A p2 VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP2 p2 B VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP3 x Q p1 VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP4 p1 A VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP5 p1 B VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
* output inverter
MN6 Q x VSS VSS sg13_hv_nmos m=1 w=0.70u l=0.60u ng=1
MP6 Q x VDD VDD sg13_hv_pmos m=1 w=1.00u l=0.60u ng=1
.ENDS
