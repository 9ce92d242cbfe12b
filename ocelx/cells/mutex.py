"""Mutual exclusion element: a cross-coupled NAND2 pair with a metastability filter.

n1 = !(R1 & n2) and n2 = !(R2 & n1). Grant G1 is buffered from f1, which a
PMOS with its gate on n1 and its source on n2 pulls up, so f1 rises only once
n1 is low and n2 is high by more than a PMOS threshold. While n1 and n2 hang
together near mid-rail, both filter outputs stay low. G2 mirrors G1.
"""

from ocelx import sizing
from ocelx.primitives import RULES, TEMPLATE, Canvas, fitting_sites, stacks

CELL = "ocx_mutex_x1"
HIGH = TEMPLATE.pmos_wiring_track

# Tracks of the requests, the buffers' inputs and the two crossing nets. The
# crossing tracks lie one each side of the requests, so that each request
# couples alike into the NAND output that runs over it.
REQUEST_TRACK = 5
BUFFER_TRACK = 5
CROSSING_TRACKS = {"n1": 4, "n2": 6}


def crossing_gap():
    """Activ space between the two NAND islands.

    Each NAND output crosses under the other one's diffusion column on a
    GatPoly bridge, and the bridges meet their Metal1 at contacts in this gap,
    which must keep M1.b from the columns on both sides.
    """
    column_to_contact = RULES.M1_a / 2 + RULES.M1_b + RULES.Cnt_a / 2 + RULES.M1_c1
    return round(2 * (column_to_contact - RULES.Cnt_c - RULES.Cnt_a / 2), 4)


def islands(sizes):
    """Stack arguments left to right: G1's buffer, the left NAND, the right NAND and G2's buffer.

    The left island holds the NAND that makes n2 and the filter of G1, and the
    right island mirrors it, so each filter's PMOS shares its source with the
    other NAND's output.
    """
    entry = sizing.sizes_of(CELL, sizes)["length"]
    nand_nmos, nand_pmos = sizing.widths(CELL, "input", sizes)
    buffer_nmos, buffer_pmos = sizing.widths(CELL, "buffer", sizes)
    output_nmos, output_pmos = sizing.widths(CELL, "output", sizes)

    def inverter(gate, drain, nmos_width, pmos_width, role, mirrored):
        nmos, pmos = [drain, "VSS"], [drain, "VDD"]
        if mirrored:
            nmos, pmos = nmos[::-1], pmos[::-1]
        return dict(gates=[gate], nmos=nmos, pmos=pmos, nmos_width=nmos_width, pmos_width=pmos_width,
                    lengths=[entry[role]])

    left = dict(gates=["n1", "R2", "n1"], nmos=["f1", "VSS", None, "n2"], pmos=["f1", "n2", "VDD", "n2"],
                nmos_width=nand_nmos, pmos_width=nand_pmos,
                lengths=[entry["filter"], entry["input"], entry["input"]])
    right = dict(gates=["n2", "R1", "n2"], nmos=["n1", None, "VSS", "f2"], pmos=["n1", "VDD", "n1", "f2"],
                 nmos_width=nand_nmos, pmos_width=nand_pmos,
                 lengths=[entry["input"], entry["input"], entry["filter"]])
    return [
        inverter("b1", "G1", output_nmos, output_pmos, "output", False),
        inverter("f1", "b1", buffer_nmos, buffer_pmos, "buffer", False),
        left,
        right,
        inverter("f2", "b2", buffer_nmos, buffer_pmos, "buffer", True),
        inverter("b2", "G2", output_nmos, output_pmos, "output", True),
    ]


def gaps():
    return [TEMPLATE.diffusion_break] * 2 + [crossing_gap()] + [TEMPLATE.diffusion_break] * 2


def ocx_mutex_x1(sizes=None):
    parts = islands(sizes)
    canvas = Canvas(CELL, fitting_sites(1, *parts, gaps=gaps()))
    canvas.row_strip()
    output1, buffer1, left, right, buffer2, output2 = stacks(canvas, *parts, gaps=gaps())
    middle = (left.diffusion_x[-1] + right.diffusion_x[0]) / 2
    middle = round(round(middle / TEMPLATE.grid) * TEMPLATE.grid, 4)

    # Grants and the nodes between the buffers' stages
    output1.through(0)
    buffer1.through(0)
    buffer2.through(1)
    output2.through(1)
    for stage, source, net in ((output1, buffer1.diffusion_x[0], "b1"), (output2, buffer2.diffusion_x[1], "b2")):
        stage.gate_contact(0, BUFFER_TRACK)
        canvas.wire(BUFFER_TRACK, source, stage.gate_x[0], net)

    # Filter outputs to the buffers
    left.through(0)
    right.through(3)
    for stage, source, net in ((buffer1, left.diffusion_x[0], "f1"), (buffer2, right.diffusion_x[3], "f2")):
        stage.gate_contact(0, BUFFER_TRACK)
        canvas.wire(BUFFER_TRACK, source, stage.gate_x[0], net)

    # NAND outputs, each joined along the top of its own island
    left.through(3)
    right.through(0)
    for stack, columns in ((left, (1, 3)), (right, (0, 2))):
        for index in columns:
            stack.to_track("p", index, HIGH)
        canvas.wire(HIGH, stack.diffusion_x[columns[0]], stack.diffusion_x[columns[1]], stack.pmos[columns[0]])

    # Each NAND output crosses to the other island's gates under its column,
    # on a GatPoly bridge from the nearest gate to a contact in the middle
    track = CROSSING_TRACKS["n1"]
    left.gate_contact(0, track)
    left.gate_contact(2, track)
    canvas.wire(track, left.gate_x[0], left.gate_x[2], "n1")
    canvas.poly_wire(track, left.gate_x[2], middle)
    canvas.poly_contact(middle, track, "n1")
    canvas.wire(track, middle, right.diffusion_x[0], "n1")

    track = CROSSING_TRACKS["n2"]
    right.gate_contact(0, track)
    right.gate_contact(2, track)
    canvas.wire(track, right.gate_x[0], right.gate_x[2], "n2")
    canvas.poly_wire(track, middle, right.gate_x[0])
    canvas.poly_contact(middle, track, "n2")
    canvas.wire(track, left.diffusion_x[3], middle, "n2")

    # Requests, each along its island between the columns beside its gate
    for stack, net in ((left, "R2"), (right, "R1")):
        stack.gate_contact(1, REQUEST_TRACK)
        canvas.wire(REQUEST_TRACK, stack.diffusion_x[1], stack.diffusion_x[2], net)

    # The filter outputs carry labels so that benches can probe them
    canvas.label("f1")
    canvas.label("f2")

    return canvas.finish(["R1", "R2", "G1", "G2", "VDD", "VSS"])
