# ocx_c2r_x1

ocx_c2r_x1 is the two-input C-element of ocx_c2_x1 with an active-low reset. While RN is high, Q follows A and B when they agree and holds its value when they differ. While RN is low, Q is 0 whatever A and B do.

## Schematic

The storage node x is pulled down through y by the mirror network of the majority function and pulled up by its dual, so x = !(A·B + Q·(A + B)) and Q = !x. The feedback devices MN3 and MP3 are gated by Q and sit in series with the inputs, so they never fight the stack, as in ocx_c2_x1. The reset adds two devices. MN7 joins x to the top of the pull-down network at y, so with RN low no pull-down path reaches x. MP7 pulls x up while RN is low, and Q falls.

Both devices are needed. A lone RN pull-up cannot win against the A = B = 1 stack, and a lone series NMOS cannot raise x once it is held low.

The listing below is the cell's CDL (cells/ocx_c2r_x1.cdl), with the sizes that the sizing study chose (doc/reports/sizing.md). The C-element's devices and the reset pair are 0.80 um long on strips 0.30 um wide. The output inverter sits on strips of its own, 0.70 um (NMOS) and 1.00 um (PMOS) wide, and is 0.60 um long.

```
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
```

## Function

Q before is the state the cell holds when the inputs change. A dash means any value.

| RN | A | B | Q before | Q after | x after |
|---|---|---|---|---|---|
| 0 | - | - | - | 0 | 1 |
| 1 | 0 | 0 | - | 0 | 1 |
| 1 | 1 | 1 | - | 1 | 0 |
| 1 | 0 | 1 | Q | Q | !Q |
| 1 | 1 | 0 | Q | Q | !Q |

Releasing RN with A = B = 1 makes Q rise, because the stack pulls x down as soon as MN7 turns on. With A and B unequal or both low, Q stays 0 after the release. The cell therefore has two arcs from RN, a clear arc (RN falls, Q falls) and a rise arc (RN rises, Q rises) when A and B are both high. Release can only race with the falling edges of A and B, so recovery and removal are measured against those.

The legal static states are the six of ocx_c2_x1 with RN high (A and B equal with the matching Q, and each unequal pair with Q = 0 and Q = 1) and the four input pairs with RN low and Q = 0.

## Why the inputs differ

RN has its own function, so it cannot be exchanged with A or B. It gates two devices, where A and B gate four each, and it sits on its own diffusion at the left end of the cell. If the layout exchanged RN and A, A would reset the cell and RN would act as an input. lvs of the cell catches such a swap.

A and B have the same function but not the same place. A drives the devices next to x and y in the series pairs (MP1, MN1), and B the devices next to the rails (MP2, MN2). The delays from A and from B therefore differ a little, and each input keeps its own arcs.

## Reset pulse

A pulse on RN with Q = 1 must last until the reset has taken. With A and B unequal, MP7 pulls x up and Q starts to fall. If RN returns high while Q is still high, the feedback pair MN3 and MN4 (or MN5) conducts again and pulls x back down, so the reset is lost. The pulse therefore has to outlast the fall of the loaded Q through the feedback threshold. With A = B = 1 the stack fires Q again as soon as RN is released, so a pulse only counts once Q has reached 10 % of VDD during it. That takes the output inverter's whole fall into the load, which makes this state the slowest at every load that we tried.

The RN min_pulse_width in Liberty is the greatest width over the three states at the largest table load. doc/characterisation.md gives the widths per state and load.

We kept the feedback on Q. Taking it from a lightly loaded inner node, through an inverter of its own, should make the A ≠ B widths nearly independent of the load, at the cost of two devices. That variant was reasoned about, not simulated. It cannot change the A = B = 1 width, which sets the figure, because that one is the output's fall to 10 % of VDD. That fall shortens only with a stronger output stage, which the sizing study chooses.

## Layout

The cell is 20 sites wide. The reset pair does not fit the stack's order of diffusions, so MN7 and MP7 sit on their own diffusion, one diffusion break to the left of the C-element. The output inverter has its own diffusion too, one break to the right, as in every C-element of the library. That placement also lets y leave the C-element on the NMOS side and x on the PMOS side, so unlike ocx_c2_x1 the cell needs no Metal2.

| Port | Direction | Metal1 track | Gates driven |
|---|---|---|---|
| A | input | 4 | 4 |
| B | input | 5 | 4 |
| Q | output | 6 | 2 (the feedback pair) |
| RN | input | 7 | 2 |
| VDD, VSS | supply | rails | |
