"""Drawing primitives: the row strip, hv transistor stacks, ties and wiring.

A Canvas is one cell on the row template. Cells place a Stack of shared-
diffusion gates, connect its contacts with straps, wires on the template's
tracks and Metal2 jumpers, and finish with pins. Every size below is a rule
from the table or a template number.
"""

import math

import gdstk

from ocelx import rules as rule_table
from ocelx import template as row_template

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}
METALS = ("Metal1", "Metal2")

RULES = rule_table.load()
TEMPLATE = row_template.derive(RULES)


class DrawingError(ValueError):
    pass


def on_grid(value):
    steps = value / TEMPLATE.grid
    if abs(steps - round(steps)) > 1e-6:
        raise DrawingError(f"{value} um is off the {TEMPLATE.grid} um grid")
    return round(round(steps) * TEMPLATE.grid, 4)


class Canvas:
    """One cell of a whole number of sites, with its shapes tagged by net."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = TEMPLATE.width(sites)
        self.height = TEMPLATE.row_height
        self.cell = gdstk.Cell(name)
        self.metal = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((on_grid(x0), on_grid(x1)))
        y0, y1 = sorted((on_grid(y0), on_grid(y1)))
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
        if layer in METALS:
            self.metal.append((layer, (x0, y0, x1, y1), net))

    def track_y(self, track):
        return TEMPLATE.track_y(track)

    # Row strip
    def row_strip(self, psd_holes=()):
        half_rail = TEMPLATE.rail_width / 2
        self.box("ThickGateOx", 0, 0, self.width, self.height)
        self.box("NWell", 0, TEMPLATE.nwell_edge, self.width, self.height)
        strip = gdstk.rectangle((0, TEMPLATE.psd_edge), (self.width, self.height))
        holes = [gdstk.rectangle(*hole) for hole in psd_holes]
        layer_number, datatype = LAYERS["pSD"]
        for polygon in gdstk.boolean(strip, holes, "not", layer=layer_number, datatype=datatype):
            self.cell.add(polygon)
        self.box("Metal1", 0, -half_rail, self.width, half_rail, net="VSS")
        self.box("Metal1", 0, self.height - half_rail, self.width, self.height + half_rail, net="VDD")
        self.box("prBoundary", 0, 0, self.width, self.height)

    # Wiring
    def contact_pad(self, x, y, net):
        """Cont with Metal1 end caps left and right, so straps may leave up or down."""
        half = RULES.Cnt_a / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - RULES.M1_c1, y - half, x + half + RULES.M1_c1, y + half, net)

    def poly_contact(self, x, track, net):
        y = self.track_y(track)
        half = RULES.Cnt_a / 2
        self.box("GatPoly", x - half - RULES.Cnt_d, y - half - RULES.Cnt_d,
                 x + half + RULES.Cnt_d, y + half + RULES.Cnt_d)
        self.contact_pad(x, y, net)

    def wire(self, track, x_from, x_to, net):
        """Metal1 along a track, reaching past both end columns by a contact end cap."""
        y = self.track_y(track)
        reach = RULES.Cnt_a / 2 + RULES.M1_c1
        self.box("Metal1", min(x_from, x_to) - reach, y - RULES.M1_a / 2,
                 max(x_from, x_to) + reach, y + RULES.M1_a / 2, net)

    def strap(self, x, y_from, y_to, net):
        half = RULES.M1_a / 2
        self.box("Metal1", x - half, min(y_from, y_to), x + half, max(y_from, y_to), net)

    def via1(self, x, y, net):
        half = RULES.V1_a / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - RULES.V1_c1, y - half - RULES.V1_c,
                 x + half + RULES.V1_c1, y + half + RULES.V1_c, net)

    def poly_wire(self, track, x_from, x_to):
        """GatPoly along a track between strips, as tall as a gate contact's pad."""
        y = self.track_y(track)
        half = RULES.Cnt_a / 2 + RULES.Cnt_d
        self.box("GatPoly", min(x_from, x_to) - half, y - half, max(x_from, x_to) + half, y + half)

    def jumper(self, x, track_from, track_to, net):
        """Vertical Metal2 between two tracks, with a Via1 at each end."""
        y_low, y_high = sorted((self.track_y(track_from), self.track_y(track_to)))
        half = RULES.V1_a / 2
        self.via1(x, y_low, net)
        self.via1(x, y_high, net)
        self.box("Metal2", x - half - RULES.M2_c, y_low - half - RULES.M2_c1,
                 x + half + RULES.M2_c, y_high + half + RULES.M2_c1, net)

    # Ties
    def tie(self, kind, x):
        """An ntap1 (kind "n", to VDD) or ptap1 (kind "p", to VSS) centred at x."""
        band = TEMPLATE.ntap_band if kind == "n" else TEMPLATE.ptap_band
        net = "VDD" if kind == "n" else "VSS"
        half = TEMPLATE.min_width / 2
        self.box("Activ", x - half, band[0], x + half, band[1])
        heights = contact_column(band[0], band[1])
        for y in heights:
            self.contact_pad(x, y, net)
        if kind == "p":
            self.strap(x, max(heights) + RULES.Cnt_a / 2, 0, net)
            grow = max(RULES.pSD_c1, RULES.Cnt_g2 - RULES.Cnt_c)
            self.box("pSD", x - half - grow, band[0] - grow, x + half + grow, band[1] + grow)
            return None
        self.strap(x, min(heights) - RULES.Cnt_a / 2, self.height, net)
        grow = max(RULES.pSD_d1, RULES.Cnt_g1 - RULES.Cnt_c)
        return ((x - half - grow, band[0] - grow), (x + half + grow, band[1] + grow))

    # Labels and pins
    def label(self, net):
        """Label an inner net on its largest Metal1 shape, so that a bench can probe it by name."""
        shapes = [(layer, box) for layer, box, shape_net in self.metal if shape_net == net]
        if not shapes:
            raise DrawingError(f"{self.name}: net {net} has no metal to label")
        layer, (x0, y0, x1, y1) = label_shape(net, shapes, self.width)
        layer_number, datatype = LAYERS[layer + ".text"]
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer_number, texttype=datatype))

    def finish(self, pins):
        """Copy each pin net's metal to the pin layer and label it once."""
        for net in pins:
            shapes = [(layer, box) for layer, box, shape_net in self.metal if shape_net == net]
            if not shapes:
                raise DrawingError(f"{self.name}: pin {net} has no metal")
            for layer, (x0, y0, x1, y1) in shapes:
                self.box(layer + ".pin", x0, y0, x1, y1)
            layer, (x0, y0, x1, y1) = label_shape(net, shapes, self.width)
            if net in ("VDD", "VSS"):
                point = (self.width / 2, self.height if net == "VDD" else 0)
            else:
                point = ((x0 + x1) / 2, (y0 + y1) / 2)
            layer_number, datatype = LAYERS[layer + ".text"]
            self.cell.add(gdstk.Label(net, point, layer=layer_number, texttype=datatype))
        return self.cell


