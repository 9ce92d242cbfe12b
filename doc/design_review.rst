Design review
=============

The plan went through one design review before any layout. A second set of cases came from a later reading of the plan, a third from a review of the plan's changes after the first landing, and rows 21 to 23 from one fresh reviewer of the sizing change, who had only the specification's section on sizing and a description of the change. Rows 24 to 26 come from one fresh reviewer of the release 2 plan, and rows 27 to 29 from one fresh reviewer of the sizing change for release 2. Rows 30 to 36 come from an audit of the release 1 views against the kit's own sg13g2_stdcell views, and from a design of its own (a six-stage Muller ring) taken through the views and the block flow as a new user would. Rows 37 and 38 came up while the release 2 C-elements were built, row 39 while ocx_mutex_x1 was, rows 40 to 43 while ocx_hsctl_x1 was, row 44 while the characterisation time was cut, row 45 from a gate-level simulation of the controller's refill, row 46 from a re-simulation of Liberty entries at a 1 ps step, and row 47 from a reading of the controller's notes beside its Liberty. This table keeps each failing case, how serious it is, what was changed, and the test or run that now covers it. Where the cover is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 9 32 30 25

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - blocking
     - OpenROAD-flow-scripts stops in buffer_ports, repair_design and clock tree synthesis on a library with no buffer, and the platform overrides our site.
     - The block is placed and routed by a plain OpenROAD script with no resizer and no clock tree.
     - ``make block`` runs block/flow.tcl in OpenROAD and streams the result with block/stream.py. The routed check of ``signoff run signoff/ocelx.toml`` passes on it, with every row cell used, 158 devices matched by lvs and no drc violation.
   * - 2
     - blocking
     - A one-site tap has no room for a contacted Activ, and a tap at a row end breaks NW.e1 and TGO.a.
     - ocx_tap is four sites, symmetric, and serves as tap and end cap. Activ keeps TGO.a from the top and bottom edges, and ties and PFETs keep NW.c1 and NW.e1 below the top edge.
     - The drc and abutment checks of ``signoff run signoff/ocelx.toml`` on ocx_tap, ocx_inv_x1 and ocx_c2_x1.
   * - 3
     - blocking
     - A bare gap in a placed row breaks NW.c1, TGO.a, NW.b and TGO.e.
     - ocx_fill_x1 and ocx_fill_x2 fill every gap.
     - ocx_fill_x1 and ocx_fill_x2 pass drc, lvs and the abutment check of ``signoff run signoff/ocelx.toml``. In the routed block, filler_placement closes every gap with 218 ocx_fill_x2 and 12 ocx_fill_x1, and the routed check's drc finds no violation.
   * - 4
     - blocking
     - On ocx_c2r_x1 a lone RN pull-up loses against the A = B = 1 stack, a lone series NMOS cannot raise a held node, and Liberty lacks the RN rise arc and the right recovery edges.
     - RN gates a PMOS pull-up and an NMOS in series with every pull-down path. Liberty gets the clear arc, the RN to Q rise arc, recovery and removal against falling A and B, and leakage conditions on pins and Q only.
     - The logic, liberty and arcs checks of ``signoff run signoff/ocelx.toml`` pass on ocx_c2r_x1 at tt and ss. They cover the clear arc, the RN rise arc when A and B, recovery and removal against falling A and B (the cell works at the table value and is disturbed 30 % short of it), and leakage conditions on pins and Q. The c2r_reset_swapped fault is caught by lvs, and c2r_reset_swapped_views, which swaps RN and A in the CDL too, by logic.
   * - 5
     - serious
     - A weak feedback keeper of L = 1 um cannot be flipped by two series minimum PMOS.
     - Release 1 C-elements keep their state through conditional feedback from Q, in series with the inputs.
     - ``tests/test_write.py`` runs benches/write.py on the extracted ocx_c2_x1, ocx_c2r_x1 and ocx_c3_x1 at ss, at 125 °C and −40 °C, into four ocx_inv_x1 inputs and 5 fF. Every write completes at the release 2 sizes of the sizing study, the slowest (a fall of ocx_c2r_x1) in 2.45 ns hot and 1.50 ns cold.
   * - 6
     - serious
     - The kit reports Metal2 to Metal5 and Via2 to Via4 rules from loops, so a plain lookup misses M2.b, and the kit's two sources disagree on rules we don't use.
     - The rule test takes names from the output() calls of the main decks and of the maximal deck, expands the loops, and compares only the rules the table holds.
     - ``tests/test_rules.py``, with cases for M2.b, NW.f1 and V2.b.
   * - 7
     - serious
     - With the ntap Cont dropped, the maximal deck still counts the tie for LU.a, and the tap's own lvs sees no device.
     - The fault expects lvs of the routed block, with the tap GDS remade and the block streamed again.
     - The ntap_contact_dropped fault remakes the cell layouts and streams the block again into the same placement (``make -o build/block/6_final.def block``). The faults check of ``signoff run signoff/ocelx.toml`` sees it caught by the routed block's lvs, which finds the PMOS bodies of 50 devices on two wells that no longer reach VDD.
   * - 8
     - serious
     - A datasheet writer that reads the sign-off report cannot run in a fresh build.
     - Datasheets come from Liberty, LEF, CDL and our own bench results only.
     - ocelx/datasheet.py reads only Liberty, LEF, CDL and the layouts, and ``make`` runs it in every fresh build. The rebuilt check of ``signoff run signoff/ocelx.toml`` holds the committed pages and pictures equal to the rebuilt ones.
   * - 9
     - blocking
     - Large constraint grids and faults that rebuild everything break the 60 minute budget on two cores.
     - Constraint tables are 3 x 3, one ngspice process runs a whole table with a 20 ps maximum step (the planned 50 ps proved too coarse), and a fault rebuilds only what its patch touches.
     - ``tests/test_characterise.py`` compares the middle point of ocx_c2_x1 at tt with a 10 ps step. A 50 ps step misses the 0.5 ps by 1.0 ps, so the tables run at 20 ps, which stays within 0.26 ps, and the 50 ps case is listed as ``plan:miss:time_step_50ps``. doc/ci_budget.md records a timed run of ``.ci/run`` on two cores, 8 min 55 s.
   * - 10
     - minor
     - A pending row under the configuration's name that covers nothing failing is itself a failure.
     - Parts not built yet use the project's own key ``plan:``, and ``ocelx:`` rows cover failing items only.
     - Every ``signoff run signoff/ocelx.toml``, which ends in SIGNOFF OPEN with these rows.
   * - 11
     - minor
     - A 0.16 um Metal1 wire on the track beside a 0.48 um rail breaks M1.e.
     - Pins stay off tracks 1 and 11, and the template says so.
     - ``tests/test_template.py`` (pin wires on pin tracks) and the drc check of every cell.
   * - 12
     - minor
     - lvs wants the LEF's pin order to match the CDL, and nothing tied them together.
     - ocelx/lef.py takes its pin order from the CDL's .SUBCKT line.
     - ``tests/test_lef.py`` and the lvs port_order items of the sign-off.
   * - 13
     - minor
     - Nothing defined drive x1.
     - x1 is the smallest stage with a transition of at most 1.0 ns at ss into four x1 inputs plus 5 fF.
     - ``tests/test_drive.py`` runs benches/drive.py on the extracted cells at ss. Before the sizing study the rising outputs took 1.17 to 1.36 ns. With the sizes it chose, every output meets 1.0 ns, the slowest rise being 0.925 ns on ocx_inv_x1, 0.996 ns on ocx_c2_x1 and 0.942 ns on ocx_c2r_x1.
   * - 14
     - serious
     - A FIFO whose latches never close still passes the token count when the receiver acknowledges at once, because each token ripples through before the next arrives.
     - The fifo bench withholds Aout until the input side stalls with the FIFO full and neighbouring tokens different, then drains and compares all 16, and repeats with the data inverted.
     - Found by reasoning on the plan, not simulated. Not built yet, ``plan:case:fifo_never_closes``.
   * - 15
     - serious
     - A short RN pulse on ocx_c2r_x1 with Q = 1, one input high and a heavy load can end while Q is still high, so the feedback path pulls x back and the reset is lost. Recovery and removal against A and B cannot see this.
     - Liberty gets a min_pulse_width for RN low, found by bisection over the three Q = 1 states at the largest table load.
     - ``make liberty`` finds 1.182 ns at tt and 1.942 ns at ss, both from A = B = 1 at 64 fF, and writes them to both Liberty files. ``tests/test_pulse.py`` runs benches/pulse.py, where a pulse 10 % longer resets from every state and one 10 % shorter fails, at both corners.
   * - 16
     - serious
     - A controller that deadlocks, including the planted Rin and Aout swap, makes no out-of-order transition, so hsctl_protocol counts zero violations.
     - The hsctl bench requires a fixed number of complete four-phase cycles on both sides and counts each missing transition as a violation.
     - The hsctl bench (benches/hsctl.sp, benches/hsctl_env.v, benches/handshake.py) requires 14 cycles on each side. ``tests/test_handshake.py`` counts a missing Ain edge and a missing final cycle, and the Rin and Aout fault, which stalls after its first Rin rise, leaves 111 transitions missing at tt and ss.
   * - 17
     - serious
     - The drive of x1 was screened on a schematic inverter, while the extracted ocx_c2_x1 rises in 1.34 ns into four extracted ocx_inv_x1 inputs and 5 fF at ss.
     - x1 is judged on the extracted cell at its slowest side state, with a 0.5 ns input transition, into four ocx_inv_x1 inputs plus 5 fF.
     - benches/sizing.py generates and extracts every point of the sizing sweep and screens it on that bench, with each inverter point loading itself and the C-elements driving four of the chosen inverter. ``tests/test_drive.py`` runs the bench on the cells as chosen.
   * - 18
     - serious
     - With A = B = 1 an RN pulse that resets the other Q = 1 states leaves only a runt on Q, and the pulse width depends on the load.
     - The RN min_pulse_width is found over all three Q = 1 states at the largest table load, and a pulse works only if Q reaches 10 % of VDD and then settles as the function says.
     - The same search and bench as row 15, at 1 fF and 64 fF. The sign-off's arcs check resets at 70 % of the figure at its lighter load, so the basis stands in ``models.differs`` of signoff/ocelx.toml and the bench holds the figure.
   * - 19
     - blocking
     - A flow that ends in write_db leaves the stream without its DEF, so no block GDS is made and the ntap fault's build crashes.
     - block/flow.tcl writes the DEF after detailed_route, and the stream and the fault's build read it.
     - ``make block``, and the ntap_contact_dropped entry of the faults check, which streams from that DEF and is caught by the routed check.
   * - 20
     - minor
     - tapcell places taps in a checkerboard, so a distance of 39.84 um leaves inner rows with gaps of about 78 um, and a narrow block gets no inner tap.
     - The flow asks tapcell for 19.92 um, on rows of 251 sites (120.48 um).
     - ``make block`` places 15 taps and 6 end caps. Tap origins lie at most 19.2, 38.4 and 19.2 um apart in the three rows, and the routed check's drc, which holds LU.a, finds no violation.
   * - 21
     - serious
     - The sizing sweep ties the output inverter's widths to those of the input stack and the feedback devices, because they share one pair of strips, and it fixes the reset strip. A schematic run of the reviewer at ff 125 °C found ocx_c2r_x1 at 852 pW worst-state leakage with the output on strips of its own and the stack at 0.30 um, against 1238 pW for the chosen point in the same run.
     - Not fixed. Giving the output inverter its own strips costs a diffusion break and maybe a site, which the two-site limit already binds.
     - Not covered. The sweep's report says which roles were not swept apart, and the miss stands as ``plan:miss:sizing_roles``.
   * - 22
     - minor
     - ocx_c2_x1 meets drive x1 by 4 ps (0.996 ns), so a slower input edge or wire resistance, which a capacitance-only extraction leaves out, could take it over 1.0 ns.
     - None. The definition of x1 has no guard band, and the bench measures exactly that definition.
     - ``tests/test_drive.py``, on the extracted cell at the definition's 0.5 ns input.
   * - 23
     - minor
     - The reviewer's schematic leakage of the chosen points came out 5 to 10 % above the sweep's figures, which raised the question whether leakage and transition were taken from different netlists.
     - None needed. Extracted devices carry pre_layout=0, which the kit's models use to shorten the gate overlap. A run of the chosen inverter's devices at ff 125 °C gave 293 pW with pre_layout=1 and 265 pW with pre_layout=0, the sweep's figure.
     - ``tests/test_sizing.py``, which holds one point's leakage from the sweep to the characteriser on the same extracted netlist.
   * - 24
     - blocking
     - Straight from the filter a grant of ocx_mutex_x1 rises in 1.87 ns at ss into four ocx_inv_x1 inputs plus 5 fF, so drive x1 needs a buffer on each grant. With the filter replaced by a plain inverter ahead of the same buffer, the inverter hangs at 0.93 to 1.15 V during metastability, under the buffer's trip point of about 1.5 V, so both mutex rows pass with the filter fault in (schematic runs of the reviewer).
     - The filter outputs carry labels in the layout, the mutex bench prints the highest level of the losing side's filter output, and the locked row mutex_filter holds it at most 10 % of VDD. The filter fault keeps the buffers and expects that row.
     - The mutex bench ``benches/mutex.sp``, which ``signoff run`` runs for the rows mutex_glitch, mutex_filter and mutex_grants, and the fault mutex_filter_removed in the faults check. Without the filter the losing grant stays below 0.02 % of VDD, as the reviewer found, and mutex_filter catches the fault in two of the 120 runs at tt (10.51 % of VDD at most). The margin is thin, and ``doc/cells/ocx_mutex_x1.md`` gives the figures.
   * - 25
     - minor
     - The release 2 budget left out the co-simulated benches and their faults, and counted five new timed cells where release 2 adds six. A ring of 16 extracted ocx_c2_x1 and 16 ocx_inv_x1 took 393 s of one thread for 1 us at ss with a 20 ps step.
     - The budget names the hsctl and fifo benches and their faults. They count events, so each may run at a coarser step when a run at half that step gives the same counts, and every release 2 landing records each bench's two-core time, simulated length and step.
     - Not built yet. doc/ci_budget.md gets these figures with the hsctl and fifo benches.
   * - 26
     - minor
     - The plan had ocx_c2t_x1 cut its gates between NMOS and PMOS, which needs two gate contacts in one column of the 1.24 um gap.
     - ocx_c2t_x1 is drawn with the gate order BN, A, Q, A, BP, which serves both networks with shared gates.
     - The drc and lvs checks of ``signoff run signoff/ocelx.toml`` on ocx_c2t_x1 (12 devices match), and ``tests/test_primitives.py``, which finds no cut gate in ocx_c2t_x1 or ocx_gc2_x1. ocx_gc2_x1 needs no cut either, because its NMOS strip holds the parallel branch on one side of Q and the series chain on the other and its PMOS strip the reverse, so E and !E each take one whole gate column.
   * - 27
     - serious
     - Every gate pitch grows with L. With the output apart and the reset at the stack's length, ocx_c2r_x1 needs 18 sites at stack L 0.60 um and 20 at 0.80 um, against 18 allowed by two sites over the release 1 cell, so the longer lengths gave the worst storing cell nothing, and the sweep would extract many points only to refuse them.
     - Sites count from a reference, the same cell with every device at W 0.30 um and L 0.45 um and the output on its own strips, with four sites of allowance. A point over the limit is refused from its site count before extraction. The reset pair is swept at the stack's length and at 0.60 um, and the report gives each qualifying point's RN pulse at ss.
     - ``make sizing`` (benches/sizing.py) refuses a point over its limit from the sites of its drawing, before extraction, and refused 44 of its 416 points that way over its two runs. ``tests/test_sizing.py`` holds a point just past the limit refused, one at it accepted, and no extraction for a refused point. doc/reports/sizing.md gives the RN pulse at ss of each of the 31 qualifying ocx_c2r_x1 points, from 1.49 to 2.16 ns.
   * - 28
     - minor
     - The allowance had no reference for ocx_c3_x1, ocx_c2t_x1 and ocx_gc2_x1, and for the old cells "the release 1 cell" and "the cell before the study" gave different limits.
     - The reference of row 27, for every cell.
     - doc/reports/sizing.md names the reference of every swept cell with its sites (13 for ocx_c2_x1 and ocx_c2t_x1, 16 for ocx_c2r_x1 and ocx_c3_x1, 19 for ocx_gc2_x1), counted by the generator, which ``tests/test_sizing.py`` checks.
   * - 29
     - minor
     - Stack and feedback lengths up to 1.0 um are more than twice the "L near 0.45 um" of the specification, and the plan did not record the departure.
     - Output stages stay at 0.45 to 0.60 um. The README and the sizing report state the departure for the other devices with the leakage it buys.
     - The README's section on device sizes and doc/reports/sizing.md. The longer devices save 159 pW on ocx_c2_x1, 276 pW on ocx_c2r_x1, 105 pW on ocx_c3_x1, 172 pW on ocx_c2t_x1 and 99 pW on ocx_gc2_x1 at ff 125 °C against the best points whose lengths are all at most 0.60 um. ocx_gc2_x1 still leaks 590 pW, over the 0.5 nW expected, and stands in ``signoff/pending`` as plan:miss:standby_leakage.
   * - 30
     - serious
     - No output pin had max_capacitance, and OpenSTA does not apply the library's default_max_capacitance, so a 0.2 pF load on ocx_inv_x1/Y gave only a slew violation. At ss the rise of ocx_inv_x1 and ocx_c2_x1 at 64 fF took 3.28 to 3.69 ns, past the largest slew index of 3.2 ns, so the timer extrapolated.
     - Every timed input has max_transition 3.2 ns, and every timed output max_capacitance at the least load where a transition table of either corner reaches 3.2 ns, read as the timer interpolates (53.47 fF on ocx_inv_x1/Y and 62.08 fF on ocx_c2_x1/Q at the release 1 sizes, and 64 fF, the end of the load axis, on every C-element at the release 2 sizes).
     - ``tests/test_loadlimit.py`` checks both Liberty files with the limit raised two steps of its precision failing, and holds the inverter's limit against one ngspice transient (3.189 ns). ``tests/test_sta_limits.py`` has OpenSTA report the capacitance violation at 0.2 pF and at 0.01 fF past the limit, and nothing at the limit.
   * - 31
     - serious
     - The Verilog models started every C-element at 0 and held the state when an input was X, so the block's gate-level bench passed with RN of one stage tied high.
     - The models start at X, follow X exactly through a next-state expression built from one product of pins that sets the state and one that resets it, with forcing pins outermost, and a notifier on every timing check sets the state to X. Recovery and removal become one $recrem. The block bench holds rn low while rin and aout are still X.
     - ``tests/test_verilog.py`` in Icarus (power-up X, X on one input, reset from X, the notifier) and ``tests/test_block_sim.py``, where RN of u_s2a tied high now fails the bench.
   * - 32
     - serious
     - The RN rise arc of ocx_c2r_x1 had a when and no sdf_cond, and the model merged both RN arcs into one path, so write_sdf gave an unconditioned IOPATH RN Q with zero delay.
     - Every conditional arc gets an sdf_cond, and the model gets one path a timing group, edge-sensitive where the group has one table and under its condition where it has one. The README says to set sta_preset_clear_arcs_enabled, without which the clear arc is written with zero delay.
     - ``tests/test_sdf.py`` writes SDF with OpenSTA and requires every IOPATH to have a positive delay and a path in the models, and the conditional one its COND.
   * - 33
     - minor
     - The site lived only in lef/ocelx_site.lef, and reading a cell LEF without it gave ODB-0186 and a cell with no site.
     - lef/ocelx.lef holds the site and every macro, is written from the per-cell files, and is what the block flow reads.
     - ``tests/test_lef.py`` and the rebuilt check of ``signoff run signoff/ocelx.toml``.
   * - 34
     - minor
     - The C-element outputs have a state_function and no function, so report_power gave zero internal power unless activity was set on Q, and Yosys without -lib stopped on the missing function. The falling edge of ocx_inv_x1 has negative internal energy in 31 of 49 entries at tt, which only doc/characterisation.md explained.
     - The README's section on OpenSTA and OpenROAD says where activity comes from and how Yosys reads the Liberty, and each datasheet gives its internal energy and counts any negative entries with the reason.
     - ``tests/test_datasheet.py``.
   * - 35
     - serious
     - block/flow.tcl fixed its netlist, top module, output folder and floorplan, ran only from the repository root, and its Metal4 straps (pitch 40.32 um, offset 9.6 um) stopped pdngen with PDN-0185 on any core narrower than 31.68 um.
     - make passes NETLIST, TOP, ROWS, SITES and BLOCK to the flow, which finds its files from its own location. The strap pitch and offset come from the core width on whole Metal4 tracks, and stay 40.32 um and 9.6 um on our block.
     - ``tests/test_block.py`` routes tests/cases/block/fork.v on two rows of 60 sites (28.8 um) into a folder of its own with an empty router report and a written GDS, and checks the pitch and offset for every core from 13 to 288 sites.
   * - 36
     - minor
     - An over-full floorplan failed in detailed placement with DPL-0036, naming one instance.
     - After tapcell the flow counts the sites that the cells need against the sites that the taps and end caps left, and stops with one line that gives both counts.
     - ``tests/test_block.py``, at the limit, one site past it, with a missing count, and with fork.v on one row of 40 sites, where its cells need more sites than the 32 that are left.
   * - 37
     - serious
     - The Verilog writer took only C-elements with forcing pins, so it refused the statetables of ocx_c2t_x1, which sets on A and BN and resets on !A and !BP, and of ocx_gc2_x1, which holds while E is low. It also required both output edges from every pin, which BN, BP and E do not give.
     - The writer takes any statetable that, with its forcing pins released, sets on one product of pins and resets on another. It checks the expression against the table at every state, and requires from each pin exactly the output edges that the table lets it cause. Setup and hold become $setuphold against the falling E, and the E pulse a $width.
     - ``tests/test_verilog.py``, with exact X over every input and state for both forms, Icarus benches with X on each input and on E, the notifier, the latch made by tying A and B, and failing cases for a missing BN arc and for arcs on the wrong edge.
   * - 38
     - serious
     - At tt the DC operating point of ocx_gc2_x1 settled 7 of its 8 held Q = 0 states with Q high, so its leakage came from the wrong states.
     - The .nodeset of the characteriser and of benches/leakage.py also sets ne, the inverted E, to the complement of E.
     - ``tests/test_leakage.py``, with the deck test for ne, and the characteriser's figures of both new cells within 2 % of the bench at tt and ss.
   * - 39
     - minor
     - The first drawing of ocx_mutex_x1 favoured R2 by 4.8 ps at the pins. Its requests ran on the track next to n1's wire on one side and two tracks from n2's on the other, so the extracted cell coupled R2 into n1 with 0.46 fF and R1 into n2 with 0.33 fF.
     - The two NAND outputs now cross on the tracks just below and just above the requests, so each request runs under the other half's output alike (0.45 fF each).
     - The balance point of ``benches/resolution.py``, now 0.72 ps in favour of R1, in ``doc/reports/mutex_resolution.md``.
   * - 40
     - serious
     - The first Verilog model of ocx_hsctl_x1 settled A and B in one evaluation, so a full stage that drains while Rin is high moved B down and A up at once and En never rose. In the gate-level bench of the block the entry latch then kept the previous token, and one token in 16 came out wrong.
     - A rises on Rin and the cell's own En output, as in the circuit, so En rises before the model takes the next token.
     - ``tests/test_verilog.py`` counts one En pulse between the tokens of a draining stage, and ``tests/test_block_sim.py`` passes the block with the controller at its entry.
   * - 41
     - serious
     - Drawn at the sizes of its schematic, the extracted ocx_hsctl_x1 missed x1 drive at ss, with Ain rising in 1.48 ns and Rout falling in 1.41 ns. Ain and Rout each carry the NOR, an input of the other C-element and a wire across the cell, 32 fF of wiring in all, which a schematic sketch did not see.
     - The sizes come from a study on the extracted cell by the sweep's rule, benches/hsctl_sizes.py, which keeps the least worst-state leakage that meets x1 drive.
     - ``build/venv/bin/python -m benches.hsctl_sizes 3`` measures 26 points, and 11 of them meet x1 drive. ``tests/test_drive.py`` runs the drive bench on the cell as chosen.
   * - 42
     - serious
     - The generator of ocx_hsctl_x1 placed two jumpers at fixed tracks, so with shorter gates their Via1 landings came too near a gate contact and a diffusion column. At stacks of 0.70 um the kit's drc found two M1.b errors, and at stacks of 0.60 um the landing of xa overlapped RN's gate contact and merged the two nets, which only lvs found.
     - The generator widens the gap before each of those islands until a vertical track falls between the column and the point where the landing would come within M1.b of the next Metal1, taking up to two sites more, and raises where none does. A first mend that moved the jumpers off their tracks failed the template's own tests of Metal2 on vertical tracks and pins on pin tracks. Before the pins go on, a guard raises where Metal1 or Metal2 of two nets come nearer than M1.b or M2.b.
     - ``tests/test_generator_errors.py`` raises on stacks of 0.50 um and on two nets 5 nm under M1.b in either order, and ``tests/test_template.py`` holds every jumper and pin wire to its tracks. The drc and lvs of ``signoff run signoff/ocelx.toml`` pass at the committed sizes, and every point of benches/hsctl_sizes.py now draws and extracts.
   * - 43
     - blocking
     - A full stage that drains while the next token waits opens its latch only from B falling until A rises, 0.84 ns at tt and 1.33 ns at ss in the hsctl bench. ocx_gc2_x1 needs 0.82 and 1.38 ns to write a 0 into 1 fF and 1.31 and 2.17 ns into 64 fF, so in a FIFO that fills with neighbouring tokens different the latch would keep the old token. The hsctl bench counts handshakes and cannot see it, and no circuit was drawn with a latch before this probe.
     - Not fixed. A delay on the En input of A's C-element, so that A rises only after En has been high for the latch's min_pulse_width, is the planned mend. A schematic sketch with two inverters of 0.30 um at 0.80 um between En and A's C-element wrote the new token at ss, where the cell as drawn keeps the old one.
     - ``tests/test_hsctl_refill.py``, which drains a full stage over new data at tt and ss and fails on both as a listed miss, ``plan:miss:hsctl_refill_write``. The fifo bench's case ``plan:case:fifo_never_closes`` is the same situation on four stages.
   * - 44
     - serious
     - Table windows that end as soon as the outputs and the supply current have settled moved later delays. In a first run of such windows on the A table of ocx_c3_x1 at ss, the rise of Q at 0.05 ns and 1 fF came out 26 ps (3 %) slower than with the old fixed windows, because the keeper input of the cell, pushed above VDD by the edge before, relaxes for about 2 ns after the outputs have settled.
     - Before a measured edge the cell rests 2 ns (ss) or 1.25 ns (tt) longer than its edges took to settle, and the searches and pulse widths start their searched edges as late after their set-up edges.
     - ``tests/test_reference.py``, which holds one delay and slew within 1 ps and 1 %, one internal energy within 2 %, and four holds and two pulse widths within one resolution step of the old long windows and wide brackets.
   * - 45
     - serious
     - The controller's Verilog model held En high for zero time in the refill, hiding the latch miss from width checks.
     - En reaches A one C-element delay late and falls one NOR delay after A, both from the Liberty.
     - ``tests/test_hsctl_model.py``
   * - 46
     - minor
     - Transitions missed by up to 8.5 %, because the controller's walk never cleared a token waiting for the consumer and 20 ps steps stretched fast edges.
     - The walk clears every token state, and steps are a tenth of the fastest edge.
     - ``tests/test_table_points.py``
   * - 47
     - minor
     - The controller's Liberty has no min_pulse_width on RN, so a timer checks no reset pulse, and its notes did not say so.
     - Not fixed. The notes now say so.
     - Nothing yet, ``plan:miss:hsctl_rn_pulse``.

