# ocx_gc2_x1

ocx_gc2_x1 is a two-input C-element with an enable. While E is high it behaves like ocx_c2_x1, and Q follows A and B when they agree. While E is low it holds Q whatever A and B do. With A and B tied together it is a latch, transparent while E is high.

## Schematic

The paper "Cost-Optimized and Robust Latch Hardened against Quadruple Node Upsets for Nanoscale CMOS" (ITC-Asia 2022) shows a clock-gating based 2-input C-element in its Fig. 2, with the clock on an NMOS of the pull-down stack and its complement on a PMOS of the pull-up stack. Our cell takes one enable E and makes ne = !E with an inverter of its own, so a user routes one signal, not two phases.

The storage node x is pulled down by E·A·B + Q·(!E + A + B) and pulled up by the exact complement, so the Q devices never fight the inputs and Q = !x through the output inverter. 18 devices in all. The listing below is the cell's CDL (cells/ocx_gc2_x1.cdl), with the sizes that the sizing study chose.

```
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
```

The stack is drawn with the gate order ne, B, A, Q, A, B, E on unbroken strips. The NMOS strip holds the parallel branch on one side of Q and the series chain on the other, and the PMOS strip the reverse, so every gate column serves both networks and E and ne each take one whole column. The enable inverter sits on strips of its own at the left end of the cell.

## Function

| E | A | B | Q after |
|---|---|---|---|
| 0 | - | - | Q before |
| 1 | 0 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| 1 | 0 | 1 | Q before |
| 1 | 1 | 0 | Q before |

E rising makes Q follow A and B when they agree and differ from Q, so E has an arc to Q both ways. A and B must be stable around the falling edge of E, and Liberty gives their setup and hold against it. A high pulse on E must last long enough to write Q, and Liberty gives its least width.

## As a latch

Connect the data D to both A and B and the enable to E. While E is high, A and B always agree, so Q follows D. When E falls, Q keeps the last value of D, which must meet the setup and hold of A and B against the falling edge of E. The routed block uses the cell this way on its data bit.
