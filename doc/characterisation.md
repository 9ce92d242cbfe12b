# Characterisation

Every timed cell is simulated on the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the kit's thick-oxide models through cornerMOShv. The corners come from the specification's limits file, so the characteriser and the sign-off always agree on them.

| Corner | Models | VDD | Temperature | Liberty |
|---|---|---|---|---|
| tt | mos_tt | 3.3 V | 25 °C | lib/ocelx_tt_3p30V_25C.lib |
| ss | mos_ss | 3.0 V | 125 °C | lib/ocelx_ss_3p00V_125C.lib |

`make liberty` runs it, with one job per core. Each table, constraint and pulse search is one make target and runs ngspice on one thread, in its own folder under build/char/CORNER/, and writes a JSON file beside that folder. The walk of ocx_hsctl_x1 is the longest table, so two jobs share its slew rows (rows0-3 and rows4-6) and a third joins their results. Every job also writes its CPU time, its own and that of the ngspice runs it waited for, to a .cost file beside its JSON, and `make cost` prints them all, largest first, with the sum of each corner. `python -m ocelx.characterise liberty CORNER` then collects the files of a corner into one Liberty file, and `make views` copies both files into lib/. The sign-off compares lib/ with build/liberty/ on every run.

## Tables

Delay and slew tables are 7 x 7, indexed by input slew and output load. The axes are chosen for 3.3 V hv cells, where an x1 output into four x1 inputs and 5 fF of wire rises in about 1 ns at ss. The middle point (0.4 ns, 8 fF) sits close to that load.

| Axis | Points |
|---|---|
| Input slew (ns) | 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 |
| Output load (pF) | 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064 |
| Constraint slews, both pins (ns) | 0.1, 0.4, 1.6 |

Delay runs from 50 % of the input to 50 % of the output, and slew is the 10 to 90 % time. The input is a straight ramp whose 10 to 90 % time is the slew, so it takes 1.25 times the slew from rail to rail. This is also the sign-off's default driver, so both see the same edge.

A table runs one transient per grid point. The transient walks through a fixed sequence of input edges. Set-up edges have a 0.1 ns slew, and the measured edges take the point's slew. At the end of every window the output must be within 5 % of VDD of the level that the cell's logic gives, so a sequence that leaves the cell in the wrong state stops the table rather than measuring the wrong edge.

Each edge's window ends once the edge has settled. That is when every output has stayed within 1 % of VDD of its final level, and the supply current and the current of the edge's own input, each averaged over 0.2 ns, have fallen under 3 % of their peaks. The average is needed because the trapezoidal method rings on the ideal sources by a few microamperes from one step to the next. A measured edge takes its supply peak from its own window and the one before, because the last percent of a large load's rise still draws current after its own window. Any other edge takes it from every window so far, since its energy is not kept. The window then runs 0.2 ns more, and before a measured edge 2 ns more again at ss and 1.25 ns at tt, because some internal nodes relax for a while after the outputs have settled and move the next delay. They relax faster at tt. The keeper input of ocx_c3_x1 is one, and the rise of Q after RN of ocx_c2r_x1 is another.

The ceiling of a window is 3 ns plus twice the ramp plus 0.2 ns per fF of load (7 ns at least for ocx_hsctl_x1). A table runs one slew row at a time, in its own ngspice process. The first row starts with a survey at a 200 ps maximum step, where every window is the ceiling, and takes the times at which its edges settled there. Each later row takes the times from the row before, at the same load, and adds the longer ramp of its measured edges. A point with an edge that has not settled at the end of its window runs again, first with that edge at the ceiling and then with every edge there. A point that has not settled even at the ceiling stops the table with the cell, table, point and edge named. The JSON file lists the points that ran again.