The reviewer of rows 21 to 23 also ran cases that held. The reset pull-up at 0.30 um still lifts x in 0.43 ns at ss, charge sharing after a reset release moved Q by at most 0.023 V, writes have no ratio to lose because the pull-up and pull-down networks are complementary, and the ss −40 °C corner is faster than ss 125 °C. Three concerns rested on facts that the reviewer did not have. ocx_tie has no off device, because both of its devices are on, so its leakage is below the solver's resolution. The PMOS strip keeps its contacts clear of the wiring track just as the NMOS strip does. The RN pulse with A = B = 1 counts as working when Q passes 10 % of VDD and then returns to 1, so its search does converge.

The reviewer of the release 2 plan found these cases held. The logic equations of ocx_c3_x1, ocx_c2t_x1 and ocx_gc2_x1 give the right state at every input state with the planned device counts. ocx_gc2_x1 has no crowbar path while E and !E overlap. The winning grant of the mutex does not dip after it crosses 1 V at skews from 0.1 ps to 1 ns. A controller with Rin and Aout swapped stalls at the first request in both controller forms that the reviewer tried.

The reviewer of the sizing change reproduced the schematic leakage of ocx_c2_x1 with the output apart (512, 377 and 362 pW in the Ocelx architecture, Sizing for standby leakage), and found the RN pulse of the extracted ocx_c2r_x1 at 1.975 ns (A = B = 1) and 1.085 ns (A = 1, B = 0) at ss and 64 fF, against 1.966 and 1.085 ns in the committed Liberty. It ran no case on the write at −40 °C, charge sharing, recovery and removal, input capacitance or the release 2 circuits.
