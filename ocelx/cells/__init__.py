"""Cell generators by name."""

from ocelx.cells import celement, inv, tap

CELLS = {
    "ocx_inv_x1": inv.ocx_inv_x1,
    "ocx_tap": tap.ocx_tap,
    "ocx_c2_x1": celement.ocx_c2_x1,
}

# LEF classes other than CORE
CLASSES = {"ocx_tap": "CORE WELLTAP"}
