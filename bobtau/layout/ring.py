import klayout.db as db

from . import LayoutError, arrays, devices, layers, route
from .devices import GRID_NM

# routing channels between the blocks, and the rails
CHANNEL_NM = 4600
EDGE_NM = 1840
RAIL_NM = 600
ARRAY_GAP_NM = 2000

# only the drawing's own metal and devices are copied from a block; its labels, pins and boundary go
SKIPPED = {layers.PR_BOUNDARY, *layers.LABEL_OF.values(), *layers.PIN_OF.values()}
ROUTED = (layers.MET1, layers.MET2)


class RingLayoutError(LayoutError):
    """The ring can't be drawn; one line."""


def _block(cell, drawing):
    """drawing(scratch) into a new cell of cell's layout; returns the scratch cell and what drawing returned."""
    scratch = cell.layout().create_cell(f"{cell.name}_block")
    return scratch, drawing(scratch)


def _copy(cell, scratch, corner):
    """Copy scratch's shapes, labels, pins and boundary left out, with its lower left at corner; returns the shift."""
    layout = cell.layout()
    extent = scratch.bbox()
    shift = db.Trans(corner[0] - extent.left, corner[1] - extent.bottom)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in SKIPPED:
            continue
        cell.shapes(index).insert(scratch.shapes(index), shift)
    layout.delete_cell(scratch.cell_index())
    return shift


def _moved(terminals, shift):
    moved = devices.Terminals()
    for net, shapes in terminals.shapes.items():
        for layer, box in shapes:
            moved.add(net, layer, box.transformed(shift))
    return moved


# the ring's pfets and nfets, each with its nets (drain, gate, source) in the schematic's names
def _pfets(ring):
    parts = ring.periphery
    enable, start, buffer = parts["enable"], parts["start"], parts["buffer"]
    n = len(ring.stages)
    return ([(f"XMH{k}", (f"r{k}", "ENB", "VDD"), enable["header"]) for k in range(1, n + 1)]
            + [("XMEP", ("ENB", "EN", "VDD"), enable["inverter"]["pfet"]),
               *((f"XMS{k}", (f"n{k}", "EN", "VDD"), start["pull_up"]) for k in range(2, n, 2)),
               ("XMB1P", ("b1", "n2", "VDD"), buffer["first"]["pfet"]),
               ("XMB2PA", ("b2", "b1", "VDD"), buffer["gate"]["pfet"]),
               ("XMB2PB", ("b2", "EN", "VDD"), buffer["gate"]["pfet"]),
               ("XMB3P", ("OUT", "b2", "VDD"), buffer["last"]["pfet"])])


def _nfets(ring):
    parts = ring.periphery
    enable, start, buffer = parts["enable"], parts["start"], parts["buffer"]
    n = len(ring.stages)
    return ([(f"XM{k}", (f"n{k}", f"n{n if k == 1 else k - 1}", "VSS"), stage.nfet) for k, stage in enumerate(ring.stages, 1)]
            + [("XMS1", ("n1", "ENB", "VSS"), start["pull_down"]),
               ("XMEN", ("ENB", "EN", "VSS"), enable["inverter"]["nfet"]),
               ("XMB1N", ("b1", "n2", "VSS"), buffer["first"]["nfet"]),
               ("XMB2NA", ("b2", "b1", "x2"), buffer["gate"]["nfet"]),
               ("XMB2NB", ("x2", "EN", "VSS"), buffer["gate"]["nfet"]),
               ("XMB3N", ("OUT", "b2", "VSS"), buffer["last"]["nfet"])])


def net_order(stages):
    """Nets in routing order: the ring nodes first (n2, which the buffer taps, before the rest),
    the enable and buffer nets, the header rails, the supply rails last."""
    nodes = [f"n{k}" for k in range(1, stages + 1)]
    return (nodes[1], nodes[0], *nodes[2:], "ENB", "EN", "b1", "b2", "x2", "OUT", *(f"r{k}" for k in range(1, stages + 1)), "VSS", "VDD")