| Cell | Table | Measured edges |
|---|---|---|
| ocx_inv_x1 | A | A rises, A falls |
| ocx_buf_x2 | A | A rises, A falls |
| ocx_c2_x1 | A, B | Q rises with the other input already high, Q falls with it already low |
| ocx_c2r_x1 | A, B | as ocx_c2_x1, with RN high |
| ocx_c2r_x1 | RN | Q falls from each of the three Q = 1 states, and rises when RN is released with A = B = 1 |
| ocx_c3_x1 | A, B, C | Q rises with the other two inputs already high, Q falls with them already low |
| ocx_c2t_x1 | A | Q rises with BN high and falls with BP low, each at both levels of the input that does not take part |
| ocx_c2t_x1 | BN | Q rises with A high, at both levels of BP |
| ocx_c2t_x1 | BP | Q falls with A low, at both levels of BN |
| ocx_gc2_x1 | A, B | as ocx_c2_x1, with E high |
| ocx_gc2_x1 | E | E rises with A = B = 1 over Q = 0, so Q rises, and with A = B = 0 over Q = 1, so Q falls |
| ocx_mutex_x1 | R1, R2 | the request's own grant rises with the other request low, and falls with the other request low and with it high, where the other grant then rises |
| ocx_hsctl_x1 | walk | one walk from reset that keeps the four-phase protocol on both sides: Rin rises and falls at both levels of Aout, Aout rises and falls at both levels of Rin, where a full stage refills when Rin is high, and RN clears each of the six states that hold a token and is released with Rin high at both levels of Aout |

Where an arc has several side states, every table point takes the slowest delay and the slowest slew among them. For example the clear arc of ocx_c2r_x1 takes the worst of A = 1, B = 0 and A = 0, B = 1 and A = B = 1.

The latch controller has one table for all three inputs, because each of its edges needs the others at the levels that the protocol leaves them, and a separate walk per input would repeat most of the set-up edges. The ceiling of its windows is never shorter than 7 ns, because Rin falling with Aout high moves Ain, then Rout, then En, which takes 4.7 ns at ss for a 0.4 ns input and 8 fF on the schematic.

One edge can move two outputs. When R1 of ocx_mutex_x1 falls while R2 waits, G1 falls and G2 rises, and the table gives an edge of each, both timed from the same crossing of R1. The fall of G1 is then the slower of its two side states, R2 low and R2 high. The requests never move together in a sequence, because the winner of a tie is not fixed.

BN, BP and E move Q on one edge only. Their other edge is still taken at the point's slew, for its input charge alone, and its window must end with Q where it was. That edge gives the pin's rise or fall capacitance and no arc: BN falling with A = 0, BP rising with A = 0, and E falling with A = B = Q at both levels.

## Liberty

C-elements are described by a statetable on their inputs with the internal node IQ, and Q has `state_function : "IQ"`. Arcs from A and B are positive-unate. On ocx_c2r_x1, RN has a `clear` arc for Q falling and a second arc with `when : "A & B"` for Q rising on release. Recovery and removal of RN are `recovery_falling` and `removal_falling` against A and against B.

