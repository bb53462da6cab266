import dataclasses

import klayout.db as db

from . import LayoutError, devices, layers, route
from .devices import MimSize, ResSize, rect, snap_down, via, via_pads
from .rules import nm, to_nm

# met1 joins of the resistor row and met1/met2 tracks of the MiM array
STRAP_NM = 200
TRACK_NM = via_pads(layers.VIA)[1]
TRACK_GAP_NM = 300
# tracks and columns of different stages lie this far apart, about four times m1.2, to keep the
# coupling between ring nodes low
TRACK_SPACE_NM = 500


class ArrayError(LayoutError):
    """Sizes that can't be drawn as a common-centroid array; one line."""


@dataclasses.dataclass
class Drawn:
    """Where the array's ports and devices lie: {port: (layer, box)}, and each device's stage
    (0 for a dummy) with its box, in drawing order."""

    ports: dict = dataclasses.field(default_factory=dict)
    devices: list = dataclasses.field(default_factory=list)


def mirrored(n, blocks):
    """Stage numbers 1 to n in blocks, forward and reversed in turn (n = 3, two blocks: 1 2 3 3 2 1)."""
    forward = list(range(1, n + 1))
    return [k for block in range(blocks) for k in (forward if block % 2 == 0 else forward[::-1])]


def _counts(sizes, what):
    counts = {getattr(size, what) for size in sizes}
    if len(counts) != 1:
        raise ArrayError(f"every stage needs the same number of {what} for one array, not {sorted(counts)}")
    count = counts.pop()
    if count < 2 or count % 2:
        named = what[:-1] if count == 1 else what
        raise ArrayError(f"{count} {named} a stage can't be common-centroid; it takes an even number, 2 or more")
    return count


def _levels(joins):
    """Nesting depth of each (left, right) join among the joins on one side, innermost 0."""
    level = {}
    for join in sorted(joins, key=lambda pair: pair[1] - pair[0]):
        inside = [level[other] for other in level if join[0] < other[0] and other[1] < join[1]]
        level[join] = 1 + max(inside) if inside else 0
    return level