def label_shape(net, shapes, width):
    """The net's largest Metal1 shape, where its label goes."""
    metal1 = [shape for shape in shapes if shape[0] == "Metal1"] or shapes
    return max(metal1, key=lambda shape: (shape[1][2] - shape[1][0]) * (shape[1][3] - shape[1][1]))


def contact_column(low, high):
    """Centres of as many Cont as fit between low and high with Activ enclosure."""
    room = high - low - 2 * RULES.Cnt_c
    count = math.floor(round((room + RULES.Cnt_b) / (RULES.Cnt_a + RULES.Cnt_b), 6))
    if count < 1:
        raise DrawingError(f"no Cont fits between {low} and {high}")
    span = count * RULES.Cnt_a + (count - 1) * RULES.Cnt_b
    first = on_grid(round((low + high) / 2 - span / 2 + RULES.Cnt_a / 2, 4))
    return [round(first + index * (RULES.Cnt_a + RULES.Cnt_b), 4) for index in range(count)]


def centred_left(canvas, length):
    """Left end of a length centred in the cell, rounded down to the grid."""
    return math.floor(round((canvas.width - length) / 2 / TEMPLATE.grid, 6)) * TEMPLATE.grid


def stack_offsets(gates, nmos, pmos, lengths=None):
    """Gate and diffusion column centres from a stack's left end, and its length."""
    lengths = lengths or [TEMPLATE.gate_length] * len(gates)
    spaces = [
        TEMPLATE.contacted_gate_space if (nmos[index] or pmos[index]) else TEMPLATE.plain_gate_space
        for index in range(1, len(gates))
    ]
    total = 2 * TEMPLATE.end_extension + sum(lengths) + sum(spaces)

    gate_x, diffusion_x = [], [RULES.Cnt_c + RULES.Cnt_a / 2]
    edge = TEMPLATE.end_extension
    for index in range(len(gates)):
        gate_x.append(edge + lengths[index] / 2)
        edge += lengths[index]
        if index < len(spaces):
            diffusion_x.append(edge + spaces[index] / 2)
            edge += spaces[index]
    diffusion_x.append(total - RULES.Cnt_c - RULES.Cnt_a / 2)
    return gate_x, diffusion_x, round(total, 4)