ocx_c2t_x1 has its statetable on A, BN and BP, and ocx_gc2_x1 on A, B and E, whose row `- - L : - : N` holds Q while E is low. The arc from A of ocx_c2t_x1 has both edges. BN has a rising arc alone with `when : "A"`, and BP a falling arc alone with `when : "!A"`. On ocx_gc2_x1 the arcs from A and B are positive-unate with both edges, and E has two arcs, a positive-unate rise with `when : "A & B"` and a negative-unate fall with `when : "!A & !B"`. The writer derives each `sdf_cond` from its `when`. A and B of ocx_gc2_x1 carry `setup_falling` and `hold_falling` against E, each with a `rise_constraint` for the data rising and a `fall_constraint` for the data falling, and E carries a `min_pulse_width` with a `rise_constraint`, for a high pulse. ocx_mutex_x1 has a statetable on R1 and R2 with two internal nodes, IQ1 and IQ2, and G1 and G2 take them as their `state_function`. With both requests high the grant holds, and the two states that only a tie can reach, both grants low or both high, give X. R1 has a positive-unate arc to G1 with both edges, and a negative-unate arc to G2 with a rise alone and `when : "R2"`, for the grant that passes. R2 mirrors it. OpenSTA 3.1.0 reads the statetable with no warning and lists IQ1 and IQ2 as internal pins. ocx_hsctl_x1 has a statetable on Rin, Aout and RN with three internal nodes, A, B and En, which Ain, Rout and En take as their `state_function`. Each row gives the state that a step settles to, so a token that arrives at an idle stage is taken and passed on in one row, and reading the table again gives the same state. Rin has positive-unate arcs to Ain and Rout and a negative-unate arc to En, each with both edges. Aout has a negative-unate arc to Rout with both edges, a positive-unate arc to Ain with both edges (a full stage that drains with Rin high refills, and an accepted token passed on with Rin low lets A fall), and a positive-unate rise alone to En. RN has `clear` arcs to Ain and Rout, a `preset` arc to En, and release arcs with `when : "Rin"` to Ain and En and `when : "Rin & !Aout"` to Rout. ocx_tie has the constant functions 1 and 0. ocx_tap and the fill cells have only their area and power pins, with `dont_use`, because they have no logic.

Each output pin carries `internal_power` per related pin, taken from the supply energy of the same transients. We subtract C·VDD times the rise that each output made in the window, which is the load's C·V² for a whole rising edge, and for a falling output the supply energy is all internal. The last part of a rise that finishes after its own window is therefore never counted as internal energy of the next. Leakage over a window is at most a few aJ and is not subtracted. Where one edge moves two outputs, their supply energy is shared. The output that the same input edge also moves alone keeps the internal energy of that edge, and the other output takes the rest. Where several outputs are never moved alone, as on ocx_hsctl_x1, whose Rin rising moves Ain and En and often Rout too, the first of them in the cell's order of outputs takes the rest and the others get none. On ocx_mutex_x1 G1 falling from R1 keeps the figure of R2 low, and G2 rising from R1 takes what the passing grant adds, so a timer that adds the two arcs gets the energy of the whole edge. The falling edge of the inverter comes out slightly negative at input slews up to about 0.8 ns (31 of the 49 entries at tt), because with a fast input little short-circuit current flows and the rising input pushes charge back into VDD through the PMOS gate overlap and the wiring. Rise plus fall is positive at every point, and that sum is what the sign-off compares. The datasheet gives the same count.

Input pin capacitance is the charge that the input source delivers over its edge, divided by VDD, at the middle table point. `rise_capacitance` and `fall_capacitance` take the greatest over the side states, and `capacitance` the greater of the two.

## Load and slew limits

Every input pin of a timed cell has `max_transition` equal to the largest slew index, 3.2 ns. Every timed output has `max_capacitance` set to the least load at which any of its transition tables, from any related pin, at any input slew of the axis and at either corner, reaches that same 3.2 ns. The writer reads the tables as a timer does, straight lines in load between the indices, so the limit holds between rows too, and it rounds the load down to 0.01 fF. No load or slew that the limits allow therefore lies outside a table, and OpenSTA never extrapolates. Where no table reaches 3.2 ns within the load axis, the limit is the largest load index, 64 fF. Both Liberty files carry the same limits. ocx_tie has no transition, so like the kit's tie cells its outputs carry no limit.

