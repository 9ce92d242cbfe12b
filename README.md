# Ocelx

Ocelx is a 3.3 V cell library for asynchronous control logic on IHP SG13G2. Its cells are built from the kit's thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos) on a row template of our own, and a Python generator draws every layout as gdstk polygons from one table of the kit's design rules. Standby leakage is the figure the library is designed for.

## Quick start

On a fresh machine, from a clone of this repository:

```
make          # draws every cell, characterises it and writes every view under build/
make check    # runs the tests and the whole sign-off side by side
```

`make` creates a Python virtual environment in build/venv with gdstk, numpy and pytest from PyPI, and runs as many jobs as the machine has cores. CI runs `.ci/run`, which installs the system packages it needs and then calls `make check`.

## Needed tools

| Tool | Used for |
|---|---|
| Python 3.11 or newer, with venv | the generator and its tests |
| GNU make, patch | the build, and the planted faults of the sign-off |
| IHP SG13G2 kit under `$PDK_ROOT` | design rules, devices, models and decks |
| ngspice | characterisation and the benches |
| Icarus Verilog | the test of the Verilog models, and the environment of the hsctl bench, which ngspice runs through d_cosim |
| OpenROAD, and OpenROAD-flow-scripts under `$FLOW_HOME` | the routed block, with the kit's technology LEF and layer map from the flow's platform |
| Tcl | the test of the block flow's gates |
| KLayout's Python module, from `$PYTHON_EXE` or python3 | the block's stream to GDS |
| `signoff` | the project's sign-off, which runs KLayout, Magic, Netgen, ngspice, OpenSTA and Yosys, and extracts the netlists that we characterise |

Only a `signoff run signoff/ocelx.toml` whose last line reads `SIGNOFF PASS` is signed off. Until then, `signoff/pending` lists every figure not met and every planned part not built, and CI prints it.

## Cells

| Cell | Function | Sites | Devices | Area |
|---|---|---|---|---|
| [ocx_inv_x1](doc/datasheets/ocx_inv_x1.md) | Y = !A | 3 | 2 | 7.26 um2 |
| [ocx_buf_x2](doc/datasheets/ocx_buf_x2.md) | Y = A, drive x2 | 7 | 4 | 16.93 um2 |
| [ocx_tie](doc/datasheets/ocx_tie.md) | HI = 1, LO = 0 | 3 | 2 | 7.26 um2 |
| [ocx_c2_x1](doc/datasheets/ocx_c2_x1.md) | Q = C(A, B) | 17 | 12 | 41.13 um2 |
| [ocx_c2r_x1](doc/datasheets/ocx_c2r_x1.md) | Q = C(A, B), RN low forces Q = 0 | 20 | 14 | 48.38 um2 |
| [ocx_c3_x1](doc/datasheets/ocx_c3_x1.md) | Q = C(A, B, C) | 20 | 16 | 48.38 um2 |
| [ocx_c2t_x1](doc/datasheets/ocx_c2t_x1.md) | Q rises when A = BN = 1, falls when A = BP = 0 | 17 | 12 | 41.13 um2 |
| [ocx_gc2_x1](doc/datasheets/ocx_gc2_x1.md) | Q = C(A, B) while E = 1, held while E = 0 | 22 | 18 | 53.22 um2 |
| [ocx_mutex_x1](doc/datasheets/ocx_mutex_x1.md) | grants one of R1 and R2, on G1 or G2 | 29 | 20 | 70.16 um2 |
| [ocx_hsctl_x1](doc/datasheets/ocx_hsctl_x1.md) | four-phase latch controller, Rin and Ain in, Rout and Aout out, En to the latch | 42 | 34 | 101.61 um2 |
| [ocx_tap](doc/datasheets/ocx_tap.md) | NWell and substrate ties, also the row end cap | 4 | 0 | 9.68 um2 |
| [ocx_fill_x1](doc/datasheets/ocx_fill_x1.md) | fill for a one-site gap | 1 | 0 | 2.42 um2 |
| [ocx_fill_x2](doc/datasheets/ocx_fill_x2.md) | fill for a two-site gap | 2 | 0 | 4.84 um2 |

Areas and device counts are the lvs figures of `signoff run signoff/ocelx.toml`. The reset of ocx_c2r_x1, our reading of the three-terminal ocx_c2t_x1, the latch made from ocx_gc2_x1, the filter and the simultaneous-request bench of ocx_mutex_x1, and the circuit, signal transition graph and bundled-data margins of ocx_hsctl_x1 are described in doc/cells.

## Views

| View | Path | Made by |
|---|---|---|
| Schematic | cells/CELL.cdl | hand |
| LEF | lef/ocelx.lef (the site and every cell), and lef/CELL.lef and lef/ocelx_site.lef apart | ocelx/lef.py |
| Liberty, tt and ss | lib/ocelx_tt_3p30V_25C.lib, lib/ocelx_ss_3p00V_125C.lib | ocelx/characterise, on the extracted cells (doc/characterisation.md) |
| Verilog | verilog/ocelx.v | ocelx/verilog.py, with specify delays from the tt Liberty |
| Datasheets | doc/datasheets/CELL.md and CELL.svg | ocelx/datasheet.py |

Every cell has a one-page datasheet in doc/datasheets, written by ocelx/datasheet.py from the Liberty, LEF, CDL and layout. ocx_inv_x1 stands beside the kit's sg13g2_inv_1 in doc/reports/leakage.md (leakage at both corners) and doc/reports/kit_comparison.md (area, delay, energy and leakage at tt), both written by `make reports`.

