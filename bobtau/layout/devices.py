import dataclasses

import klayout.db as db

from . import LayoutError, layers
from .rules import (CAPM_MAX_ASPECT, MOS_MIN_L_UM, MOS_MIN_W_UM, NPC_AROUND_POLY_LICON_UM, RES_XHIGH_PO_LICONS,
                    RES_XHIGH_PO_MIN_L_UM, RES_XHIGH_PO_WIDTHS_UM, nm, to_nm, um)

GRID_NM = 5


class DrawingError(LayoutError):
    """Sizes that pass their checks but leave a primitive no room for a cut or put it off the grid; one line."""


@dataclasses.dataclass
class Terminals:
    """{net: [(layer, box)]}: where each net of a primitive can be reached on metal."""

    shapes: dict = dataclasses.field(default_factory=dict)

    def add(self, net, layer, box):
        self.shapes.setdefault(net, []).append((layer, box))

    def first(self, net, layer=layers.MET1):
        return next(box for on, box in self.shapes[net] if on == layer)


def rect(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def snap_down(value_nm):
    return value_nm // GRID_NM * GRID_NM


def cut_positions(start_nm, stop_nm, cut_nm, space_nm):
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid; [] if none fits."""
    room = stop_nm - start_nm
    count = (room + space_nm) // (cut_nm + space_nm)
    if count < 1:
        return []
    used = count * cut_nm + (count - 1) * space_nm
    first = start_nm + snap_down((room - used) // 2)
    return [first + k * (cut_nm + space_nm) for k in range(count)]


def cuts(cell, layer, box, cut_nm, space_nm):
    """A grid of square cuts inside box (the enclosures already taken off); returns the cut boxes."""
    placed = []
    for x in cut_positions(box.left, box.right, cut_nm, space_nm):
        for y in cut_positions(box.bottom, box.top, cut_nm, space_nm):
            placed.append(rect(cell, layer, db.Box(x, y, x + cut_nm, y + cut_nm)))
    return placed


@dataclasses.dataclass(frozen=True)
class NfetSize:
    w_um: float  # total width of all fingers, as the kit's models and the schematic state it
    l_um: float
    nf: int

    def check(self):
        """Raise ValueError naming what is wrong with this size."""
        if self.nf < 1 or int(self.nf) != self.nf:
            raise ValueError(f"nf = {self.nf} must be a whole number of fingers, 1 or more")
        finger = self.w_um / self.nf
        if finger < MOS_MIN_W_UM - 1e-9:
            raise ValueError(f"finger width w/nf = {finger:g} um is below the kit's {MOS_MIN_W_UM} um")
        if self.l_um < MOS_MIN_L_UM - 1e-9:
            raise ValueError(f"l = {self.l_um:g} um is below the kit's {MOS_MIN_L_UM} um")
        to_nm(finger)
        to_nm(self.l_um)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} = {value!r} must be a whole number, 1 or more")


def nfet(cell, size, origin=(0, 0)):
    """An nfet_01v8 with size.nf vertical gate fingers, its diffusion's lower left corner at origin.

    Source and drain columns alternate, a source first: an li strip over the contacts of each
    column, the drains joined by an li bar above the diffusion and the sources by one below; the
    gates are joined by a poly bar above the drain bar, contacted through npc. Each bar carries
    mcons and met1, which are the terminals D, G and S.
    """
    return _mos(cell, size, origin, layers.NSDM, "nsd.5a")


def pfet(cell, size, origin=(0, 0)):
    """A pfet_01v8 drawn as nfet() draws an nfet, under psdm; the n-well and its tap are the caller's (pfet_row)."""
    return _mos(cell, size, origin, layers.PSDM, "psd.5a")


def _mos(cell, size, origin, implant, enclosure):
    size.check()
    ox, oy = origin
    finger, gate = to_nm(size.w_um / size.nf), to_nm(size.l_um)
    contact, li_w = nm("licon.1"), nm("li.1")
    sd = nm("licon.11") + contact + nm("licon.11")  # a source/drain column: gate, licon, gate
    sd = max(sd, nm("poly.7"))
    pitch = sd + gate
    columns = size.nf + 1
    diff = db.Box(ox, oy, ox + columns * sd + size.nf * gate, oy + finger)
    rect(cell, layers.DIFF, diff)
    rect(cell, implant, diff.enlarged(nm(enclosure), nm(enclosure)))

    # contacts of each column, at licon.5c from the diffusion's top and bottom edges
    ys = cut_positions(diff.bottom + nm("licon.5c"), diff.top - nm("licon.5c"), contact, nm("licon.2"))
    if not ys:
        raise DrawingError(f"no diffusion contact fits a finger {size.w_um / size.nf:g} um wide")
    strips = []
    for k in range(columns):
        x = diff.left + k * pitch + (sd - contact) // 2
        for y in ys:
            rect(cell, layers.LICON, db.Box(x, y, x + contact, y + contact))
        strips.append(db.Box(x + (contact - li_w) // 2, ys[0] - nm("li.5"), x + (contact + li_w) // 2, ys[-1] + contact + nm("li.5")))
    sources, drains = strips[0::2], strips[1::2]

    # drain bar above, source bar below; li.3 from the other kind's strips
    strip_top, strip_bottom = max(s.top for s in strips), min(s.bottom for s in strips)
    d_bar = db.Box(min(s.left for s in drains), strip_top + nm("li.3"), max(s.right for s in drains), strip_top + nm("li.3") + li_w)
    s_bar = db.Box(min(s.left for s in sources), strip_bottom - nm("li.3") - li_w, max(s.right for s in sources), strip_bottom - nm("li.3"))
    for strip in drains:
        rect(cell, layers.LI, db.Box(strip.left, strip.bottom, strip.right, d_bar.top))
    for strip in sources:
        rect(cell, layers.LI, db.Box(strip.left, s_bar.bottom, strip.right, strip.top))
    rect(cell, layers.LI, d_bar)
    rect(cell, layers.LI, s_bar)
    terminals = Terminals()
    d_m1 = bar_contacts(cell, d_bar, [s.center().x for s in drains])
    s_m1 = bar_contacts(cell, s_bar, [s.center().x for s in sources])

    # gate bar: a row of licons over the gates, under npc, with an li bar over them that reaches
    # li.5 past the row's ends and, where a short row needs it, a little above and below for li.6
    gate_left = [diff.left + sd + k * pitch for k in range(size.nf)]
    row_width = (gate_left[-1] - gate_left[0]) + contact + 2 * nm("li.5")
    g_li_grow = 0
    while row_width * (contact + 2 * g_li_grow) <= um("li.6") * 1e6:  # strictly above the least area
        g_li_grow += GRID_NM
    # its li clears the drain bar's li (li.3), and its met1 the drain's met1 (m1.2)
    g_li_bottom = d_bar.top + max(nm("li.3") + g_li_grow, (d_m1.top - d_bar.top) + nm("m1.2") + nm("m1.4"))
    g_licons = [db.Box(x + snap_down((gate - contact) // 2), g_li_bottom, x + snap_down((gate - contact) // 2) + contact, g_li_bottom + contact)
                for x in gate_left]
    for one in g_licons:
        rect(cell, layers.LICON, one)
    g_row = db.Box(g_licons[0].left, g_licons[0].bottom, g_licons[-1].right, g_licons[-1].top)
    poly_bar = g_row.enlarged(nm("licon.8"), nm("licon.8a"))
    poly_bar = db.Box(min(poly_bar.left, gate_left[0]), poly_bar.bottom, max(poly_bar.right, gate_left[-1] + gate), poly_bar.top)
    rect(cell, layers.POLY, poly_bar)
    for x in gate_left:
        rect(cell, layers.POLY, db.Box(x, diff.bottom - nm("poly.8"), x + gate, poly_bar.top))
    npc = g_row.enlarged(to_nm(NPC_AROUND_POLY_LICON_UM), to_nm(NPC_AROUND_POLY_LICON_UM))
    assert min(npc.width(), npc.height()) >= nm("npc.1")  # a licon with 0.1 um on both sides is 0.37 um
    rect(cell, layers.NPC, npc)
    g_li = rect(cell, layers.LI, g_row.enlarged(nm("li.5"), g_li_grow))
    g_m1 = bar_contacts(cell, g_li, [one.center().x for one in g_licons])

    terminals.add("D", layers.MET1, d_m1)
    terminals.add("G", layers.MET1, g_m1)
    terminals.add("S", layers.MET1, s_m1)
    terminals.add("S", layers.LI, s_bar)
    return terminals


def bar_contacts(cell, li_bar, xs):
    """An mcon centred at each x on an li bar, and one met1 bar over them; returns the met1 box."""
    mcon = nm("ct.1")
    y = snap_down(li_bar.center().y - mcon // 2)
    placed = [rect(cell, layers.MCON, db.Box(snap_down(x - mcon // 2), y, snap_down(x - mcon // 2) + mcon, y + mcon)) for x in xs]
    assert all(b.left - a.right >= nm("ct.2") for a, b in zip(placed, placed[1:]))  # columns lie 0.43 um apart or more
    row = db.Box(placed[0].left, placed[0].bottom, placed[-1].right, placed[-1].top)
    met1 = row.enlarged(nm("m1.5"), nm("m1.4"))
    if met1.area() < um("m1.6") * 1e6:
        met1 = met1.enlarged(nm("m1.5"), 0)
    return rect(cell, layers.MET1, met1)


def ptap_ring(cell, inner):
    """A closed p-tap guard ring whose tap's inner edge is the box inner.

    The tap is one frame polygon, wide enough for a licon with licon.7 on both sides; licons run
    along all four sides, and an li frame over them joins them. Returns the li frame's outer and
    inner boxes (the ring's net on li).
    """
    contact = nm("licon.1")
    width = contact + 2 * nm("licon.7")
    outer = inner.enlarged(width, width)
    frame = db.Region(outer) - db.Region(inner)
    cell.shapes(cell.layout().layer(*layers.TAP)).insert(frame)
    implant = db.Region(outer.enlarged(nm("psd.5a"), nm("psd.5a"))) - db.Region(inner.enlarged(-nm("psd.5a"), -nm("psd.5a")))
    cell.shapes(cell.layout().layer(*layers.PSDM)).insert(implant)
    # an li frame centred on the licon rows, a little wider than li.1
    mid = nm("licon.7")
    centre, li_half = mid + contact // 2, nm("li.1") // 2 + 2 * GRID_NM
    li_outer = outer.enlarged(-(centre - li_half), -(centre - li_half))
    li_inner = outer.enlarged(-(centre + li_half), -(centre + li_half))
    cell.shapes(cell.layout().layer(*layers.LI)).insert(db.Region(li_outer) - db.Region(li_inner))
    # licons in the middle of each side. The horizontal rows stop li.5 short of the li frame's
    # corners, so that every licon has li.5 of li on two opposite sides; the vertical rows keep
    # licon.2 from the horizontal rows.
    x0, x1 = li_outer.left + nm("li.5"), li_outer.right - nm("li.5")
    y0, y1 = outer.bottom + mid + contact + nm("licon.2"), outer.top - mid - contact - nm("licon.2")
    sides = [
        db.Box(x0, outer.bottom + mid, x1, outer.bottom + mid + contact),
        db.Box(x0, outer.top - mid - contact, x1, outer.top - mid),
        db.Box(outer.left + mid, y0, outer.left + mid + contact, y1),
        db.Box(outer.right - mid - contact, y0, outer.right - mid, y1),
    ]
    for side in sides:
        cuts(cell, layers.LICON, side, contact, nm("licon.2"))
    return outer, li_outer, li_inner


def label(cell, layer, box, text):
    """A port: a pin shape and a label at its centre, on the metal that box lies on."""
    rect(cell, layers.PIN_OF[layer], box)
    cell.shapes(cell.layout().layer(*layers.LABEL_OF[layer])).insert(db.Text(text, db.Trans(box.center())))


def ports(cell, terminals, placed):
    """Label each (net, layer) of placed on its terminal, and draw the cell's boundary."""
    for net, layer in placed:
        label(cell, layer, terminals.first(net, layer), net)
    rect(cell, layers.PR_BOUNDARY, cell.bbox())
    return terminals


def bbox_of(cell, which):
    """The bounding box of the shapes of cell on the given layers."""
    found = db.Box()
    for layer in which:
        found += cell.bbox_per_layer(cell.layout().layer(*layer))
    return found


def nfet_in_guard_ring(cell, size):
    """An nfet_01v8 inside a closed p-tap guard ring tied to its source by li. Ports D, G, S on met1."""
    return ports(cell, nfet_guarded(cell, size), [(net, layers.MET1) for net in ("D", "G", "S")])


def nfet_guarded(cell, size):
    terminals = nfet(cell, size)
    device = bbox_of(cell, [layers.DIFF, layers.POLY, layers.LI, layers.MET1, layers.NPC])
    # the ring's tap keeps difftap.3 from the diffusion, and its psdm stays off the device's nsdm
    clear = max(nm("difftap.3"), nm("nsd.5a") + nm("psd.5a"))
    inner = device.enlarged(clear, clear)
    inner = db.Box(snap_down(inner.left), snap_down(inner.bottom), -snap_down(-inner.right), -snap_down(-inner.top))
    outer, li_outer, li_inner = ptap_ring(cell, inner)
    # tie the source bar to the ring's bottom side on li
    s_bar = terminals.first("S", layers.LI)
    rect(cell, layers.LI, db.Box(s_bar.left, li_inner.bottom - nm("li.1"), s_bar.left + nm("li.1"), s_bar.bottom))
    return terminals


ROW_EXTENT = (layers.DIFF, layers.POLY, layers.LI, layers.MET1, layers.NPC)


def _row(cell, sizes, drawing, origin):
    """Devices of sizes drawn by drawing left to right into cell, their diffusions on one line at
    origin's y, far enough apart for every layer of ROW_EXTENT; returns their terminals in order."""
    ox, oy = origin
    gap = max(nm("difftap.3"), nm("poly.2"), nm("li.3"), nm("m1.2"), nm("npc.2"))
    placed, x = [], ox
    for size in sizes:
        scratch = cell.layout().create_cell(f"{cell.name}_device")
        terminals = drawing(scratch, size, (0, 0))
        extent = bbox_of(scratch, ROW_EXTENT)
        shift = db.Trans(x - extent.left, oy)
        for index in cell.layout().layer_indexes():
            cell.shapes(index).insert(scratch.shapes(index), shift)
        cell.layout().delete_cell(scratch.cell_index())
        moved = Terminals()
        for net, shapes in terminals.shapes.items():
            for layer, box in shapes:
                moved.add(net, layer, box.transformed(shift))
        placed.append(moved)
        x += extent.width() + gap
    return placed


def pfet_row(cell, sizes, origin=(0, 0)):
    """pfet_01v8s of sizes left to right in one n-well, their diffusions on one line at origin's y,
    over one n-tap strip tied by li to every source bar, so the well is on the sources' net.

    cell must hold nothing else. Returns each device's terminals (D, G, S) in order, S also
    holding the tap's li, and the tap's net on met1: a bar of mcons on the tap past the last device."""
    placed = _row(cell, sizes, pfet, origin)

    # one psdm over the row: each device's alone would leave gaps under psdm.1 between neighbours
    diffusion = bbox_of(cell, [layers.DIFF])
    rect(cell, layers.PSDM, diffusion.enlarged(nm("psd.5a"), nm("psd.5a")))

    # the tap keeps difftap.3 below the diffusions, and its li reaches up to every source bar
    row = bbox_of(cell, list(ROW_EXTENT))
    contact, enclosure = nm("licon.1"), nm("licon.7")
    # past the last device the tap carries the met1 bar, m1.2 from the devices' met1
    bar_half = (nm("ct.1") + 4 * nm("m1.5")) // 2
    bar_x = snap_down(row.right + nm("m1.2") + bar_half + GRID_NM)
    tap = rect(cell, layers.TAP, db.Box(row.left, diffusion.bottom - nm("difftap.3") - contact - 2 * enclosure,
                                        bar_x + bar_half + nm("li.5"), diffusion.bottom - nm("difftap.3")))
    rect(cell, layers.NSDM, tap.enlarged(nm("nsd.5b"), nm("nsd.5b")))
    licons = cuts(cell, layers.LICON, db.Box(tap.left + nm("li.5"), tap.bottom + enclosure, tap.right - nm("li.5"), tap.top - enclosure),
                  contact, nm("licon.2"))
    first, last = licons[0], licons[-1]
    sources = [terminals.first("S", layers.LI) for terminals in placed]
    # the li reaches past the outer source bars too, or its corner under them would neck below li.1
    tap_li = rect(cell, layers.LI, db.Box(min(first.left - nm("li.5"), *(bar.left for bar in sources)), first.bottom,
                                          max(last.right + nm("li.5"), *(bar.right for bar in sources)), min(bar.bottom for bar in sources)))
    for bar in sources:
        rect(cell, layers.LI, db.Box(bar.left, tap_li.top, bar.right, bar.bottom))
    well = (diffusion + tap).enlarged(max(nm("difftap.8"), nm("difftap.10")), max(nm("difftap.8"), nm("difftap.10")))
    short = nm("nwell.1") - min(well.width(), well.height())
    if short > 0:
        well = well.enlarged(-snap_down(-short // 2), -snap_down(-short // 2))
    rect(cell, layers.NWELL, well)
    for terminals in placed:
        terminals.add("S", layers.LI, tap_li)
    return placed, bar_contacts(cell, tap_li, [bar_x])


def nfet_row(cell, sizes, tied, origin=(0, 0)):
    """nfet_01v8s of sizes left to right, their diffusions on one line at origin's y, inside one
    closed p-tap guard ring; the source bar of each device whose tied is true is joined to the ring
    by li. cell must hold nothing else. Returns each device's terminals (D, G, S) in order, and
    the ring's net on met1: a bar of mcons on its lower side."""
    placed = _row(cell, sizes, nfet, origin)
    # one nsdm over the row: each device's alone would leave gaps under nsd.2 between neighbours
    rect(cell, layers.NSDM, bbox_of(cell, [layers.DIFF]).enlarged(nm("nsd.5a"), nm("nsd.5a")))
    device = bbox_of(cell, list(ROW_EXTENT))
    clear = max(nm("difftap.3"), nm("nsd.5a") + nm("psd.5a"))
    inner = device.enlarged(clear, clear)
    inner = db.Box(snap_down(inner.left), snap_down(inner.bottom), -snap_down(-inner.right), -snap_down(-inner.top))
    outer, li_outer, li_inner = ptap_ring(cell, inner)
    for terminals, tie in zip(placed, tied):
        if tie:
            bar = terminals.first("S", layers.LI)
            rect(cell, layers.LI, db.Box(bar.left, li_inner.bottom - nm("li.1"), bar.left + nm("li.1"), bar.bottom))
    side = db.Box(li_outer.left, li_outer.bottom, li_outer.right, li_inner.bottom)
    pitch = nm("ct.1") + nm("ct.2")
    count = max(1, (side.width() - 2 * nm("li.5")) // (4 * pitch))
    xs = [snap_down(side.left + (k + 1) * side.width() // (count + 1)) for k in range(count)]
    return placed, bar_contacts(cell, side, xs)


def pfet_in_nwell(cell, size):
    """One pfet_01v8 in its n-well, the well's tap on its source. Ports D, G, S on met1."""
    placed, _ = pfet_row(cell, [size])
    return ports(cell, placed[0], [(net, layers.MET1) for net in ("D", "G", "S")])


@dataclasses.dataclass(frozen=True)
class ResSize:
    w_um: float  # one of the kit's fixed widths
    l_um: float  # one segment's body between its heads, as the poly.rs marker draws it
    segments: int = 1  # equal segments in series

    def check(self):
        """Raise ValueError naming what is wrong with this size."""
        _count("segments", self.segments)
        if not any(abs(self.w_um - width) < 1e-9 for width in RES_XHIGH_PO_WIDTHS_UM):
            offered = ", ".join(f"{width:g}" for width in RES_XHIGH_PO_WIDTHS_UM)
            raise ValueError(f"w = {self.w_um:g} um is not a width the kit offers for res_xhigh_po ({offered} um)")
        if self.l_um < RES_XHIGH_PO_MIN_L_UM - 1e-9:
            raise ValueError(f"l = {self.l_um:g} um is below the kit's {RES_XHIGH_PO_MIN_L_UM} um for res_xhigh_po")
        to_nm(self.l_um)


def res_xhigh_po(cell, size, origin=(0, 0)):
    """A res_xhigh_po running along y, its lower head's lower left corner at origin.

    Each head is a poly end under urpm but off the poly.rs marker, holding its row of slotted
    licons under one li plate, mcons and a met1 plate; the terminals are A (lower head) and B.
    """
    size.check()
    ox, oy = origin
    nominal = min(RES_XHIGH_PO_WIDTHS_UM, key=lambda offered: abs(offered - size.w_um))
    width, length = to_nm(nominal), to_nm(size.l_um)
    slot_w, slot_l = nm("licon.1b"), nm("licon.1c")
    head = nm("licon.8a") + slot_l + nm("licon.8a")
    poly = db.Box(ox, oy, ox + width, oy + 2 * head + length)
    rect(cell, layers.POLY, poly)
    rect(cell, layers.POLY_RES, db.Box(ox, oy + head, ox + width, oy + head + length))
    rect(cell, layers.NPC, poly.enlarged(nm("rpm.5"), nm("rpm.5")))
    rect(cell, layers.PSDM, poly.enlarged(nm("rpm.4"), nm("rpm.4")))
    urpm = poly.enlarged(nm("rpm.3"), nm("rpm.3"))
    short = nm("urpm.1a") - urpm.width()
    if short > 0:
        half = -(-short // 2)
        urpm = urpm.enlarged(-snap_down(-half), 0)
    rect(cell, layers.URPM, urpm)

    terminals = Terminals()
    for net, bottom in (("A", poly.bottom), ("B", poly.top - head)):
        xs = cut_positions(poly.left + nm("licon.8a"), poly.right - nm("licon.8a"), slot_w, nm("licon.2c"))
        assert len(xs) == RES_XHIGH_PO_LICONS[nominal]
        y = bottom + nm("licon.8a")
        slots = [rect(cell, layers.LICON, db.Box(x, y, x + slot_w, y + slot_l)) for x in xs]
        plate = db.Box(slots[0].left, y, slots[-1].right, y + slot_l).enlarged(nm("li.5"), nm("li.5"))
        rect(cell, layers.LI, plate)
        row = via_row(cell, layers.MCON, plate, nm("ct.1"), nm("ct.2"))
        terminals.add(net, layers.MET1, rect(cell, layers.MET1, row.enlarged(nm("m1.4"), nm("m1.5"))))
        terminals.add(net, layers.LI, plate)
    return terminals


def res_in_guard_ring(cell, size):
    """A res_xhigh_po inside a closed p-tap ring on SUB. Ports A, B and SUB on met1."""
    return ports(cell, res_guarded(cell, size), [(net, layers.MET1) for net in ("A", "B", "SUB")])


def res_guarded(cell, size):
    terminals = res_xhigh_po(cell, size)
    poly = bbox_of(cell, [layers.POLY])
    urpm = bbox_of(cell, [layers.URPM])
    clear = nm("poly.9")
    inner = poly.enlarged(clear, clear) + urpm
    inner = db.Box(snap_down(inner.left), snap_down(inner.bottom), -snap_down(-inner.right), -snap_down(-inner.top))
    outer, li_outer, li_inner = ptap_ring(cell, inner)
    # one psdm over ring and resistor: separate pieces would sit closer than psd.2
    rect(cell, layers.PSDM, outer.enlarged(nm("psd.5a"), nm("psd.5a")))
    side = db.Box(li_outer.left, li_outer.bottom, li_outer.right, li_inner.bottom)
    pitch = nm("ct.1") + nm("ct.2")
    xs = [side.center().x + k * pitch for k in (-1, 0, 1)]
    terminals.add("SUB", layers.MET1, bar_contacts(cell, side, xs))
    return terminals


@dataclasses.dataclass(frozen=True)
class MimSize:
    w_um: float  # one unit's capm side along x
    l_um: float  # one unit's capm side along y
    units: int = 1  # equal units in parallel

    def check(self):
        """Raise ValueError naming what is wrong with this size."""
        _count("units", self.units)
        for name, side in (("w", self.w_um), ("l", self.l_um)):
            if side < um("capm.1") - 1e-9:
                raise ValueError(f"{name} = {side:g} um is below capm.1, the least MiM side of {um('capm.1'):g} um")
            to_nm(side)
        if max(self.w_um, self.l_um) > CAPM_MAX_ASPECT * min(self.w_um, self.l_um) + 1e-9:
            raise ValueError(f"w = {self.w_um:g} um by l = {self.l_um:g} um is longer than capm.6 allows "
                             f"({CAPM_MAX_ASPECT} times the shorter side)")


def via_row(cell, cut, box, size_nm, space_nm):
    """Cuts of one via layer inside box; returns the cuts' bounding box."""
    placed = cuts(cell, cut, box, size_nm, space_nm)
    if not placed:
        raise DrawingError(f"no cut of layer {cut[0]}/{cut[1]} fits in {box}")
    row = db.Box()
    for one in placed:
        row += one
    return row


# cut layer: (cut size, lower metal, its enclosure on every side, upper metal, its enclosure, least
# area of each metal); each enclosure is the larger of the rule for all sides and the one for two
# adjacent sides, so the pad is square and meets both
VIAS = {
    layers.VIA: ("via.1a", layers.MET1, ("via.4a", "via.5a"), layers.MET2, ("m2.4", "m2.5"), ("m1.6", "m2.6")),
    layers.VIA2: ("via2.1a", layers.MET2, ("via2.4", "via2.5"), layers.MET3, ("m3.4", "via2.5"), ("m2.6", "m3.6")),
    layers.VIA3: ("via3.1", layers.MET3, ("via3.4", "via3.5"), layers.MET4, ("m4.3",), ("m3.6", "m4.4a")),
}


def via_pads(cut_layer):
    """The cut's side and the sides of its square lower and upper pads, in nm."""
    cut, _, lower_rules, _, upper_rules, areas = VIAS[cut_layer]
    side = nm(cut)
    pads = []
    for rules, area in zip((lower_rules, upper_rules), areas):
        pad = side + 2 * max(nm(rule) for rule in rules)
        while pad * pad < um(area) * 1e6:
            pad += 2 * GRID_NM
        pads.append(pad)
    return side, pads[0], pads[1]


def via(cell, cut_layer, centre):
    """One cut of via, via2 or via3 centred at centre (nm, on the grid), with its pads on both metals.

    Returns {metal: pad box}."""
    side, lower, upper = via_pads(cut_layer)
    _, lower_metal, _, upper_metal, _, _ = VIAS[cut_layer]
    x, y = centre
    if (x - side // 2) % GRID_NM or (x - lower // 2) % GRID_NM or (x - upper // 2) % GRID_NM:
        raise DrawingError(f"a via at ({x}, {y}) nm puts its edges off the {GRID_NM} nm grid")
    rect(cell, cut_layer, db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2))
    return {lower_metal: rect(cell, lower_metal, db.Box(x - lower // 2, y - lower // 2, x + lower // 2, y + lower // 2)),
            upper_metal: rect(cell, upper_metal, db.Box(x - upper // 2, y - upper // 2, x + upper // 2, y + upper // 2))}


def mim(cell, size, origin=(0, 0)):
    """A cap_mim_m3_1 with capm's lower left corner at origin; terminals TOP (met4 and met2) and BOT (met3 and met2).

    The top plate is reached through a via3 array over capm and brought down to met2 on the right,
    through a via3 onto a met3 island clear of the bottom plate and a via2 beside it. The bottom
    plate runs out below capm to a row of via2 at capm.8 from it, down to a met2 strip.
    """
    size.check()
    ox, oy = origin
    capm = rect(cell, layers.CAPM, db.Box(ox, oy, ox + to_nm(size.w_um), oy + to_nm(size.l_um)))
    vias = via_row(cell, layers.VIA3, capm.enlarged(-nm("capm.4"), -nm("capm.4")), nm("via3.1"), nm("via3.2"))
    top = rect(cell, layers.MET4, vias.enlarged(nm("m4.3"), nm("m4.3")))

    enclosure = max(nm("via2.5"), nm("m3.4"))
    lane_top = capm.bottom - nm("capm.8")
    lane = db.Box(capm.left - nm("capm.3") + enclosure, lane_top - nm("via2.1a"), capm.right + nm("capm.3") - enclosure, lane_top)
    row = via_row(cell, layers.VIA2, lane, nm("via2.1a"), nm("via2.2"))
    bottom = rect(cell, layers.MET3, db.Box(capm.left - nm("capm.3"), row.bottom - enclosure, capm.right + nm("capm.3"), capm.top + nm("capm.3")))
    strip = rect(cell, layers.MET2, row.enlarged(nm("via2.5"), nm("via2.5")))

    # top plate down to met2: the island keeps capm.2b from the bottom plate (capm grown by capm.3)
    via3_side, _, via3_top = via_pads(layers.VIA3)
    via2_side, via2_bottom, _ = via_pads(layers.VIA2)
    lower3 = via3_side + 2 * max(nm("via3.4"), nm("via3.5"))
    lower2 = via2_side + 2 * max(nm("m3.4"), nm("via2.5"))
    island_left = capm.right + nm("capm.3") + nm("capm.2b")
    middle = oy + snap_down(to_nm(size.l_um) // 2)
    height = max(lower3, lower2)
    island = db.Box(island_left, middle - height // 2, island_left + lower3 + nm("via2.2") + lower2, middle + height // 2)
    while island.area() < um("m3.6") * 1e6:
        island = island.enlarged(0, GRID_NM)
    rect(cell, layers.MET3, island)
    via3_at = (island.left + lower3 // 2, middle)
    via2_at = (island.right - lower2 // 2, middle)
    rect(cell, layers.VIA3, db.Box(via3_at[0] - via3_side // 2, middle - via3_side // 2, via3_at[0] + via3_side // 2, middle + via3_side // 2))
    rect(cell, layers.VIA2, db.Box(via2_at[0] - via2_side // 2, middle - via2_side // 2, via2_at[0] + via2_side // 2, middle + via2_side // 2))
    bridge = rect(cell, layers.MET4, db.Box(top.right - via3_top, via3_at[1] - via3_top // 2, via3_at[0] + via3_top // 2, via3_at[1] + via3_top // 2))
    top_pad = rect(cell, layers.MET2, db.Box(via2_at[0] - via2_bottom // 2, middle - via2_bottom // 2, via2_at[0] + via2_bottom // 2, middle + via2_bottom // 2))

    terminals = Terminals()
    terminals.add("TOP", layers.MET2, top_pad)
    terminals.add("TOP", layers.MET4, top)
    terminals.add("TOP", layers.MET4, bridge)
    terminals.add("BOT", layers.MET2, strip)
    terminals.add("BOT", layers.MET3, bottom)
    return terminals


def mim_cell(cell, size):
    """A cap_mim_m3_1 on its own. Ports TOP and BOT on met2."""
    return ports(cell, mim(cell, size), [("TOP", layers.MET2), ("BOT", layers.MET2)])