| Output | max_capacitance | Bound by |
|---|---|---|
| ocx_inv_x1/Y | 53.47 fF | rise from A at ss, 3.2 ns input |
| ocx_buf_x2/Y | 64.00 fF | the load axis, with the slowest transition 1.80 ns (rise from A at ss) |
| ocx_c2_x1/Q | 64.00 fF | the load axis, with the slowest transition 3.01 ns (rise from A at ss) |
| ocx_c2r_x1/Q | 64.00 fF | the load axis, with the slowest transition 2.56 ns (rise from B at ss) |
| ocx_c3_x1/Q | 64.00 fF | the load axis, with the slowest transition 2.51 ns (rise from B at ss) |
| ocx_c2t_x1/Q | 64.00 fF | the load axis, with the slowest transition 3.02 ns (rise from BN at ss) |
| ocx_gc2_x1/Q | 64.00 fF | the load axis, with the slowest transition 3.02 ns (rise from E at ss) |
| ocx_mutex_x1/G1, G2 | 64.00 fF | the load axis, with the slowest transition 2.83 ns (rise at ss) |

These are the figures of `make liberty`. `python -m ocelx.characterise.loadlimit FILE...` checks a Liberty file against the rule and lists every pin that breaks it. As a second simulation, tests/test_loadlimit.py runs one transient of the extracted ocx_inv_x1 at ss with a 3.2 ns input into its limit of 53.47 fF. It gave a 3.189 ns rise, against the 3.2 ns that the tables interpolate.

## Constraints

Recovery and removal are found by bisection inside one ngspice process per table. RN is held low with A = B = 1, so Q = 0. RN is then released while A (or B) falls, and the unknown is the time between their 50 % crossings. Released well before the fall, Q rises and stays high. Released well after it, Q stays low. Recovery is the least lead of RN for which Q ends above 90 % of VDD, and removal the least lag for which Q never passes 10 %. The output load is 8 fF, the middle of the delay table.

Every search, here and below, first proves its bracket. Both ends are simulated, and while both work (or both fail) the bracket moves down (or up) by its width and the width doubles, inside bounds of ±2 ns. A bracket that cannot be proven inside the bounds fails the table. The bracket is then halved until it is no wider than 0.98 ps (4 ns over 4096, the resolution of the searches before they started near a neighbour). The first search of a table starts from the bounds. A search in the first row or column starts 62.5 ps either side of the answer before it in that row or column, and any other 7.8 ps either side of the plane through its neighbours above, to the left and diagonally. In the Liberty files of commit f57aff1 that plane came within 7.8 ps of 63 of the 96 inner setup, hold, recovery and removal values, and the other searches move their bracket. Both half widths are whole multiples of the resolution.

Before the searches, a transient of the set-up edges alone finds where they settle, by the rule of the tables, and the searched edges start no earlier than a measured edge of a table would after them. Each trial is judged 2 ns plus 0.1 ns per fF after its later edge has finished. Where Q is then still between 10 and 90 % of VDD, the trial runs again to the ceiling window of its slower edge.

Removal comes out negative (about −0.45 ns at tt), so RN may be released shortly before the input falls and still be too late to fire Q.

Setup and hold of A and B on ocx_gc2_x1 are found the same way, against the falling edge of E. E is high, the data pin is at its old level and the other input already at the new one, so the data edge alone decides Q. Q starts at the old level. E then falls, and the unknown is the time between the 50 % crossings of the data and of E. Setup is the least lead of the data for which Q is captured, ending within 10 % of VDD of the new level, and hold is the least lag for which Q never moves more than 10 % of VDD from the old level. The data rising gives the `rise_constraint` and the data falling the `fall_constraint`, each from its own ngspice process. The bounds are ±4 ns, because the setup of A falling came to 2.16 ns at ss with 1.6 ns edges at the sizes that the cell was first drawn with (1.66 ns at the chosen sizes). Setup is taken at 8 fF like recovery, and hold at 1 fF, the least table load, because a light Q follows a glitch on x furthest. With the data at 0.4 ns and E at 0.1 ns at tt, the point where the sign-off's arcs check takes recovery, and at the sizes that the cell was first drawn with, the hold of A came out 24 ps (rising) and 27 ps (falling) greater at 1 fF than at 8 fF.

The constraint and pulse width figures below come from `make liberty` at the commit that put the searches in settled windows.

