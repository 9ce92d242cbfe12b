"""Buffers."""

from ocelx import sizing
from ocelx.primitives import TEMPLATE, Canvas, fitting_sites, stacks


def ocx_buf_x2(sizes=None):
    # The input stage is the size of ocx_inv_x1, so A loads and leaks like one
    # x1 input. The output stage sits on strips of its own for drive x2.
    islands = []
    for role, gate, drain in (("input", "A", "x"), ("output", "x", "Y")):
        nmos_width, pmos_width = sizing.widths("ocx_buf_x2", role, sizes)
        islands.append(dict(gates=[gate], nmos=["VSS", drain], pmos=["VDD", drain], nmos_width=nmos_width,
                            pmos_width=pmos_width, lengths=sizing.lengths("ocx_buf_x2", [gate], sizes)))
    canvas = Canvas("ocx_buf_x2", fitting_sites(1, *islands))
    canvas.row_strip()
    first, second = stacks(canvas, *islands)
    middle = (TEMPLATE.nmos_wiring_track + TEMPLATE.pmos_wiring_track) // 2

    # Input pin, reaching back to the previous Metal2 track
    gate = first.gate_x[0]
    first.gate_contact(0, middle + 1)
    canvas.wire(middle + 1, gate - TEMPLATE.site_width, gate, "A")

    # Internal node to the output stage
    first.through(1)
    second.gate_contact(0, middle)
    canvas.wire(middle, first.diffusion_x[1], second.gate_x[0], "x")

    # Output
    second.through(1)

    return canvas.finish(["A", "Y", "VDD", "VSS"])
