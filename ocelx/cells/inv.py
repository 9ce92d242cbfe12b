"""Inverters."""

from ocelx import sizing
from ocelx.primitives import TEMPLATE, Canvas, Stack, fitting_sites


def ocx_inv_x1(sizes=None):
    nmos_width, pmos_width = sizing.widths("ocx_inv_x1", sizes=sizes)
    island = dict(gates=["A"], nmos=["VSS", "Y"], pmos=["VDD", "Y"], nmos_width=nmos_width, pmos_width=pmos_width,
                  lengths=sizing.lengths("ocx_inv_x1", ["A"], sizes))
    canvas = Canvas("ocx_inv_x1", fitting_sites(3, island))
    canvas.row_strip()
    stack = Stack(canvas, **island)

    # Output
    stack.through(1)

    # Input pin, reaching back to the previous Metal2 track
    gate = stack.gate_x[0]
    stack.gate_contact(0, 6)
    canvas.wire(6, gate - TEMPLATE.site_width, gate, "A")

    return canvas.finish(["A", "Y", "VDD", "VSS"])