def res_array(cell, sizes):
    """The stages' loads in one res_xhigh_po row: each stage's segments in mirrored order between a
    dummy segment at each end (three stages, two segments: D 1 2 3 3 2 1 D), inside a p-tap ring on VSS.

    sizes holds each stage's ResSize. The bodies are centred on one line across the row. A stage's
    segments are joined in series on met1, above the row and below it in turn, so that the joins
    of one side nest and never cross. Ports Rk and Nk on met1 at the lower heads of a stage's
    first and last segment, and VSS on met1 at the ring's upper side; the dummies have both heads
    on the ring through li, and their bodies on the substrate as every segment."""
    for size in sizes:
        size.check()
    segments = _counts(sizes, "segments")
    order = [0, *mirrored(len(sizes), segments), 0]
    drawn = Drawn()

    # Segments stand at a whole number of router pitch pairs, so that once one head lies on a
    # track every head does, and each port has its own track clear of its neighbours' pads.
    widest = max(to_nm(size.w_um) for size in sizes)
    pitch = -(-(widest + nm("poly.2")) // (2 * route.PITCH_NM)) * 2 * route.PITCH_NM
    x, heads = 0, []
    head = nm("licon.8a") + nm("licon.1c") + nm("licon.8a")
    for stage in order:
        size = sizes[max(stage, 1) - 1]
        one = ResSize(size.w_um, size.l_um)
        bottom = -snap_down(head + to_nm(size.l_um) // 2)
        x = len(heads) * pitch - snap_down(to_nm(size.w_um) // 2)
        terminals = devices.res_xhigh_po(cell, one, (x, bottom))
        body = db.Box(x, bottom + head, x + to_nm(size.w_um), bottom + head + to_nm(size.l_um))
        drawn.devices.append((stage, body))
        heads.append(terminals)

    # one implant and marker cover over the row, so no gap opens between neighbours
    poly = devices.bbox_of(cell, [layers.POLY])
    rect(cell, layers.NPC, poly.enlarged(nm("rpm.5"), nm("rpm.5")))
    rect(cell, layers.PSDM, poly.enlarged(nm("rpm.4"), nm("rpm.4")))
    rect(cell, layers.URPM, poly.enlarged(nm("rpm.3"), nm("rpm.3")))

    # series joins: a stage's i-th and (i+1)-th segments from the left meet above for odd i, below for even i
    joins = {"B": [], "A": []}
    for stage in range(1, len(sizes) + 1):
        places = [index for index, one in enumerate(order) if one == stage]
        for i, (left, right) in enumerate(zip(places, places[1:]), 1):
            joins["B" if i % 2 else "A"].append((left, right))
        drawn.ports[f"R{stage}"] = (layers.MET1, heads[places[0]].first("A"))
        drawn.ports[f"N{stage}"] = (layers.MET1, heads[places[-1]].first("A"))
    pitch = STRAP_NM + nm("m1.2")
    for end, sign in (("B", 1), ("A", -1)):
        plates = [terminals.first(end) for terminals in heads]
        base = (max(plate.top for plate in plates) if sign > 0 else min(plate.bottom for plate in plates)) + sign * nm("m1.2")
        for (left, right), level in _levels(joins[end]).items():
            near = base + sign * level * pitch
            far = near + sign * STRAP_NM
            low, high = min(near, far), max(near, far)
            one, other = plates[left], plates[right]
            rect(cell, layers.MET1, db.Box(one.left, low, other.right, high))
            for plate in (one, other):
                rect(cell, layers.MET1, db.Box(plate.left, min(plate.bottom, low), plate.right, max(plate.top, high)))

    # the p-tap ring on VSS around the row and its joins
    inside = poly.enlarged(nm("poly.9"), nm("poly.9")) + devices.bbox_of(cell, [layers.URPM])
    inside += devices.bbox_of(cell, [layers.MET1]).enlarged(nm("m1.2"), nm("m1.2"))
    inner = db.Box(snap_down(inside.left), snap_down(inside.bottom), -snap_down(-inside.right), -snap_down(-inside.top))
    outer, li_outer, li_inner = devices.ptap_ring(cell, inner)
    # one psdm over ring and row: separate pieces would sit closer than psd.2
    rect(cell, layers.PSDM, outer.enlarged(nm("psd.5a"), nm("psd.5a")))
    for index, edge in ((0, li_outer.left), (len(order) - 1, li_outer.right)):
        for end in ("A", "B"):
            plate = heads[index].first(end, layers.LI)
            rect(cell, layers.LI, db.Box(min(edge, plate.left), plate.bottom, max(edge, plate.right), plate.top))
    side = db.Box(li_outer.left, li_inner.top, li_outer.right, li_outer.top)
    contact_pitch = nm("ct.1") + nm("ct.2")
    xs = [snap_down(side.center().x) + k * contact_pitch for k in (-1, 0, 1)]
    drawn.ports["VSS"] = (layers.MET1, devices.bar_contacts(cell, side, xs))
    return _finish(cell, drawn)


def mim_array(cell, sizes):
    """The stages' MiMs as units in two rows, the upper the lower reversed (three stages, two
    units: 1 2 3 over 3 2 1), on one met3 bottom plate on VSS.

    sizes holds each stage's MimSize. A column is as wide as its wider unit and the units are
    centred in it, the lower row's units stand on one line and the upper row's hang from one, so
    every stage's centroid is the array's centre for any sizes. Each top plate goes out on met4
    past the sheet's nearer edge, to a met3 island placed from the sheet's outline (capm.2b from
    it, and so capm.3 + capm.2b from every capm), and down to met2. Below the array and above it
    a met1 track a stage joins its islands; a met2 column a stage west of the sheet joins the two
    tracks and carries port Nk. VSS on a met2 strip under the sheet's western via2 column."""
    for size in sizes:
        size.check()
    units = _counts(sizes, "units")
    n = len(sizes)
    rows = [mirrored(n, units // 2)]
    rows.append(rows[0][::-1])
    widths = [max(to_nm(sizes[a - 1].w_um), to_nm(sizes[b - 1].w_um)) for a, b in zip(*rows)]
    heights = [max(to_nm(sizes[k - 1].l_um) for k in row) for row in rows]
    space = nm("capm.2a")
    top = heights[0] + space + heights[1]
    drawn = Drawn()

    plates = {0: [], 1: []}
    x = 0
    for column, width in enumerate(widths):
        for row in (0, 1):
            stage = rows[row][column]
            w, l = to_nm(sizes[stage - 1].w_um), to_nm(sizes[stage - 1].l_um)
            left = x + snap_down((width - w) // 2)
            bottom = 0 if row == 0 else top - l
            capm = rect(cell, layers.CAPM, db.Box(left, bottom, left + w, bottom + l))
            cuts = devices.via_row(cell, layers.VIA3, capm.enlarged(-nm("capm.4"), -nm("capm.4")), nm("via3.1"), nm("via3.2"))
            plates[row].append((stage, rect(cell, layers.MET4, cuts.enlarged(nm("m4.3"), nm("m4.3")))))
            drawn.devices.append((stage, capm))
        x += width + space
    units_box = db.Box(0, 0, x - space, top)

    # bottom plate, with its via2 column west of the units
    enclosure = max(nm("via2.5"), nm("m3.4"))
    lane_right = units_box.left - nm("capm.8")
    lane = db.Box(lane_right - nm("via2.1a"), units_box.bottom, lane_right, units_box.top)
    column = devices.via_row(cell, layers.VIA2, lane, nm("via2.1a"), nm("via2.2"))
    margin = nm("capm.3")
    sheet = rect(cell, layers.MET3, db.Box(column.left - enclosure, units_box.bottom - margin, units_box.right + margin, units_box.top + margin))
    strip = rect(cell, layers.MET2, db.Box(sheet.left, column.bottom - nm("via2.5"), column.right + nm("via2.5"), column.top + nm("via2.5")))
    drawn.ports["VSS"] = (layers.MET2, strip)

    # top plates out to islands below (lower row) and above (upper row), and the tracks beyond
    via3_side, island_w3, bridge_w = via_pads(layers.VIA3)
    _, island_w2, _ = via_pads(layers.VIA2)
    track_pitch = TRACK_NM + TRACK_SPACE_NM
    ends = {}
    for row, sign in ((0, -1), (1, 1)):
        edge = sheet.bottom if row == 0 else sheet.top
        near = edge + sign * nm("capm.2b")
        far = near + sign * (island_w3 + island_w2)
        tracks = [far + sign * (TRACK_GAP_NM + TRACK_NM // 2 + k * track_pitch) for k in range(n)]
        ends[row] = tracks
        for stage, plate in plates[row]:
            middle = snap_down(plate.center().x)
            at3 = near + sign * island_w3 // 2
            at2 = near + sign * (island_w3 + island_w2 // 2)
            width = max(island_w3, island_w2)
            rect(cell, layers.MET3, db.Box(middle - width // 2, min(near, far), middle + width // 2, max(near, far)))
            via(cell, layers.VIA3, (middle, at3))
            pad = via(cell, layers.VIA2, (middle, at2))[layers.MET2]
            reach = plate.bottom if row == 0 else plate.top
            rect(cell, layers.MET4, db.Box(middle - bridge_w // 2, min(at3, reach - sign * bridge_w), middle + bridge_w // 2, max(at3, reach - sign * bridge_w)))
            track = tracks[stage - 1]
            rect(cell, layers.MET2, db.Box(middle - TRACK_NM // 2, min(track, pad.center().y), middle + TRACK_NM // 2, max(track, pad.center().y)))
            via(cell, layers.VIA, (middle, track))

    # a met2 column a stage west of the strip, from its lower track to its upper one
    columns = [sheet.left - TRACK_GAP_NM - TRACK_NM // 2 - k * track_pitch for k in range(n)]
    columns = [snap_down(one) for one in columns]
    for stage in range(1, n + 1):
        west = columns[stage - 1]
        for row in (0, 1):
            y = ends[row][stage - 1]
            xs = [snap_down(plate.center().x) for one, plate in plates[row] if one == stage]
            rect(cell, layers.MET1, db.Box(west - TRACK_NM // 2, y - TRACK_NM // 2, max(xs) + TRACK_NM // 2, y + TRACK_NM // 2))
            via(cell, layers.VIA, (west, y))
        low, high = ends[0][stage - 1], ends[1][stage - 1]
        drawn.ports[f"N{stage}"] = (layers.MET2, rect(cell, layers.MET2, db.Box(west - TRACK_NM // 2, low, west + TRACK_NM // 2, high)))
    return _finish(cell, drawn)


def _finish(cell, drawn):
    for name, (layer, box) in drawn.ports.items():
        devices.label(cell, layer, box, name)
    rect(cell, layers.PR_BOUNDARY, cell.bbox())
    return drawn
