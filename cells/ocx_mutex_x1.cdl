* ocx_mutex_x1: mutual exclusion of R1 and R2, granted on G1 and G2
* A cross-coupled NAND2 pair, a filter that lets f1 rise only once n1 is low
* and n2 high, and a buffer on each grant.
.SUBCKT ocx_mutex_x1 R1 R2 G1 G2 VDD VSS
*.PININFO R1:I R2:I G1:O G2:O VDD:P VSS:G
* cross-coupled NAND2 pair
MP1 n1 R1 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MP2 n1 n2 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN1 n1 n2 a1 VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MN2 a1 R1 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MP3 n2 R2 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MP4 n2 n1 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN3 n2 n1 a2 VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MN4 a2 R2 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
* metastability filter
MP5 f1 n1 n2 VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN5 f1 n1 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MP6 f2 n2 n1 VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN6 f2 n2 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
* grant buffers
MP7 b1 f1 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.80u ng=1
MN7 b1 f1 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP8 G1 b1 VDD VDD sg13_hv_pmos m=1 w=0.80u l=0.60u ng=1
MN8 G1 b1 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MP9 b2 f2 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.80u ng=1
MN9 b2 f2 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP10 G2 b2 VDD VDD sg13_hv_pmos m=1 w=0.80u l=0.60u ng=1
MN10 G2 b2 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
.ENDS
