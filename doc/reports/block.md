# Routed block

The block is a four-phase Muller pipeline, hand-written in block/ocelx_pipe.v. Its first stage takes requests on rin and acknowledges on ain. An ocx_buf_x2 drives its output to three stages and to ain, a three-input join (ocx_c3_x1) meets their outputs, and a last stage passes the request on to rout. Every stage but the join resets through rn, and a spare ocx_c2r_x1, ocx_c2_x1 and ocx_inv_x1 have their inputs held by ocx_tie. `make block` places and routes it with block/flow.tcl in OpenROAD 26Q2 and streams it with block/stream.py. The figures below are from that command at the commit that adds ocx_buf_x2 and ocx_c3_x1 to the block, read from build/block/flow.log and build/block/6_final.def.

## Ports

| Port | Direction | Function |
|---|---|---|
| rn | input | reset, active low |
| rin | input | request from the left |
| ain | output | acknowledge to the left |
| rout | output | request to the right |
| aout | input | acknowledge from the right |

## Floorplan and placement

| Figure | Value |
|---|---|
| Rows | 3 rows of 251 sites, 120.48 um each |
| Core | 120.48 um x 15.12 um, corner at (4.80, 5.04) um, 1821.66 um2 |
| Die | 130.08 um x 25.20 um |
| Cells with logic | 14 instances, 433.04 um2, 23.8 % of the core |
| With taps and end caps | 636.25 um2, 34.9 % of the core |
| Largest distance between tap origins | 19.2, 38.4 and 19.2 um in the three rows |

| Cell | Instances |
|---|---|
| ocx_c2r_x1 | 6 |
| ocx_c3_x1 | 1 |
| ocx_c2_x1 | 1 |
| ocx_buf_x2 | 1 |
| ocx_inv_x1 | 4 |
| ocx_tie | 1 |
| ocx_tap | 21 (15 taps and 6 end caps) |
| ocx_fill_x2 | 241 |
| ocx_fill_x1 | 8 |

## Routing

Signals route on Metal2 to Metal4. Power comes in on Metal1 follow-pins of 0.48 um, joined to Metal4 straps of 1.92 um every 40.32 um, the pitch that block/flow.tcl takes for a core of this width, which carry the VDD and VSS pins.

| Figure | Value |
|---|---|
| Wirelength | 271 um (Metal2 156 um, Metal3 114 um) |
| Vias | 72 |
| Violations after detailed routing iteration 0 | 2 |
| Violations after iteration 1 | 0 |

The router cleared its two violations in its second iteration. The flow stops the make if its report lists any violation, and check_placement stops it if a placement is illegal.

## Run time

| Step | Time |
|---|---|
| read | 0.01 s |
| floorplan, tapcell, pdn, pins | below 0.01 s each |
| placement and fill | 0.01 s |
| route | 6.23 s |
| write | 0.01 s |
| stream | 0.42 s |

## Sign-off

The routed check of `signoff run signoff/ocelx.toml` passes on this block, with all nine row cells used as now drawn, 126 devices matched by lvs and no violation in the kit's drc. tests/test_block_sim.py runs block/bench.v on the block's netlist with the cells' Verilog models in Icarus Verilog, and counts 16 complete handshakes on each side after a reset from an unknown start. Every C-element model starts at X, and the bench holds rn low while rin and aout are still X, so a stage that rn never reaches leaves its output X and fails the bench.
