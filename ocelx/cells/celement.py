"""Muller C-elements with conditional feedback from Q.

The storage node x is pulled by the mirror network of the majority
function, x = !(A.B + Q.(A + B)), and Q = !x. The feedback devices are in
series with the inputs, so they never fight the stack.
"""

from ocelx import sizing
from ocelx.primitives import TEMPLATE, Canvas, Stack, fitting_sites, stacks

CORE = dict(gates=["B", "A", "Q", "A", "B", "x"])


def wire_c_element(canvas, stack):
    """Pair nodes, inputs and output of a stack B A Q A B x, named by its gates."""
    low = TEMPLATE.nmos_wiring_track
    high = TEMPLATE.pmos_wiring_track

    # Parallel pair nodes
    for index in (0, 2):
        stack.to_track("n", index, low)
        stack.to_track("p", index, high)
    canvas.wire(low, stack.diffusion_x[0], stack.diffusion_x[2], stack.nmos[0])
    canvas.wire(high, stack.diffusion_x[0], stack.diffusion_x[2], stack.pmos[0])

    # Inputs
    for first, second, track in ((1, 3, low + 2), (0, 4, low + 3)):
        stack.gate_contact(first, track)
        stack.gate_contact(second, track)
        canvas.wire(track, stack.gate_x[first], stack.gate_x[second], stack.gates[first])

    # Output and its feedback gate
    stack.through(6)
    stack.gate_contact(2, low + 4)
    canvas.wire(low + 4, stack.gate_x[2], stack.diffusion_x[6], stack.gates[2])


def core(cell, sizes, top):
    """Stack arguments of B2 A2 Q A1 B1 driving x, then the output inverter, with x's pull-down at top."""
    nmos_width, pmos_width = sizing.widths(cell, sizes=sizes)
    return dict(CORE, nmos=["n1", "VSS", "n1", top, None, "VSS", "Q"], pmos=["p1", "VDD", "p1", "x", None, "VDD", "Q"],
                nmos_width=nmos_width, pmos_width=pmos_width, lengths=sizing.lengths(cell, CORE["gates"], sizes))


def ocx_c2_x1(sizes=None):
    island = core("ocx_c2_x1", sizes, "x")
    canvas = Canvas("ocx_c2_x1", fitting_sites(12, island, on_track=3))
    canvas.row_strip()
    stack = Stack(canvas, on_track=3, **island)
    wire_c_element(canvas, stack)
    low = TEMPLATE.nmos_wiring_track
    high = TEMPLATE.pmos_wiring_track

    # Storage node to the output inverter. The inputs and Q cross x in
    # Metal1, so x itself goes over them on one Metal2 jumper.
    stack.to_track("n", 3, low + 1)
    stack.to_track("p", 3, high - 1)
    canvas.jumper(stack.diffusion_x[3], low + 1, high - 1, "x")
    stack.gate_contact(5, low + 1)
    canvas.wire(low + 1, stack.diffusion_x[3], stack.gate_x[5], "x")

    return canvas.finish(["A", "B", "Q", "VDD", "VSS"])


def ocx_c2r_x1(sizes=None):
    # The reset pair sits on its own diffusion left of the C-element. Its NMOS
    # joins x to y, the top of the pull-down network, and its PMOS pulls x up
    # while RN is low.
    nmos_width, pmos_width = sizing.widths("ocx_c2r_x1", "reset_", sizes)
    islands = (
        dict(gates=["RN"], nmos=["x", "y"], pmos=["x", "VDD"], nmos_width=nmos_width, pmos_width=pmos_width,
             lengths=sizing.lengths("ocx_c2r_x1", ["RN"], sizes)),
        core("ocx_c2r_x1", sizes, "y"),
    )
    canvas = Canvas("ocx_c2r_x1", fitting_sites(14, *islands))
    canvas.row_strip()
    reset, stack = stacks(canvas, *islands)
    wire_c_element(canvas, stack)
    low = TEMPLATE.nmos_wiring_track
    high = TEMPLATE.pmos_wiring_track

    # Network top to the reset NMOS, under the inputs
    stack.to_track("n", 3, low + 1)
    reset.to_track("n", 1, low + 1)
    canvas.wire(low + 1, reset.diffusion_x[1], stack.diffusion_x[3], "y")

    # Storage node over the inputs to the output inverter. x leaves the
    # C-element only on the PMOS side, so no Metal2 is needed here.
    reset.through(0)
    stack.to_track("p", 3, high - 1)
    stack.gate_contact(5, high - 1)
    canvas.wire(high - 1, reset.diffusion_x[0], stack.gate_x[5], "x")

    # Reset input
    reset.gate_contact(0, high - 2)
    canvas.wire(high - 2, reset.gate_x[0], stack.diffusion_x[0], reset.gates[0])

    return canvas.finish(["A", "B", "RN", "Q", "VDD", "VSS"])