| Corner | Constraint, middle point | A rising | A falling | B rising | B falling |
|---|---|---|---|---|---|
| tt | setup | 0.393 ns | 0.769 ns | 0.364 ns | 0.737 ns |
| tt | hold | −0.325 ns | −0.502 ns | −0.298 ns | −0.471 ns |
| ss | setup | 0.579 ns | 1.353 ns | 0.547 ns | 1.309 ns |
| ss | hold | −0.466 ns | −0.929 ns | −0.434 ns | −0.885 ns |

Hold is negative, so the data may change a little before E falls and still leave Q as it was. The data falling needs the longest setup, because x must rise through three PMOS in series, one of them gated by the inverted E that the cell makes inside. The window from setup to hold is 0.07 ns for A rising and 0.27 ns for A falling at tt.

## Pulse widths

The least low pulse on RN that resets ocx_c2r_x1 is found by bisection in one ngspice process per corner, from each of the three states with Q = 1, at the smallest and the largest table load. RN has 0.1 ns edges, and the width runs between their 50 % crossings. A pulse works only if Q passes 10 % of VDD and then settles as the function says, at 0 when A and B differ and back at 1 when both are high. The bounds are 0.15 to 5 ns, and the search follows the rules of the constraints. The first search starts from the bounds, and every other 62.5 ps either side of the last answer at its load, or for the first case at the other load. A transient of each case without the pulse finds where the written state and then the inputs settle, and the pulse starts as long after the second as a measured edge of a table would. Each trial is judged 2 ns plus 0.1 ns per fF after the pulse, and again at the ceiling where Q is still between the thresholds.

| Corner | State before the pulse | 1 fF | 64 fF |
|---|---|---|---|
| tt | A = 1, B = 0 | 0.457 ns | 0.765 ns |
| tt | A = 0, B = 1 | 0.454 ns | 0.761 ns |
| tt | A = 1, B = 1 | 0.488 ns | 1.182 ns |
| ss | A = 1, B = 0 | 0.752 ns | 1.255 ns |
| ss | A = 0, B = 1 | 0.745 ns | 1.248 ns |
| ss | A = 1, B = 1 | 0.808 ns | 1.942 ns |

The width grows with the load, and Liberty's min_pulse_width has no load index. Both Liberty files therefore carry the greatest width at the largest load, 1.182 ns at tt and 1.942 ns at ss, in a `min_pulse_width` timing group on RN. The sign-off's arcs check simulates the pulse at a lighter load, where a shorter pulse already resets, so the figure is listed under `models.differs` with this basis. benches/pulse.py holds it instead. At 64 fF a pulse 10 % longer than the figure must reset from every state and one 10 % shorter must fail in at least one, at both corners, on the extracted netlist. tests/test_pulse.py runs it in CI.

The least high pulse on E that writes ocx_gc2_x1 is found the same way, in every state that the pulse must write. The cell is first written with E high to Q = 1 with A = B = 0 or to Q = 0 with A = B = 1, E falls, and then A and B take the levels that E must write. A pulse works only if Q goes 90 % of the way to the new level and stays there.

| Corner | State during the pulse | 1 fF | 64 fF |
|---|---|---|---|
| tt | A = B = 1, Q rises | 0.312 ns | 0.587 ns |
| tt | A = B = 0, Q falls | 0.817 ns | 1.307 ns |
| ss | A = B = 1, Q rises | 0.486 ns | 0.911 ns |
| ss | A = B = 0, Q falls | 1.376 ns | 2.166 ns |

Writing a 0 takes longer because x rises through the three PMOS in series. Both Liberty files carry the width at 64 fF, 1.307 ns at tt and 2.166 ns at ss, in a `min_pulse_width` group on E with a `rise_constraint`, on the same basis as RN. benches/pulse.py holds it the same way, and at both corners a pulse 10 % longer wrote both states while one 10 % shorter failed to write A = B = 0.

## Leakage

