"""The cells that `bobtau layout` draws, one function per kind of design file."""

import klayout.db as db

from . import devices

DBU_UM = 0.001


def draw(design):
    """A new layout holding design's cell as its top cell."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(design.cell)
    drawings = {"nfet_gr": devices.nfet_in_guard_ring, "res_xhp": devices.res_in_guard_ring, "mim": devices.mim_cell}
    drawings[design.kind](cell, design.size)
    return layout
