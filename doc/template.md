# Row template

Every Ocelx cell is drawn on one row template. The template fixes the routing grid, the rails, the NWell and pSD edges and the bands that hold devices and ties. Because every cell carries the same strip of ThickGateOx, NWell, pSD and rails along its edges, any two cells abut in either flip. ocelx/template.py derives each number below from the rule table (ocelx/rules.toml), and tests/test_template.py recomputes the template and fails if it differs from this page.

## Numbers

| Item | Value | Derivation |
|---|---|---|
| Grid | 0.005 um | the kit's manufacturing grid |
| Horizontal track pitch | 0.42 um | the kit's Metal1 routing pitch, above the rule minimum of V1.a + 2 V1.c + M1.b = 0.39 um (a Via1 landing across a wire, then a space) |
| Vertical track pitch | 0.48 um | the kit's Metal2 routing pitch, above the rule minimum of V1.a + 2 V1.c1 + M1.b = 0.47 um (two Via1 on neighbouring tracks, each with Metal1 end caps) |
| Site width | 0.48 um | one vertical track |
| Vertical track offset | 0.24 um | half a site, so a vertical track runs through the middle of every site |
| Row height | 5.04 um | 12 horizontal tracks |
| Rail width | 0.48 um | chosen, one site wide and centred on the cell edge |
| Pin tracks | 2 to 10 | a 0.16 um wire on track 1 or 11 is 0.10 um from a rail, and M1.e needs 0.22 um beside a wire over 0.3 um wide |
| NMOS wiring track | 2 | the lowest track whose wire keeps M1.b from the contact pads of the smallest NMOS |
| PMOS wiring track | 9 | the highest track whose wire keeps M1.b from the contact pads of the smallest PMOS |
| NWell edge | 2.10 um | track 5, chosen so that the PMOS band is about 1.5 times the NMOS band |
| pSD edge | 2.10 um | on the NWell edge, inside the window from the NMOS band top plus pSD.j1 (1.88 um) to the PMOS band bottom less pSD.i1 (2.32 um) |
| NMOS band | 0.35 to 1.48 um | bottom: a contact pad keeps M1.b from the rail (0.24 + 0.18 - Cnt.c), which also meets TGO.c from the cell edge. Top: NW.d1 below the NWell edge |
| PMOS band | 2.72 to 4.42 um | NW.c1 inside the NWell edge and NW.c1 below the top edge |
| NWell tie band | 2.72 to 4.42 um | NW.e1 inside the NWell at both ends |
| Substrate tie band | 0.35 to 1.48 um | NW.f1 below the NWell edge, and the NMOS band's bottom |
| Side margin | 0.105 um | half the largest of Act.b, M1.b, Gat.b and M2.b |
| Gate length | 0.45 um | Gat.a3 for both device types |
| Smallest device width | 0.30 um | Cnt.a + 2 Cnt.c |
| End extension | 0.34 um | Cnt.f + Cnt.a + Cnt.c, which is more than Act.c |
| Contacted gate space | 0.38 um | Cnt.f + Cnt.a + Cnt.f |
| Plain gate space | 0.25 um | Gat.b1, between the gates of a series pair with no contact |
| Diffusion break | 0.21 um | Act.b between two stacks in one cell, which also keeps M1.b between their end contact pads |
| Tap width | 4 sites | NW.e1 + 0.30 + NW.e1 = 1.54 um, rounded up to whole sites |
| Tap spacing | 39.84 um | 2 x min(LU.a, LU.b) = 40 um, rounded down to whole sites |

## Rows and edges

The VSS rail runs along the bottom edge and the VDD rail along the top edge, each 0.48 um of Metal1 centred on the edge, so flipped rows share a rail. ThickGateOx covers the whole cell. NWell and pSD run from 2.10 um to the top edge, so the NWell of two rows that share a VDD rail merges.

The sign-off checks one row on its own, where NWell and ThickGateOx end at the top and bottom edges. That is why the bands keep their distance from those edges (NW.c1 and NW.e1 at the top, TGO.c at the bottom). Along a row the strip is continuous, so a cell only keeps half of each spacing rule (the side margin) from its left and right edges.

A bare gap between placed cells would break NW.b, TGO.e, NW.c1 and TGO.a, so every gap in a placed row must be filled with fill cells. ocx_fill_x1 and ocx_fill_x2 are the row strip of one and two sites, with no device. On its own, ocx_fill_x1 breaks NW.a and TGO.f, because its NWell and ThickGateOx are one site wide. It is clean beside other cells, and a placer only puts it into a gap between them.

## Devices and wiring

Cells are stacks of thick-oxide gates (sg13_hv_nmos and sg13_hv_pmos) over one NMOS and one PMOS diffusion strip. The NMOS strip sits on the bottom of its band and the PMOS strip on the top of its band, which leaves tracks 3 to 8 between them for gate contacts and wires. Every Cont and Via1 gets Metal1 end caps on its left and right sides, so straps may leave a contact upwards or downwards.

Each cell takes its device sizes from ocelx/sizes.toml, a length for each role of gate (input, feedback, output, reset) and a width for each diffusion strip, never under the gate length and the smallest width above. A strip wider than the smallest keeps its contacts on the rail side of the wiring track's M1.b clearance, and a cell grows by whole sites when a longer stack no longer fits. The hand-written CDL carries the same sizes, and tests/test_sizes.py holds the two together.

A gate normally runs across both strips. It may instead be cut between them, so that its NMOS and PMOS parts take different nets, and each part is then contacted on its own track with Gat.b between the parts. ocx_tie is drawn this way. Where no single order of diffusions serves both networks, a cell puts a second stack on its own diffusion, one diffusion break to the side. ocx_c2r_x1 does so with its reset pair.

Pins are Metal1 on tracks 2 to 10. Nothing in a cell sits on track 1 or 11, beside the rails. A cell uses Metal2 only for a short vertical jumper where one net must pass over the Metal1 of other nets. In ocx_c2_x1 and ocx_c3_x1 the storage node x crosses the input and Q wires this way, on a jumper on the first vertical track between the x column and the output inverter's gate that keeps M1.b from the straps.

## Taps

Logic cells have no ties of their own. ocx_tap holds one NWell tie and one substrate tie and serves as tap and as end cap. It is placed at both ends of every row and at most 39.84 um apart (origin to origin) in between. With the ties 0.30 um wide in the middle of the tap, no Activ is then more than (39.84 - 0.30) / 2 = 19.77 um from a tie, which meets LU.a and LU.b. Every row carries its own taps, and none relies on the row above or below.