def _strip_window(m_cell, m_drawn):
    """x range, in the MiM array's own coordinates, of a met2 pad centre that joins the array's VSS
    strip and keeps its spacing from the stage column west of it and from the units east of it.

    The strip lies between the two, so only about a quarter of the router's pitch is left, and
    the array is placed to put a track there (see _west_to_track)."""
    _, strip = m_drawn.ports["VSS"]
    columns = [box.right for name, (layer, box) in m_drawn.ports.items() if name != "VSS" and box.right <= strip.left]
    units = devices.bbox_of(m_cell, [layers.CAPM])
    low = max([strip.left - route.HALF_NM + 1] + [right + route.SPACE_NM + route.HALF_NM for right in columns])
    high = min(strip.right + route.HALF_NM - 1, units.left - route.SPACE_NM - route.HALF_NM)
    if low > high:
        raise RingLayoutError(f"the MiM array's VSS strip leaves no room for a pad between {low} and {high} nm")
    return low, high


def _west_to_track(low, high, x0):
    """The least westward shift, on the 5 nm grid, that brings a track of origin x0 into [low, high]."""
    track = x0 + (high - x0) // route.PITCH_NM * route.PITCH_NM
    shift = max(0, low - track)
    return -(-shift // GRID_NM) * GRID_NM


def ring_cell(cell, ring):
    """The whole ring of section 5.1, from the top: the VDD rail, the pfets in one n-well, a
    channel, the resistor array beside the MiM array, a channel, the nfets in one p-tap guard
    ring, the VSS rail. Every connection is drawn by the router. Ports VDD VSS EN OUT on metal
    at the cell's edge. Returns {"routed": {net: shapes}, "devices": {instance: terminals}}, the
    instances named as in the schematic. Raises RingLayoutError where the ring file has no
    periphery, and ArrayError or RouteError where the arrays or the routing can't be drawn."""
    if not ring.periphery:
        raise RingLayoutError("the ring file has no enable, start and buffer, so there is no ring circuit to draw")
    pfets, nfets = _pfets(ring), _nfets(ring)
    pins = {}

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    # blocks, drawn apart and then placed
    p_cell, (p_terms, vdd_bar) = _block(cell, lambda scratch: devices.pfet_row(scratch, [size for _, _, size in pfets]))
    n_cell, (n_terms, vss_bar) = _block(cell, lambda scratch: devices.nfet_row(scratch, [size for _, _, size in nfets],
                                                                               [nets[2] == "VSS" for _, nets, _ in nfets]))
    r_cell, r_drawn = _block(cell, lambda scratch: arrays.res_array(scratch, [stage.res for stage in ring.stages]))
    m_cell, m_drawn = _block(cell, lambda scratch: arrays.mim_array(scratch, [stage.mim for stage in ring.stages]))
    extents = {name: block.bbox() for name, block in (("p", p_cell), ("n", n_cell), ("r", r_cell), ("m", m_cell))}
    arrays_w = extents["r"].width() + ARRAY_GAP_NM + extents["m"].width()
    arrays_h = max(extents["r"].height(), extents["m"].height())
    width = max(extents["p"].width(), extents["n"].width(), arrays_w) + 2 * EDGE_NM

    y = RAIL_NM + CHANNEL_NM
    n_shift = _copy(cell, n_cell, ((width - extents["n"].width()) // 2 // 5 * 5, y))
    y += extents["n"].height() + CHANNEL_NM
    left = (width - arrays_w) // 2 // 5 * 5
    # the resistor array's heads on the router's tracks
    x0, _ = route.track_origin(db.Box(0, 0, width, 2 * route.PITCH_NM))
    head = r_drawn.ports["R1"][1].center().x - extents["r"].left
    left += (x0 - (left + head)) % route.PITCH_NM
    r_shift = _copy(cell, r_cell, (left, y + (arrays_h - extents["r"].height()) // 2 // 5 * 5))
    m_left = left + extents["r"].width() + ARRAY_GAP_NM
    low, high = _strip_window(m_cell, m_drawn)
    m_left -= _west_to_track(m_left + low - extents["m"].left, m_left + high - extents["m"].left, x0)
    m_shift = _copy(cell, m_cell, (m_left, y + (arrays_h - extents["m"].height()) // 2 // 5 * 5))
    y += arrays_h + CHANNEL_NM
    p_shift = _copy(cell, p_cell, ((width - extents["p"].width()) // 2 // 5 * 5, y))
    y += extents["p"].height() + CHANNEL_NM
    height = y + RAIL_NM

    # rails, and the enable and output ports at the left and right edges
    vss_rail = devices.rect(cell, layers.MET1, db.Box(0, 0, width, RAIL_NM))
    vdd_rail = devices.rect(cell, layers.MET1, db.Box(0, height - RAIL_NM, width, height))
    middle = height // 2 // 5 * 5
    en_pad = devices.rect(cell, layers.MET2, db.Box(0, middle - 205, 230, middle + 205))
    out_pad = devices.rect(cell, layers.MET2, db.Box(width - 230, middle - 205, width, middle + 205))
    for net, box, layer in (("VSS", vss_rail, layers.MET1), ("VDD", vdd_rail, layers.MET1), ("EN", en_pad, layers.MET2),
                            ("OUT", out_pad, layers.MET2)):
        pin(net, layer, box)

    # every terminal is a pin of its net, but a source already tied to its tap or ring
    placed = {}
    for terminals, (name, nets, _), shift in [(t, d, p_shift) for t, d in zip(p_terms, pfets)] + [(t, d, n_shift) for t, d in zip(n_terms, nfets)]:
        moved = placed[name] = _moved(terminals, shift)
        for terminal, net in zip("DGS", nets):
            if terminal == "S" and net in ("VDD", "VSS"):
                continue
            pin(net, layers.MET1, moved.first(terminal))
    pin("VDD", layers.MET1, vdd_bar.transformed(p_shift))
    pin("VSS", layers.MET1, vss_bar.transformed(n_shift))
    for k in range(1, len(ring.stages) + 1):
        for port, net in ((f"R{k}", f"r{k}"), (f"N{k}", f"n{k}")):
            layer, box = r_drawn.ports[port]
            pin(net, layer, box.transformed(r_shift))
        layer, box = m_drawn.ports[f"N{k}"]
        pin(f"n{k}", layer, box.transformed(m_shift))
    for drawn, shift in ((r_drawn, r_shift), (m_drawn, m_shift)):
        layer, box = drawn.ports["VSS"]
        pin("VSS", layer, box.transformed(shift))

    # every other met1 and met2 shape is an obstruction; so is the area of the MiM units, to keep
    # the routes from under the bottom plate
    given = {(layer, box) for shapes in pins.values() for layer, box in shapes}
    obstructions = []
    for layer in ROUTED:
        for shape in cell.shapes(cell.layout().layer(*layer)).each():
            if (layer, shape.bbox()) not in given:
                obstructions.append((layer, shape.bbox()))
    units = devices.bbox_of(cell, [layers.CAPM])
    obstructions += [(layer, units) for layer in ROUTED]
    order = net_order(len(ring.stages))
    unknown = sorted(set(pins) - set(order))
    if unknown:
        raise RingLayoutError(f"net {unknown[0]} has no place in the routing order")
    nets = {net: pins[net] for net in order if net in pins}
    routed = route.route(cell, nets, obstructions, db.Box(0, 0, width, height))

    for net, layer, box in (("VDD", layers.MET1, vdd_rail), ("VSS", layers.MET1, vss_rail), ("EN", layers.MET2, en_pad),
                            ("OUT", layers.MET2, out_pad)):
        devices.label(cell, layer, box, net)
    devices.rect(cell, layers.PR_BOUNDARY, db.Box(0, 0, width, height))
    return {"routed": routed, "devices": placed}
