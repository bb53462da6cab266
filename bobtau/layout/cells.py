import klayout.db as db

from . import arrays, devices, layers, route
from . import ring as ring_layout

DBU_UM = 0.001
GAP_NM = 2000
MARGIN_NM = 2000


def draw(design):
    """A new layout holding design's cell as its top cell."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(design.cell)
    single = {"nfet_gr": (devices.nfet_in_guard_ring, "nfet"), "pfet_nw": (devices.pfet_in_nwell, "pfet"),
              "res_xhp": (devices.res_in_guard_ring, "res"), "mim": (devices.mim_cell, "mim")}
    if design.kind == "ring":
        ring_layout.ring_cell(cell, design)
    elif design.kind == "cs_stage":
        cs_stage(cell, design.sizes)
    else:
        drawing, section = single[design.kind]
        drawing(cell, design.sizes[section])
    return layout


def draw_arrays(ring, res_cell, mim_cell):
    """{cell: layout} of the ring's resistor and MiM arrays; ArrayError where they can't be common-centroid."""
    drawn = {}
    for name, drawing, sizes in ((res_cell, arrays.res_array, [stage.res for stage in ring.stages]),
                                 (mim_cell, arrays.mim_array, [stage.mim for stage in ring.stages])):
        layout = db.Layout()
        layout.dbu = DBU_UM
        drawing(layout.create_cell(name), sizes)
        drawn[name] = layout
    return drawn


def place(cell, drawing, size, corner):
    """Draw a primitive with the lower left corner of its extent at corner; returns its terminals and extent."""
    layout = cell.layout()
    scratch = layout.create_cell(f"{cell.name}_scratch")
    terminals = drawing(scratch, size)
    extent = scratch.bbox()
    shift = db.Trans(corner[0] - extent.left, corner[1] - extent.bottom)
    for index in layout.layer_indexes():
        cell.shapes(index).insert(scratch.shapes(index), shift)
    layout.delete_cell(scratch.cell_index())
    moved = devices.Terminals()
    for net, shapes in terminals.shapes.items():
        for layer, box in shapes:
            moved.add(net, layer, box.transformed(shift))
    return moved, extent.transformed(shift)


def cs_stage(cell, sizes):
    """One common-source stage: the nfet and the load resistor each in a p-tap ring, the MiM from OUT to VSS.

    Every connection between the devices is drawn by the router. Ports IN OUT VDD VSS on met1."""
    transistor, left = place(cell, devices.nfet_guarded, sizes["nfet"], (0, 0))
    resistor, middle = place(cell, devices.res_guarded, sizes["res"], (left.right + GAP_NM, 0))
    capacitor, right = place(cell, devices.mim, sizes["mim"], (middle.right + GAP_NM, 0))

    nets = {
        "OUT": [(layers.MET1, transistor.first("D")), (layers.MET1, resistor.first("B")), (layers.MET2, capacitor.first("TOP", layers.MET2))],
        "VSS": [(layers.MET1, transistor.first("S")), (layers.MET1, resistor.first("SUB")), (layers.MET2, capacitor.first("BOT", layers.MET2))],
    }
    obstructions = [(layers.MET1, transistor.first("G")), (layers.MET1, resistor.first("A"))]
    area = (left + middle + right).enlarged(MARGIN_NM, MARGIN_NM)
    route.route(cell, nets, obstructions, area)

    for net, box in (("IN", transistor.first("G")), ("OUT", transistor.first("D")), ("VDD", resistor.first("A")), ("VSS", transistor.first("S"))):
        devices.label(cell, layers.MET1, box, net)
    devices.rect(cell, layers.PR_BOUNDARY, cell.bbox())
