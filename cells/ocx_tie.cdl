* ocx_tie: HI = 1, LO = 0
* Each output drives the gate of the device that holds the other, so no
* gate is tied to a rail.
.SUBCKT ocx_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:P VSS:G
MN0 LO HI VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MP0 HI LO VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
.ENDS