class Stack:
    """A row of hv gates over one NMOS and one PMOS diffusion strip.

    gates names the net of each gate, left to right, or a pair (NMOS net,
    PMOS net) for a gate that is cut between the strips. nmos and pmos name
    the net of each diffusion, one more than the gates; None is an internal
    node of a series pair, which gets no contact. lengths gives each gate's
    length, and the two widths hold for the whole of each strip.
    """

    def __init__(self, canvas, gates, nmos, pmos, nmos_width=None, pmos_width=None, left=None, lengths=None):
        if not (len(nmos) == len(pmos) == len(gates) + 1):
            raise DrawingError(f"{canvas.name}: a stack needs one more diffusion than gates")
        self.lengths = list(lengths or [TEMPLATE.gate_length] * len(gates))
        if len(self.lengths) != len(gates):
            raise DrawingError(f"{canvas.name}: a stack needs one length for each gate")
        if None in (nmos[0], nmos[-1], pmos[0], pmos[-1]):
            raise DrawingError(f"{canvas.name}: the end diffusions need contacts")
        self.canvas = canvas
        self.gates, self.nmos, self.pmos = gates, nmos, pmos
        self.nmos_width = nmos_width or TEMPLATE.min_width
        self.pmos_width = pmos_width or TEMPLATE.min_width
        self.nmos_y = (TEMPLATE.nmos_band[0], round(TEMPLATE.nmos_band[0] + self.nmos_width, 4))
        self.pmos_y = (round(TEMPLATE.pmos_band[1] - self.pmos_width, 4), TEMPLATE.pmos_band[1])
        if self.nmos_y[1] > TEMPLATE.nmos_band[1] or self.pmos_y[0] < TEMPLATE.pmos_band[0]:
            raise DrawingError(f"{canvas.name}: device wider than its band")
        self.place(left)
        self.draw()

    def place(self, left):
        """Centre the stack, or put it at left."""
        gates, diffusions, total = stack_offsets(self.gates, self.nmos, self.pmos, self.lengths)
        lowest = TEMPLATE.side_margin
        highest = self.canvas.width - TEMPLATE.side_margin - total
        if left is None:
            left = centred_left(self.canvas, total)
        if not lowest - 1e-9 <= left <= highest + 1e-9:
            raise DrawingError(f"{self.canvas.name}: stack of {total:.3f} um does not fit")
        left = on_grid(round(left, 4))

        self.activ_x = (left, round(left + total, 4))
        self.gate_x = [round(left + x, 4) for x in gates]
        self.diffusion_x = [round(left + x, 4) for x in diffusions]

    def draw(self):
        canvas = self.canvas
        canvas.box("Activ", self.activ_x[0], self.nmos_y[0], self.activ_x[1], self.nmos_y[1])
        canvas.box("Activ", self.activ_x[0], self.pmos_y[0], self.activ_x[1], self.pmos_y[1])

        # Gates, whole or cut between the strips
        self.poly = {}
        for index, (x, net) in enumerate(zip(self.gate_x, self.gates)):
            bottom = self.nmos_y[0] - RULES.Gat_c
            top = self.pmos_y[1] + RULES.Gat_c
            if isinstance(net, tuple):
                self.poly[index, "n"] = (bottom, self.nmos_y[1] + RULES.Gat_c)
                self.poly[index, "p"] = (self.pmos_y[0] - RULES.Gat_c, top)
            else:
                self.poly[index, None] = (bottom, top)
        for (index, _), (bottom, top) in self.poly.items():
            self.draw_gate(index, bottom, top)

        self.contacts = {}
        for side, nets, band in (("n", self.nmos, self.nmos_y), ("p", self.pmos, self.pmos_y)):
            heights = contact_column(*self.contact_band(side, band))
            for index, net in enumerate(nets):
                if net is None:
                    continue
                x = self.diffusion_x[index]
                for y in heights:
                    canvas.contact_pad(x, y, net)
                low = min(heights) - RULES.Cnt_a / 2
                high = max(heights) + RULES.Cnt_a / 2
                canvas.strap(x, low, high, net)
                self.contacts[side, index] = (low, high)
                if net == "VSS":
                    canvas.strap(x, 0, high, net)
                elif net == "VDD":
                    canvas.strap(x, low, canvas.height, net)

    def contact_band(self, side, band):
        """The part of a strip whose contacts keep M1.b from the wiring track beside it.

        A wide strip reaches under that track, so its contacts stay on the rail side.
        """
        if side == "n":
            wire = self.canvas.track_y(TEMPLATE.nmos_wiring_track) - RULES.M1_a / 2
            return band[0], min(band[1], round(wire - RULES.M1_b + RULES.Cnt_c, 4))
        wire = self.canvas.track_y(TEMPLATE.pmos_wiring_track) + RULES.M1_a / 2
        return max(band[0], round(wire + RULES.M1_b - RULES.Cnt_c, 4)), band[1]

    def draw_gate(self, index, bottom, top):
        half = self.lengths[index] / 2
        x = self.gate_x[index]
        self.canvas.box("GatPoly", x - half, bottom, x + half, top)

    # Connections
    def to_track(self, side, index, track):
        """Strap a diffusion contact to a track."""
        net = (self.nmos if side == "n" else self.pmos)[index]
        low, high = self.contacts[side, index]
        y = self.canvas.track_y(track)
        self.canvas.strap(self.diffusion_x[index], min(low, y - RULES.M1_a / 2),
                          max(high, y + RULES.M1_a / 2), net)

    def through(self, index):
        """Strap the NMOS and PMOS contacts of one diffusion column together."""
        net = self.nmos[index]
        if self.pmos[index] != net:
            raise DrawingError(f"{self.canvas.name}: column {index} joins {net} to {self.pmos[index]}")
        self.canvas.strap(self.diffusion_x[index], self.contacts["n", index][0],
                          self.contacts["p", index][1], net)

    def gate_contact(self, index, track, side=None):
        """Contact a gate on a track. A cut gate names the side whose part is contacted."""
        x = self.gate_x[index]
        y = self.canvas.track_y(track)
        clearance = RULES.Cnt_e + RULES.Cnt_a / 2
        if y - clearance < self.nmos_y[1] - 1e-9 or y + clearance > self.pmos_y[0] + 1e-9:
            raise DrawingError(f"{self.canvas.name}: gate contact on track {track} breaks Cnt.e")
        cut = isinstance(self.gates[index], tuple)
        if cut != (side is not None):
            raise DrawingError(f"{self.canvas.name}: gate {index} needs a side only where it is cut")
        if not cut:
            self.canvas.poly_contact(x, track, self.gates[index])
            return

        # Stretch the contacted part of a cut gate to its contact
        pad = RULES.Cnt_a / 2 + RULES.Cnt_d
        bottom, top = self.poly[index, side]
        bottom, top = min(bottom, y - pad), max(top, y + pad)
        other = self.poly[index, "p" if side == "n" else "n"]
        space = other[0] - top if side == "n" else bottom - other[1]
        if space < RULES.Gat_b - 1e-9:
            raise DrawingError(f"{self.canvas.name}: the parts of gate {index} break Gat.b")
        self.poly[index, side] = (bottom, top)
        self.draw_gate(index, bottom, top)
        self.canvas.poly_contact(x, track, self.gates[index][0 if side == "n" else 1])


