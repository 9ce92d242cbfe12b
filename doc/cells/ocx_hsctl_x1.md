# ocx_hsctl_x1

ocx_hsctl_x1 is a four-phase latch controller for bundled data. It sits between a producer, which offers tokens on Rin and sees them taken on Ain, and a consumer, which is offered them on Rout and takes them with Aout. En drives the stage's data latch, an ocx_gc2_x1 with A and B tied to the data, which is transparent while En is high. RN low empties the stage. The two sides are decoupled far enough that a pipeline of these controllers holds a token in every stage when its output stalls.

## Schematic

The controller is two C-elements with reset and a NOR.

| Node | Rises when | Falls when | Drives |
|---|---|---|---|
| A | Rin = 1 and En = 1 | Rin = 0 and B = 1 | Ain |
| B | A = 1 and Aout = 0 | A = 0 and Aout = 1 | Rout |
| En = !(A + B) | A and B both low | A or B high | the latch |

B is C(A, !Aout), with an inverter making an = !Aout. A is C(Rin, !B) in every state that the cell can reach, because En is high exactly when A and B are both low. We give A's C-element En itself as its rising condition rather than !B, so it is built like ocx_c2t_x1, with Rin on both networks, En on the pull-down and xb (the storage node of B, which is !B) on the pull-up. A then cannot rise before En has risen at the pin, whatever En drives, so a stage that drains while the next token waits opens its latch for at least one C-element delay before it closes it again. That is not yet long enough for ocx_gc2_x1 (see Bundled-data margins). Each C-element has the reset pair of ocx_c2r_x1. RN low turns off the NMOS that joins the storage node to its pull-down network and pulls the node high, so A = B = 0 and En = 1. 34 devices in all. The listing below is the cell's CDL (cells/ocx_hsctl_x1.cdl).

```
* ocx_hsctl_x1: four-phase latch controller, Ain = A, Rout = B, En = !(A + B)
* A rises when Rin = En = 1 and falls when Rin = 0 and B = 1, which is
* C(Rin, !B) in every state the cell can reach. B = C(A, !Aout). RN low
* forces A = B = 0, so the stage is empty and its latch transparent.
* A takes En itself as its rising condition, so the latch is open for at
* least one C-element delay whatever loads En.
.SUBCKT ocx_hsctl_x1 Rin Aout RN Ain Rout En VDD VSS
*.PININFO Rin:I Aout:I RN:I Ain:O Rout:O En:O VDD:P VSS:G
* reset of A
MN7 xa RN ya VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MP7 xa RN VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
* pull-down of xa through ya
MN1 ya Rin na2 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN2 na2 En VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN3 ya Ain na1 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN4 na1 Rin VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN5 na1 xb VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
* pull-up of xa
MP1 xa Rin pa2 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP2 pa2 xb VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP3 xa Ain pa1 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP4 pa1 Rin VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP5 pa1 En VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
* output of A
MN6 Ain xa VSS VSS sg13_hv_nmos m=1 w=0.85u l=0.50u ng=1
MP6 Ain xa VDD VDD sg13_hv_pmos m=1 w=1.20u l=0.50u ng=1
* Aout inverter
MN15 an Aout VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP15 an Aout VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.80u ng=1
* reset of B
MN14 xb RN yb VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MP14 xb RN VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
* pull-down of xb through yb, with Rout at the rail end of its branch
MN8 yb Ain nb2 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN9 nb2 an VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN10 nb1 Rout VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN11 yb Ain nb1 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
MN12 yb an nb1 VSS sg13_hv_nmos m=1 w=0.30u l=0.60u ng=1
* pull-up of xb
MP8 xb an pb2 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP9 pb2 Ain VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP10 xb Rout pb1 VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP11 pb1 Ain VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
MP12 pb1 an VDD VDD sg13_hv_pmos m=1 w=0.30u l=0.60u ng=1
* output of B
MN13 Rout xb VSS VSS sg13_hv_nmos m=1 w=0.85u l=0.50u ng=1
MP13 Rout xb VDD VDD sg13_hv_pmos m=1 w=1.20u l=0.50u ng=1
* latch enable
MN16 En Ain VSS VSS sg13_hv_nmos m=1 w=0.55u l=0.50u ng=1
MN17 En Rout VSS VSS sg13_hv_nmos m=1 w=0.55u l=0.50u ng=1
MP16 En Ain pe VDD sg13_hv_pmos m=1 w=1.60u l=0.50u ng=1
MP17 pe Rout VDD VDD sg13_hv_pmos m=1 w=1.60u l=0.50u ng=1
.ENDS
```