Leakage is the total power that all sources deliver at a DC operating point, at every legal combination of inputs and stored state. The stored state is set with `.nodeset` on Q and on the internal node x, and on ocx_mutex_x1 on G1 and G2 and on the NAND outputs n1 and n2 that invert them. After each point the output must sit within 10 % of VDD of its intended rail, and a point where ngspice falls back to a transient operating point fails. `when` names only pins, the inputs and the held outputs (Q, or G1 and G2), never an internal node. `cell_leakage_power` is the mean over the states.

| Cell | States |
|---|---|
| ocx_inv_x1 | 2 |
| ocx_tie | 1 |
| ocx_c2_x1 | 6 (A = B with Q equal to them, and A ≠ B with either Q) |
| ocx_c2r_x1 | 10 (the six of ocx_c2_x1 with RN high, and RN low with Q = 0 for each A, B) |
| ocx_c2t_x1 | 12 (Q = 1 when A = BN = 1, Q = 0 when A = BP = 0, and either Q in the four other input states) |
| ocx_gc2_x1 | 14 (either Q while E is low, and with E high as ocx_c2_x1) |
| ocx_mutex_x1 | 5 (both requests low, one request high with its grant, and both high with either grant) |

ocx_gc2_x1 makes the inverted E on its own node ne, which the `.nodeset` sets too, at the complement of E. Without it, at tt the operating point of the states that hold Q = 0 settled with Q high.

Both devices of ocx_tie are on, so it has no path from VDD to VSS except junctions at zero bias. Its figure is below the solver's resolution, a few 1e-17 W of either sign, and is written as 0.

A separate bench, benches/leakage.py, keeps its own list of states, solves them with one `.op` per corner, and tests/test_leakage.py holds every leakage_power figure of both Liberty files within 2 % of it.

## Maximum step

Each table point runs at a maximum step of its own, the largest whole number of picoseconds up to 20 ps that puts ten steps on every output edge that the point measures. With fewer steps on an edge, the 10 to 90 % time read from the samples comes out long. At 0.05 ns and 1 fF at tt, for example, Y of ocx_inv_x1 falls in 49.7 ps at a 20 ps step and in 45.8 ps at a 1 ps step. The first slew row of a job starts at 20 ps, and each later row at the step that the fastest edge at the same load needed in the row before. A point whose own edges need a finer step runs again at that step, at most three times, and the JSON file lists these points under `finer`. Every C-element point stays at 20 ps, except five of the RN table of ocx_c2r_x1 at tt, at 19 ps. The fastest points of ocx_inv_x1 run at 4 ps at tt and 6 ps at ss.

To check the rule, every table at tt ran once more at a 1 ps step throughout, by `table.characterise` with `max_step` set, and its 3871 measured edges were compared with the tables of `make liberty` at the commit that brought the rule in. The transitions agree within 1.3 % and 2.3 ps. The largest difference in percent is En falling from RN on ocx_hsctl_x1 at 0.05 ns and 1 fF, 141.7 ps against 139.9 ps, and the largest in picoseconds is Q falling from RN on ocx_c2r_x1 at 0.8 ns and 2 fF, 219.3 ps against 217.0 ps. The delays agree within 2.3 ps, or 0.2 %. The tables of the commit before, all at 20 ps, had 15 transitions outside the sign-off's 5 % or 2 ps, by up to 8.6 %. The comparison was not run at ss, where every edge is slower. tests/test_table_points.py holds the fastest, lightest transitions of ocx_inv_x1 and ocx_buf_x2, and the clear of ocx_hsctl_x1 over a waiting token at both corners, to benches of its own at a 1 ps step.

The ceiling of 20 ps is below the 50 ps that Ocelx architecture budgets in its section Characterisation. At the middle point of ocx_c2_x1 at tt, at the release 2 sizes, 50 ps moves the rise and fall delays by 0.91 and 0.45 ps and the slews by 3.6 and 3.1 ps from a 10 ps step, and before the first sizing study a 50 ps table missed the sign-off's 5 % on one slew at 50 ps and 4 fF. tests/test_characterise.py holds the delays of that point within 0.5 ps of a 10 ps step, and keeps the 50 ps case as a listed miss. The constraint and pulse searches run at 20 ps throughout, because they judge the level of Q and read no transition.

