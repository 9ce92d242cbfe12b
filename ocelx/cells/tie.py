"""Tie cell with a constant high and a constant low output."""

from ocelx import sizing
from ocelx.primitives import TEMPLATE, Canvas, Stack, fitting_sites


def ocx_tie(sizes=None):
    # The gate is cut between the strips. HI turns on the NMOS that pulls LO
    # down, and LO turns on the PMOS that pulls HI up, so no gate sits on a rail.
    nmos_width, pmos_width = sizing.widths("ocx_tie", sizes=sizes)
    island = dict(gates=[("HI", "LO")], nmos=["VSS", "LO"], pmos=["HI", "VDD"], nmos_width=nmos_width,
                  pmos_width=pmos_width, lengths=sizing.lengths("ocx_tie", [("HI", "LO")], sizes))
    canvas = Canvas("ocx_tie", fitting_sites(3, island))
    canvas.row_strip()
    stack = Stack(canvas, **island)
    hi_track = TEMPLATE.nmos_wiring_track + 2
    lo_track = TEMPLATE.pmos_wiring_track - 2
    gate = stack.gate_x[0]

    # HI from the PMOS drain down to the lower gate part
    stack.to_track("p", 0, hi_track)
    stack.gate_contact(0, hi_track, side="n")
    canvas.wire(hi_track, stack.diffusion_x[0], gate, "HI")

    # LO from the NMOS drain up to the upper gate part
    stack.to_track("n", 1, lo_track)
    stack.gate_contact(0, lo_track, side="p")
    canvas.wire(lo_track, gate, stack.diffusion_x[1], "LO")

    return canvas.finish(["HI", "LO", "VDD", "VSS"])