### Sizes

Ain and Rout each drive the NOR, an input of the other C-element and a wire across the cell besides their load, and the first extraction found 32 fF of wiring in all. Drawn at the sizes of a schematic sketch (stacks at 0.80 um, outputs at 0.60 um with 0.70 and 1.00 um strips), the extracted cell missed x1 drive at ss, with Ain rising in 1.48 ns and Rout falling in 1.41 ns. benches/hsctl_sizes.py therefore sizes the cell by the sweep's rule on the extracted layout: the least worst-state leakage at ff 3.6 V 125 °C among points whose every output meets x1 drive at ss. It reuses the drawing, extraction, leakage and drive steps of benches/sizing.py. The output PMOS stops at 1.20 um, the widest strip that the layout's gate contacts leave room for, and the Aout inverter stays at 0.80 um.

| Point | Sites | Worst leakage at ff (pW) | Ain rise / fall (ns) | Rout rise / fall (ns) | En rise / fall (ns) | Result |
|---|---|---|---|---|---|---|
| Ls0.60_Wn0.30_Wp0.30_Lo0.50_Won0.85_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 2182 | 0.961 / 0.786 | 0.906 / 0.935 | 0.885 / 0.592 | chosen |
| Ls0.60_Wn0.30_Wp0.30_Lo0.50_Won1.00_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 2254 | 0.965 / 0.751 | 0.907 / 0.895 | 0.878 / 0.593 | meets drive |
| Ls0.60_Wn0.40_Wp0.60_Lo0.50_Won0.85_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 2315 | 0.985 / 0.636 | 0.892 / 0.698 | 0.893 / 0.615 | meets drive |
| Ls0.60_Wn0.40_Wp0.60_Lo0.50_Won1.00_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 2391 | 0.989 / 0.593 | 0.894 / 0.657 | 0.887 / 0.615 | meets drive |
| Ls0.70_Wn0.30_Wp0.30_Lo0.45_Won1.00_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 43 | 2729 | 0.927 / 0.806 | 0.900 / 0.970 | 0.900 / 0.589 | meets drive |
| Ls0.70_Wn0.40_Wp0.60_Lo0.45_Won0.85_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 43 | 2755 | 0.947 / 0.663 | 0.880 / 0.745 | 0.917 / 0.614 | meets drive |
| Ls0.70_Wn0.40_Wp0.60_Lo0.45_Won1.00_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 43 | 2916 | 0.950 / 0.623 | 0.881 / 0.706 | 0.911 / 0.615 | meets drive |
| Ls0.60_Wn0.30_Wp0.30_Lo0.45_Won0.85_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 2951 | 0.867 / 0.734 | 0.833 / 0.884 | 0.878 / 0.570 | meets drive |
| Ls0.60_Wn0.40_Wp0.60_Lo0.45_Won0.85_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 3087 | 0.888 / 0.588 | 0.816 / 0.656 | 0.887 / 0.591 | meets drive |
| Ls0.60_Wn0.30_Wp0.30_Lo0.45_Won1.00_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 3111 | 0.870 / 0.703 | 0.833 / 0.848 | 0.872 / 0.570 | meets drive |
| Ls0.60_Wn0.40_Wp0.60_Lo0.45_Won1.00_Wop1.20_Le0.50_Wen0.55_Wep1.60 | 42 | 3247 | 0.891 / 0.550 | 0.818 / 0.619 | 0.882 / 0.592 | meets drive |

These are the 11 of the 26 points that meet x1 drive, from `build/venv/bin/python -m benches.hsctl_sizes 3` on the cell as committed. The other 15 miss it, on Rout falling or Ain rising at 0.70 and 0.80 um stacks with 0.50 um outputs, at 0.80 um stacks with 0.45 um outputs, and on En rising with the NOR at 0.60 um. The points with 0.70 um stacks and 0.45 um outputs put a piece of En's pin wire between two pin tracks, which tests/test_template.py refuses, so none of them could be chosen. Ls, Lo and Le are the lengths of the stacks and reset pairs, of the output inverters and of the NOR, and Wn, Wp, Won, Wop, Wen and Wep the NMOS and PMOS widths of each, all in um.

