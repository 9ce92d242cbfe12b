* ocx_c2t_x1: Q rises when A = BN = 1, falls when A = BP = 0, holds otherwise
* x = !(A.BN + Q.(A + BP)) and Q = !x. A gates both networks, BN only the
* pull-down and BP only the pull-up. The Q devices make the storage node
* static, in series with the inputs, so they never fight the stack.
.SUBCKT ocx_c2t_x1 A BN BP Q VDD VSS
*.PININFO A:I BN:I BP:I Q:O VDD:P VSS:G
* pull-down of x
MN1 x A n2 VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN2 n2 BN VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN3 x Q n1 VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN4 n1 A VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MN5 n1 BP VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
* pull-up of x
MP1 x A p2 VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP2 p2 BP VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP3 x Q p1 VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP4 p1 A VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
MP5 p1 BN VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
* output inverter
MN6 Q x VSS VSS sg13_hv_nmos m=1 w=0.55u l=0.60u ng=1
MP6 Q x VDD VDD sg13_hv_pmos m=1 w=0.80u l=0.60u ng=1
.ENDS