def island_gaps(islands, gaps):
    """Activ space after each island but the last, a diffusion break unless gaps gives another."""
    gaps = list(gaps) if gaps is not None else [TEMPLATE.diffusion_break] * (len(islands) - 1)
    if len(gaps) != len(islands) - 1:
        raise DrawingError(f"{len(islands)} islands need {len(islands) - 1} gaps, not {len(gaps)}")
    if min(gaps, default=TEMPLATE.diffusion_break) < TEMPLATE.diffusion_break - 1e-9:
        raise DrawingError(f"a gap between islands is under the diffusion break ({TEMPLATE.diffusion_break})")
    return gaps


def fitting_sites(least, *islands, gaps=None):
    """Sites of a cell that holds the islands side by side, and never fewer than least."""
    offsets = [stack_offsets(island["gates"], island["nmos"], island["pmos"], island.get("lengths"))
               for island in islands]
    total = sum(span for _, _, span in offsets) + sum(island_gaps(islands, gaps))
    return max(least, math.ceil(round((total + 2 * TEMPLATE.side_margin) / TEMPLATE.site_width, 6)))


def stacks(canvas, *islands, gaps=None):
    """Stacks side by side on separate diffusion, centred in the cell.

    Each island is a dict of Stack arguments. A break is needed where no
    single diffusion order serves both networks, and gaps may widen it.
    """
    spans = [stack_offsets(island["gates"], island["nmos"], island["pmos"], island.get("lengths"))[2]
             for island in islands]
    gaps = island_gaps(islands, gaps)
    left = centred_left(canvas, sum(spans) + sum(gaps))
    placed = []
    for island, length, gap in zip(islands, spans, [*gaps, 0]):
        placed.append(Stack(canvas, left=round(left, 4), **island))
        left += length + gap
    return placed