ngspice 45 stops with "Timestep too small" when the time from one breakpoint to the next is a whole number of maximum steps. Every window of a table and the first edge are therefore 0.37 ps longer than a whole picosecond.

## Results at tt

From `make liberty` at the commit that clears every token state of ocx_hsctl_x1 and sets each table point's step by its edges, read from lib/ocelx_tt_3p30V_25C.lib. Delays are at the middle table point. ocx_hsctl_x1 has 17 arcs, which its datasheet lists.

| Cell | Input capacitance | Delay, Q or Y rise | Delay, Q or Y fall | Worst leakage state | Leakage |
|---|---|---|---|---|---|
| ocx_inv_x1 | A 2.84 fF | 0.260 ns | 0.200 ns | A | 0.216 pW |
| ocx_buf_x2 | A 2.86 fF | 0.283 ns | 0.338 ns | !A | 0.401 pW |
| ocx_c2_x1 | A 6.83 fF, B 6.79 fF | 0.607 ns (A), 0.561 ns (B) | 1.127 ns (A), 1.070 ns (B) | !A & B & !Q | 0.284 pW |
| ocx_c2r_x1 | A 7.01 fF, B 6.96 fF, RN 3.65 fF | 0.881 ns (A), 0.841 ns (B), 0.756 ns (RN) | 1.379 ns (A), 1.313 ns (B), 0.652 ns (RN) | A & !B & RN & Q | 0.378 pW |
| ocx_c3_x1 | A 6.14 fF, B 6.34 fF, C 6.20 fF | 0.697 ns (A), 0.683 ns (B), 0.666 ns (C) | 1.322 ns (A), 1.346 ns (B), 1.315 ns (C) | A & B & !C & !Q | 0.334 pW |
| ocx_c2t_x1 | A 6.77 fF, BN 3.14 fF, BP 3.36 fF | 0.656 ns (A), 0.596 ns (BN) | 1.104 ns (A), 1.032 ns (BP) | !A & BN & BP & !Q | 0.284 pW |
| ocx_gc2_x1 | A 5.35 fF, B 5.45 fF, E 7.52 fF | 0.619 ns (A), 0.590 ns (B), 0.591 ns (E) | 1.115 ns (A), 1.084 ns (B), 1.197 ns (E) | A & !B & E & Q | 0.447 pW |
| ocx_mutex_x1 | R1 3.13 fF, R2 3.16 fF | G1 0.788 ns (R1), 1.197 ns (R2 falling) | G1 0.829 ns (R1) | R1 & R2 & !G1 & G2 | 0.952 pW |

G2 of ocx_mutex_x1 mirrors G1 within 1 ps.

Recovery of RN at the middle constraint point is 0.517 ns against A and 0.496 ns against B, and removal is −0.446 and −0.421 ns.

The C-elements are slower than in release 1, because the sizing study lengthened their stack and feedback devices to 0.70 and 0.80 um for standby leakage, and x now moves more slowly. Their outputs still meet drive x1 (doc/reports/sizing.md).

## Checks of the measurements

tests/test_characterise.py tests the crossing, transition and delay code just past each threshold, the worst-of picks in both orders, and missing, empty and garbled simulator output. Two hand figures check the physics on one point of ocx_inv_x1 (0.4 ns, 64 fF, tt). The pin capacitance must lie within 0.8 to 1.25 of the gate oxide capacitance of both devices (W·L·εox/tox from the kit's hv model cards) plus the extracted wiring on A, with its coupling to Y counted twice, at the sizes of the table. The supply energy of the rising output must lie between 1.0 and 1.15 times C·V² of the load.
