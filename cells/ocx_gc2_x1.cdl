* ocx_gc2_x1: Q = C(A, B) while E = 1, held while E = 0
* x = !(E.A.B + Q.(!E + A + B)) and Q = !x, with ne = !E made inside. The Q
* devices make the storage node static, in series with the inputs, so they
* never fight the stack.
.SUBCKT ocx_gc2_x1 A B E Q VDD VSS
*.PININFO A:I B:I E:I Q:O VDD:P VSS:G
* enable inverter
MN9 ne E VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP9 ne E VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
* pull-down of x
MN1 x A n2 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN2 n2 B n3 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN3 n3 E VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN4 x Q n1 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN5 n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN6 n1 B VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN7 n1 ne VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
* pull-up of x
MP1 x A p2 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP2 p2 B p3 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP3 p3 ne VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP4 x Q p1 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP5 p1 A VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP6 p1 B VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP7 p1 E VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
* output inverter
MN8 Q x VSS VSS sg13_hv_nmos m=1 w=0.55u l=0.60u ng=1
MP8 Q x VDD VDD sg13_hv_pmos m=1 w=0.80u l=0.60u ng=1
.ENDS
