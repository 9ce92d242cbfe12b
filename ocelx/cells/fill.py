"""Fill cells: the row strip alone, for gaps in a placed row."""

from ocelx.primitives import Canvas


def fill(sites):
    canvas = Canvas(f"ocx_fill_x{sites}", sites)
    canvas.row_strip()
    return canvas.finish(["VDD", "VSS"])


def ocx_fill_x1():
    return fill(1)


def ocx_fill_x2():
    return fill(2)
