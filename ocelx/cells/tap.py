"""Well and substrate tie, also used as the row end cap."""

from ocelx.primitives import TEMPLATE, Canvas


def ocx_tap():
    canvas = Canvas("ocx_tap", TEMPLATE.tap_sites)
    middle = canvas.width / 2
    hole = canvas.tie("n", middle)
    canvas.tie("p", middle)
    canvas.row_strip(psd_holes=[hole])
    return canvas.finish(["VDD", "VSS"])