The chosen point has stacks and reset pairs at 0.60 um, outputs at 0.50 um with 0.85 and 1.20 um strips, and the NOR at 0.50 um with 0.55 and 1.60 um, and its slowest edge is Ain rising in 0.961 ns. It leaks 2182 pW in its worst state at ff, with Ain high, Rout low and Aout high, over the 0.5 nW that we expect of a storing cell, and signoff/pending lists it with the other storing cells. The study has no site limit, because no reference cell was drawn, and the cell takes 42 sites at the chosen point.

## Signal transition graph

Each row is one transition of the controller or its environment. A transition fires once every transition in its row's first column has fired since it last did. In the empty stage after reset, Rin+ and the consumer's Aout− have fired, so only Rin+ can start.

| Transition | Waits for | Enables |
|---|---|---|
| Rin+ (producer) | Ain− | A+ |
| A+ (Ain+, En−) | Rin+, En+ | Rin−, B+ |
| Rin− (producer) | Ain+ | A− |
| B+ (Rout+) | A+, Aout− | A−, Aout+ |
| A− (Ain−) | Rin−, B+ | Rin+, B−, En+ |
| Aout+ (consumer) | Rout+ | B− |
| B− (Rout−) | A−, Aout+ | Aout−, En+ |
| En+ | A−, B− | A+ |
| Aout− (consumer) | Rout− | B+ |

The input side's cycle Rin+ A+ Rin− A− needs B only at A−, which waits for B+. So once a token has been passed on (B+), the input side returns to zero without waiting for the consumer, and the stage holds its token with A = 0 and B = 1, Ain low, Rout high and the latch closed. The one-C-element controller, Rout = Ain = C(Rin, !Aout), lacks this decoupling. Its input side cannot return to zero until the consumer has taken the token, so a stage can take a token only once the one before has left the next stage.

### Tokens in a full pipeline

In a pipeline, stage i's Rout is stage i+1's Rin, and its Aout is stage i+1's Ain. Let the consumer at the end withhold Aout. The last stage takes a token (A+, B+), its input side returns to zero (A−), and it holds the token with A = 0, B = 1. Its B− needs Aout+, which never comes. The stage before it then offers the next token (its B+, the last stage's Rin+), but the last stage's A+ needs En+, which needs B−, so the last stage's Ain stays low. The stage before therefore holds its own token with A = 0 and B = 1 too, since its A− needed only Rin− and its own B+. The same reading holds for every stage back to the first, so with n stages the producer sees n tokens taken and then Ain stays low at its next request: every stage holds a token, and every latch is closed on a different one. When Aout rises, each stage drains (B−, En+) and takes the next token (A+, En−) in turn from the output end. The fifo bench, which is not built yet, is to count these tokens on the four-stage FIFO. The graph counts handshakes only, and whether each latch writes its new token in the short En pulse of a draining stage is a timing question, which Bundled-data margins answers.

## Layout

The cell is 42 sites wide at the chosen sizes, 20.16 x 5.04 um, or 101.61 um2. From left to right it holds A's output inverter, two stacks for A, of which the second also holds the Aout inverter, the NOR on strips of its own, one stack for the whole of B with its reset pair, and B's output inverter. No single diffusion order serves A's devices, so A takes two stacks, and Rout sits at the rail end of B's pull-down branch so that all of B shares one diffusion. Five Metal2 jumpers on vertical tracks let the long nets cross. Two of them sit just right of a diffusion column, and their Via1 landings must keep M1.b from the next gate contact or column, so where the gate lengths leave no vertical track in that window, the generator widens the gap before the island until one falls inside. At the chosen sizes that costs one site. Before the pins go on, the generator also checks that no Metal1 or Metal2 of two nets comes nearer than its space rule, and it raises rather than draw a layout whose nets merge, as an earlier drawing did at 0.60 um stacks.

## Function

Both sides must keep the four-phase protocol: Rin rises only while Ain is low and falls only while Ain is high, and Aout rises only while Rout is high and falls only while Rout is low.

| Rin | Aout | RN | A B before | A B after | En after |
|---|---|---|---|---|---|
| any | any | 0 | any | 0 0 | 1 |
| 1 | 0 | 1 | 0 0 | 1 1 | 0 |
| 1 | 1 | 1 | 0 0 | 1 0 | 0 |
| 0 | 1 | 1 | 1 1 | 0 0 | 1 |
| 0 | 0 | 1 | 1 1 | 0 1 | 0 |
| 1 | 1 | 1 | 0 1 | 1 0 | 0 |
| 0 | 0 | 1 | 1 0 | 0 1 | 0 |