## Using the library in OpenSTA, OpenROAD and simulation

Read lef/ocelx.lef for the site and every cell in one file, after the kit's technology LEF. Reading a cell's LEF without the site gives ODB-0186 and a cell with no site.

In OpenSTA and OpenROAD, `set sta_preset_clear_arcs_enabled 1` before timing or writing SDF. Without it the RN to Q clear arc of ocx_c2r_x1 is not timed, and write_sdf gives it a delay of 0. Every output has a max_capacitance and every input a max_transition, and both keep the timer inside the Liberty tables (doc/characterisation.md, Load and slew limits).

The outputs of the C-elements have a state_function and no function. OpenSTA therefore gives them no internal or switching power unless activity is set on Q, which should come from a VCD or SAIF of the block (read_vcd or read_saif), or from set_power_activity on the pins. Yosys must read the Liberty with `read_liberty -lib`, since it otherwise stops on the missing function of Q.

Simulate verilog/ocelx.v with `iverilog -gspecify`, since without it Icarus drops the specify delays. The C-elements start at X and follow X on their inputs, and a failed recovery, removal or pulse-width check sets their state to X through a notifier. Icarus ignores timing checks and warns "Timing checks are not supported", so these limits are checked only by STA or by a simulator that runs timing checks. Icarus's $sdf_annotate needs `-ginterconnect` and `-Tmax` for an SDF from OpenSTA, and it skips COND entries, so the RN release delay keeps the model's own value.

## Device sizes

Every device size comes from ocelx/sizes.toml, by cell and role, and the CDL carries the same values. The output inverter of every C-element sits on diffusion strips of its own, so its length and widths are sized apart from the stack's. `make sizing` sweeps the gate lengths and strip widths of every sized cell on its extracted layout, and chooses the least worst-state leakage at ff 3.6 V 125 °C that still meets the cell's drive and write, within four sites of the cell drawn at the least sizes. A whole sweep took 1126 s on 6 cores. `build/venv/bin/python -m benches.sizing --cells CELL ...` sweeps some cells again and keeps the other cells' records, with the chosen inverter as their load, which for ocx_c2t_x1 and ocx_gc2_x1 took 659 s on 8 cores and for ocx_mutex_x1 420 s on 3 cores (`--jobs 3`). doc/reports/sizing.md keeps the sweeps and the choice. ocx_hsctl_x1 is sized by the same rule in a study of its own on its extracted layout, `build/venv/bin/python -m benches.hsctl_sizes 4`, whose points and choice doc/cells/ocx_hsctl_x1.md gives. It took 104 s on 7 cores and 8 min on one core, at a drawing of the cell one site narrower.

The specification describes the devices as having L near 0.45 um. Output stages stay at 0.55 to 0.60 um, except the outputs and the NOR of ocx_hsctl_x1 at 0.45 and 0.50 um, which its drive needs, but the stack, feedback and reset devices of the C-elements, the enable inverter of ocx_gc2_x1, the first inverter of each grant buffer of ocx_mutex_x1 and the stacks, reset pairs and acknowledge inverter of ocx_hsctl_x1 are 0.60 to 0.80 um long. They depart from that wording on purpose, for standby leakage. In the same sweep, against the best points whose lengths are all at most 0.60 um, the longer devices save 159 pW on ocx_c2_x1, 276 pW on ocx_c2r_x1, 105 pW on ocx_c3_x1, 172 pW on ocx_c2t_x1 and 99 pW on ocx_gc2_x1 in the worst state at ff 125 °C.

## Routed block

`make block` places and routes a small four-phase pipeline (block/ocelx_pipe.v) that uses every row cell, with a plain OpenROAD script (block/flow.tcl), and streams it to build/block/6_final.gds with KLayout (block/stream.py). The sign-off's routed check runs drc and lvs on that GDS. The figures are in doc/reports/block.md.

The same flow routes a netlist of our own cells. Name the netlist, its top module, the floorplan in rows and sites, and an output folder on the command line, for example

```
make block NETLIST=tests/cases/block/fork.v TOP=ocelx_fork ROWS=2 SITES=60 BLOCK=build/fork
```

A site is 0.48 um wide and a row 5.04 um high. The flow places taps and end caps, sets the Metal4 strap pitch from the core width, and writes 6_final.odb, 6_final.def, 6_final.gds, flow.log and the router's report route_drc.rpt into the output folder. It stops before placement when the cells need more sites than the taps leave, with one line that gives both counts. A netlist within a few sites of that limit can still fail in detailed placement, so leave some room.

## Layout of the repository

| Folder | Contents |
|---|---|
| ocelx/ | rule table, template, primitives, cell generators, LEF and Verilog writers, characteriser |
| cells/ | hand-written CDL of every cell |
| lef/, lib/, verilog/ | LEF abstracts and the site, Liberty and Verilog, generated and committed |
| benches/ | our own ngspice benches (DC leakage, drive, write, the mutex and the latch controller), and the Verilog environment and checker of the co-simulated hsctl bench |
| block/ | the routed block: netlist, flow, stream and gate-level testbench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ written here and faults/ for the sign-off |
| doc/ | the row template, characterisation, the design review table, cell notes and reports |

After a change to the generator or the characteriser, run `make views` to copy the rebuilt LEF, Liberty, Verilog and datasheets over the committed files. The sign-off fails while they differ. `make cost` prints the CPU time that each characterisation job recorded, largest first, with the sum of each corner.
