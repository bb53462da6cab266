"""The cells that `bobtau layout` draws, one function per kind of design file."""

import klayout.db as db

from . import devices

DBU_UM = 0.001


def draw(design):
    """A new layout holding design's cell as its top cell."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(design.cell)
    if design.kind == "nfet_gr":
        devices.nfet_in_guard_ring(cell, design.size)
    else:  # design.load refuses unknown kinds; reaching here is a bug in bobtau
        raise AssertionError(f"no drawing for kind {design.kind}")
    return layout