RN has no min_pulse_width in the Liberty. A short low pulse on RN can fail to empty a stage that holds a token, and the least pulse has not been characterised.

The table shows the steps that move the outputs. A token that arrives while the consumer is idle is taken and passed on in one step, so Rin has arcs to Ain, Rout and En. With Rin high, Aout rising drains the stage and takes the next token, so Aout has an arc to Ain too, and with Rin low, Aout falling passes on an accepted token and lets A fall. The Liberty statetable has three nodes, A, B and En, and gives the state that every step settles to.

The sign-off's logic check walks the characteriser's sequence, which signoff/ocelx.toml gives as the cell's vectors, and passes. Its arcs check times only the arcs that this walk shows, which are all but Aout to Ain rising, the refill of a full stage, and notes that one as not simulated. tests/test_drive.py therefore holds all 17 delays of the drive bench at ss to the ss Liberty within 10 %, and tests/test_margins.py the first token's delays in the hsctl bench at tt. The arcs check also holds the internal power of En from RN to the whole energy of each RN edge, which our Liberty gives once, on Ain, so signoff/pending lists it as a tool row.

The Verilog model settles A and B at each input change, with A rising on Rin and the cell's own En output as in the circuit. A's C-element sees En one C-element delay late, and En falls one NOR delay after A rises. ocelx/verilog.py takes the first as the Aout to Ain rise less the Aout to En rise, since Aout raises Ain only in the refill, and the second as the Rin to En fall less the Rin to Ain rise, both from the middle entries of the Liberty. The writer requires the first to be shorter than the Rin to Ain rise and the second than every path to En's fall, so a request that comes after En has risen keeps its path delays, and the two delays show in the refill, where the path delay from Aout has already passed. A full stage that drains while Rin is high therefore holds En high for both delays before the next token closes it.

| Corner | En high in the refill, model | Extracted cell, 0.4 ns edges and 8 fF | Latch width check |
|---|---|---|---|
| tt | 0.818 ns | 0.827 ns | 1.307 ns |
| ss | 1.298 ns | 1.312 ns | 2.166 ns |

tests/test_hsctl_model.py runs both and holds the model's pulse between 90 % of the cell's and the cell's own. The pulse is shorter than the latch's width check, so a simulator that runs timing checks reports the refill miss of Bundled-data margins as a width violation. Icarus Verilog ignores timing checks and writes the latch model on the pulse all the same, so gate-level benches in Icarus, the block's among them, cannot show that miss.

## Bundled-data margins

A stage's data must pass its latch before Rout tells the consumer that it is there, and the latch must be closed before the producer may change the data. The producer may change the data as soon as Ain rises, and may present it as late as Rin rises. `build/venv/bin/python -m benches.margins` reads these margins from the committed Liberty files, with Rin and the data at 0.4 ns, Ain, Rout and Q at 8 fF, and En loaded by the latch's E pin alone. The latch figures are the greatest over A and B and both data edges.

| Figure | tt (ns) | ss (ns) |
|---|---|---|
| Rin rise to Ain rise | 0.695 | 1.074 |
| Rin rise to En fall, into the latch's E pin | 0.869 | 1.350 |
| En fall transition | 0.242 | 0.366 |
| Latch hold against E falling, greatest of A and B, both edges | -0.284 | -0.430 |
| Latch closed before the data may change | 0.110 | 0.154 |
| Rin rise to Rout rise | 1.667 | 2.609 |
| Latch A or B to Q, greatest of both edges | 1.115 | 1.859 |
| Latch output valid before Rout rises | 0.552 | 0.750 |
| Latch setup against E falling, greatest of A and B, both edges | 0.806 | 1.359 |
| Data set up before the latch closes | 0.063 | -0.008 |

