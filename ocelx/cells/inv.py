"""Inverters."""

from ocelx.primitives import TEMPLATE, Canvas, Stack


def ocx_inv_x1():
    canvas = Canvas("ocx_inv_x1", 3)
    canvas.row_strip()
    stack = Stack(canvas, gates=["A"], nmos=["VSS", "Y"], pmos=["VDD", "Y"])

    # Output
    stack.through(1)

    # Input pin, reaching back to the previous Metal2 track
    gate = stack.gate_x[0]
    stack.gate_contact(0, 6)
    canvas.wire(6, gate - TEMPLATE.site_width, gate, "A")

    return canvas.finish(["A", "Y", "VDD", "VSS"])
