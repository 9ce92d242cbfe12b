# ocx_c2t_x1

ocx_c2t_x1 is a two-input C-element whose second input is split in two. A takes part in both transitions, BN only in the rise of Q and BP only in the fall. Q rises when A and BN are both high, falls when A and BP are both low, and holds otherwise.

## Our reading of the three-terminal C-element

The paper "Cost-Optimized and Robust Latch Hardened against Quadruple Node Upsets for Nanoscale CMOS" (ITC-Asia 2022) lists a 2-input three-terminal C-element among the C-elements of its Fig. 2, and in Section II its TNUTL latch is built mostly from five of them. Our copy of the paper is text only, so the figure is lost, and the text does not give the wiring. We read the cell as the input-split C-element: three input terminals, two of them on each network, with A on both, BN on the pull-down only and BP on the pull-up only. This is our reading, not the paper's statement. We chose it because it keeps the C-element's behaviour when the split inputs agree (with BN and BP tied together it is ocx_c2_x1), and because tying one split input gives the two asymmetric C-elements below.

## Schematic

The storage node x is pulled down by A·BN + Q·(A + BP) and pulled up by the exact complement, !A·!BP + !Q·(!A + !BN), so the Q devices never fight the inputs and Q = !x through the output inverter. The listing below is the cell's CDL (cells/ocx_c2t_x1.cdl), with the sizes that the sizing study chose.

```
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
```

The stack is drawn with the gate order BN, A, Q, A, BP on unbroken strips. Every gate serves both networks, so no gate is cut between the strips.

## Function

Q before is the state the cell holds when the inputs change.

| A | BN | BP | Q after |
|---|---|---|---|
| 0 | - | 0 | 0 |
| 1 | 1 | - | 1 |
| 0 | - | 1 | Q before |
| 1 | 0 | - | Q before |

The arcs follow from the table. A drives Q both ways, BN only raises Q (with A high) and BP only lowers it (with A low).

## Asymmetric C-elements

Tying one of the split inputs gives the two asymmetric C-elements.

| Tie | Q rises when | Q falls when | Use |
|---|---|---|---|
| BN high | A = 1 | A = BP = 0 | the rise follows A alone, the fall waits for BP |
| BP low | A = BN = 1 | A = 0 | the fall follows A alone, the rise waits for BN |

Tie the input with ocx_tie, never straight to a rail.