The latch is closed before the data may change by 0.110 ns at tt and 0.154 ns at ss. Ain and En both follow A, and En falls after Ain rises, but the latch's hold against E falling is negative by more than that, so a producer that changes its data as soon as it sees Ain may do so. The latch's output is valid before Rout rises by 0.552 ns at tt and 0.750 ns at ss. The tighter figure is the latch's setup against En falling, which Rin reaches in one C-element and the NOR. With the data changing as late as Rin rises, it is met by 0.063 ns at tt and missed by 0.008 ns at ss, so at ss the producer must present its data a little before Rin rises, as bundled data assumes anyway, or delay Rin by a few tens of picoseconds. A heavier load on En, such as a latch many bits wide, delays En's fall, which helps the setup and eats into the hold margin, so a wide stage should buffer En and check both again.

The third margin is the width of En when a full stage drains while the next token waits, from B falling until A rises. The hsctl bench's shortest En pulse, which is that case, is 0.84 ns at tt and 1.33 ns at ss into one latch and 5 fF. ocx_gc2_x1 needs 0.82 ns at tt and 1.38 ns at ss to write a 0 into 1 fF, by the characteriser's pulse search, and its min_pulse_width in Liberty is 1.31 and 2.17 ns, taken at 64 fF. The pulse is therefore too short. tests/test_hsctl_refill.py holds a token with data 1, changes the data to 0, and drains the stage with the next request waiting, and at both corners Q dips to about 2.6 V and returns to 1, so the latch keeps the old token. In a FIFO that fills with neighbouring tokens different, this would lose data, although every handshake completes. signoff/pending lists it. The mend is a delay on the En input of A's C-element, so that A rises only once En has been high for the latch's min_pulse_width. A schematic sketch with two inverters of 0.30 um at 0.80 um there wrote the new token at ss, but the cell has not been drawn that way yet.

## The hsctl bench

benches/hsctl.sp puts one extracted ocx_hsctl_x1 between a producer and a consumer written in Verilog (benches/hsctl_env.v), which ngspice runs through d_cosim with Icarus Verilog, through dac_bridge and adc_bridge models at VDD/2. Ain and Rout each drive one ocx_inv_x1 input and 5 fF, and En drives the E pin of one ocx_gc2_x1 and 5 fF. `make` builds the environment into build/hsctl_env.vvp. Both sides keep the four-phase protocol and draw their answer delays from fixed seeds. The first four cycles answer at once, the next four let the stage fill (the producer answers within 0.1 ns and the consumer takes 10 to 20 ns), the next three let it run empty, and the last three draw from all of these and 1 to 4 ns. The environment writes every transition of Rin, Ain, Rout, Aout and En to the log, and benches/handshake.py reads them after the run. It prints as violations every transition out of order on either side plus every transition still owed at the end against 14 complete cycles on each side, so a controller that stalls counts every transition it did not make.

| Corner | Violations | Cycles, input / output side | Drains with the next token waiting | Cycle time, fastest environment | Shortest En pulse | First token, Rin rise to Ain / Rout / En |
|---|---|---|---|---|---|---|
| tt | 0 | 14 / 14 | 5 | 3.90 ns | 0.84 ns | 0.67 / 1.64 / 0.89 ns |
| ss | 0 | 14 / 14 | 5 | 6.39 ns | 1.33 ns | 1.04 / 2.56 / 1.38 ns |

The figures are those of `signoff sim signoff/ocelx.toml hsctl --corner tt` and `--corner ss` on the cell as committed, which `signoff run` repeats for the row.

Both sides complete 14 cycles with no violation at both corners, and Aout rises 5 times with the next token waiting, so the stage fills and drains. The cycle time is the shortest Rout+ to Rout+ over the cycles where both sides answer at once. The run lasts 405 ns at a 100 ps maximum step, and the last transition comes at 196 ns at tt and 225 ns at ss. tests/test_hsctl_bench.py runs it again at 50 ps at both corners and requires the same counts, and holds the trace's cycle time and first En pulse to the same run's waveforms within two steps. The d_cosim output delay must be at least the largest step, or ngspice stops with a time reversal in the Verilog, so the environment answers 0.1 ns after it sees an edge and its edges take 0.2 ns. The runs at tt and ss took 9.7 s and 9.0 s, each on one thread.

## The Rin and Aout fault

tests/faults/hsctl_rin_aout_swapped.patch is a deliberate test bug that exchanges Rin and Aout in the layout, the schematic and the sizing roles alike, so lvs still passes and every device keeps its size. The pin named Rin then drives the inverter of the acknowledge, and the pin named Aout the C-element of the input side. The producer's first Rin+ is never answered, and the bench counts 111 violations at tt and at ss, every transition after it, so the row hsctl_protocol catches it.
