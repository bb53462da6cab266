import pathlib
import sys

import klayout.db as db

from . import layers
from .rules import to_nm


class GuardRingError(Exception):
    """The check could not run; one line."""


def _read(gds_path, cell_name):
    path = pathlib.Path(gds_path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"{path}: not a readable GDS file ({str(error).splitlines()[0][:80]})") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise GuardRingError(f"{path}: {len(tops)} top cells; name the cell to check")
        return layout, tops[0]
    if not layout.has_cell(cell_name):
        raise GuardRingError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def check(gds_path, source_label, cell_name=None):
    """Findings against the guard-ring rule for the cell in gds_path; [] when every nfet is guarded.

    An nfet is n+ diffusion (diff under nsdm, outside nwell) crossed by poly. A guard ring is a
    p-tap polygon outside nwell with a hole, since a loop with a gap has no hole. The ring must be
    on the net labelled source_label, and each nfet inside it must have a source or drain on that
    net, or reach it through a series node of a stack (a net that only other nfets' sources and
    drains reach). A missing or unreadable file, a missing cell or a cell without an nfet raises
    GuardRingError.
    """
    layout, top = _read(gds_path, cell_name)
    net = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer):
        return net.make_layer(layout.layer(*layer))

    diff, tap, nwell = drawn(layers.DIFF), drawn(layers.TAP), drawn(layers.NWELL)
    nsdm, psdm = drawn(layers.NSDM), drawn(layers.PSDM)
    poly = net.make_polygon_layer(layout.layer(*layers.POLY))
    licon, li, mcon, met1 = drawn(layers.LICON), drawn(layers.LI), drawn(layers.MCON), drawn(layers.MET1)
    via, met2 = drawn(layers.VIA), drawn(layers.MET2)
    labels = [net.make_text_layer(layout.layer(*layers.LABEL_OF[metal])) for metal in (layers.LI, layers.MET1, layers.MET2)]

    ndiff = (diff & nsdm) - nwell
    gates = ndiff & poly
    source_drain = ndiff - gates
    ptap = (tap & psdm) - nwell
    for name, region in (("ndiff", ndiff), ("gate", gates), ("sd", source_drain), ("ptap", ptap)):
        net.register(region, name)
    extractor = db.DeviceExtractorMOS3Transistor("NFET")
    net.extract_devices(extractor, {"SD": source_drain, "G": gates, "P": poly})

    stack = [source_drain, poly, ptap, licon, li, mcon, met1, via, met2]
    for region in stack:
        net.connect(region)
    for lower in (source_drain, poly, ptap):
        net.connect(lower, licon)
    for lower, upper in ((licon, li), (li, mcon), (mcon, met1), (met1, via), (via, met2)):
        net.connect(lower, upper)
    for metal, text in zip((li, met1, met2), labels):
        net.connect(metal, text)
    net.extract_netlist()

    circuit = net.netlist().circuit_by_name(top.name)
    devices = list(circuit.each_device()) if circuit else []
    if not devices:
        raise GuardRingError(f"{gds_path}: {top.name} holds no nfet, so there is nothing to guard")

    # closed loops: each merged p-tap polygon with at least one hole, with its net
    loops = []
    for polygon in ptap.merged().each():
        if polygon.holes():
            loops.append((polygon, net.probe_net(ptap, _point_on(polygon))))

    # The series node of a stack (a NAND's) joins only nfet sources and drains, so the upper
    # device of the stack reaches the ring through the lower one's channel.
    channels, outside = [], set()
    for device in devices:
        kind = device.device_class()
        ends = [device.net_for_terminal(kind.terminal_id(name)) for name in ("S", "D")]
        gate = device.net_for_terminal(kind.terminal_id("G"))
        if gate:
            outside.add(gate.cluster_id)
        outside.update(one.cluster_id for one in ends if one and one.name)
        if all(ends):
            channels.append(tuple(one.cluster_id for one in ends))
    tied = stack_nets({ring.cluster_id for _, ring in loops if ring and ring.name == source_label}, channels, outside)

    findings = []
    for device in devices:
        where = device.trans.disp
        at = f"nfet at ({where.x:.3f}, {where.y:.3f}) um"
        centre = db.Point(round(where.x / layout.dbu), round(where.y / layout.dbu))
        # the whole of the device's diffusion must lie in a loop's hole, not only its gate
        diffusion = ndiff.merged().interacting(db.Region(db.Box(centre, centre).enlarged(1, 1)))
        around = [ring for polygon, ring in loops if any((diffusion - db.Region(hole)).is_empty() for hole in _holes(polygon))]
        if not around:
            partly = any(hole.inside(centre) for polygon, _ in loops for hole in _holes(polygon))
            why = ("no p-tap" if ptap.is_empty() else "the p-tap has no hole: a gap opens it" if not loops
                   else "its diffusion reaches out of the loop" if partly else "the loops drawn lie elsewhere")
            findings.append(f"{at}: no closed p-tap loop around it ({why})")
            continue
        kind = device.device_class()
        ends = {one.cluster_id for one in (device.net_for_terminal(kind.terminal_id("S")), device.net_for_terminal(kind.terminal_id("D"))) if one}
        named = [ring for ring in around if ring and ring.name == source_label]
        if not named:
            findings.append(f"{at}: its guard ring is on {', '.join(sorted(ring.expanded_name() if ring else '?' for ring in around))}, not on {source_label}")
        elif not ends & tied:
            findings.append(f"{at}: neither its source nor its drain is connected to its guard ring ({source_label}), "
                            "directly or through a stack's series node")
    return findings


def stack_nets(ring, channels, outside):
    """The ring's nets and every net that a chain of nfet channels (pairs of source and drain
    nets) leads to from them through series nodes: nets not in outside, which holds every net
    that a gate or a label also reaches."""
    tied = set(ring)
    grew = True
    while grew:
        grew = False
        for pair in channels:
            for near, far in (pair, pair[::-1]):
                if near in tied and far not in tied and far not in outside:
                    tied.add(far)
                    grew = True
    return tied


def _holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def _point_on(polygon):
    """A point on the polygon's own area (not in a hole), for probing its net."""
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    return piece.bbox().center()


class CentroidError(Exception):
    """The common-centroid check could not run; one line."""


GRID_NM = 5


def _connected(layout, top):
    """The array's conductors joined through their cuts and named by their labels.

    Poly under the poly.rs marker is a resistor body, not a conductor, and a via3 on capm joins
    capm (the MiM's top plate) to met4 where one off capm joins met3."""
    net = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer):
        return net.make_polygon_layer(layout.layer(*layer))

    poly, marker = drawn(layers.POLY), drawn(layers.POLY_RES)
    licon, li, mcon, met1, via, met2 = (drawn(layer) for layer in (layers.LICON, layers.LI, layers.MCON, layers.MET1, layers.VIA, layers.MET2))
    via2, met3, via3, met4, capm = (drawn(layer) for layer in (layers.VIA2, layers.MET3, layers.VIA3, layers.MET4, layers.CAPM))
    heads, bodies = poly - marker, poly & marker
    via3_plate, via3_met3 = via3 & capm, via3 - capm
    for name, region in (("heads", heads), ("via3_plate", via3_plate), ("via3_met3", via3_met3)):
        net.register(region, name)
    stack = [heads, licon, li, mcon, met1, via, met2, via2, met3, via3_met3, met4, via3_plate, capm]
    for region in stack:
        net.connect(region)
    for lower, upper in ((heads, licon), (licon, li), (li, mcon), (mcon, met1), (met1, via), (via, met2), (met2, via2),
                         (via2, met3), (met3, via3_met3), (via3_met3, met4), (capm, via3_plate), (via3_plate, met4)):
        net.connect(lower, upper)
    for metal, region in ((layers.LI, li), (layers.MET1, met1), (layers.MET2, met2), (layers.MET3, met3), (layers.MET4, met4)):
        net.connect(region, net.make_text_layer(layout.layer(*layers.LABEL_OF[metal])))
    net.extract_netlist()
    return net, heads, bodies.merged(), capm


def _port(circuit, name, findings):
    found = circuit.net_by_name(name) if circuit else None
    if found is None:
        findings.append(f"no net is labelled {name}")
    return found


def _centroids(stages, everything, findings):
    """Each stage's area-weighted centroid held to the centre of everything's bounding box within a grid step."""
    whole = db.Box()
    for box in everything:
        whole += box
    centre = whole.center()
    for k, boxes in stages.items():
        if not boxes:
            continue
        area = sum(box.area() for box in boxes)
        x = sum(box.center().x * box.area() for box in boxes) / area
        y = sum(box.center().y * box.area() for box in boxes) / area
        if abs(x - centre.x) > GRID_NM or abs(y - centre.y) > GRID_NM:
            findings.append(f"stage {k}: its centroid ({x / 1000:.4f}, {y / 1000:.4f}) um lies {x - centre.x:+.1f}, {y - centre.y:+.1f} nm "
                            f"from the array's centre ({centre.x / 1000:.4f}, {centre.y / 1000:.4f}) um")


def _size(box):
    return f"{box.width() / 1000:g} x {box.height() / 1000:g} um"


def _where(box):
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) um"


def common_centroid(gds_path, sizes, kind, cell_name=None):
    """Findings against the common-centroid rule for a resistor (kind "res") or MiM ("mim") array; [] when it holds.

    sizes holds each stage's ResSize or MimSize from the design file. Each stage's segments are
    the chain of bodies from the net labelled Rk to the one labelled Nk, and its units the capm
    shapes on the net labelled Nk. Every segment's w and l and every unit's sides must be the
    design's, their counts its segments or units, the resistor row must end in a dummy on VSS at
    each side, and each stage's centroid must lie within a grid step of the array's centre. A
    missing or unreadable file, a missing cell or an unknown kind raises CentroidError."""
    if kind not in ("res", "mim"):
        raise CentroidError(f"kind {kind!r} is neither res nor mim")
    try:
        layout, top = _read(gds_path, cell_name)
    except GuardRingError as error:
        raise CentroidError(str(error)) from None
    net, heads, bodies, capm = _connected(layout, top)
    circuit = net.netlist().circuit_by_name(top.name)
    findings = []
    if kind == "res":
        _resistors(net, circuit, heads, list(bodies.each()), sizes, findings)
    else:
        _units(net, circuit, capm, sizes, findings)
    return findings


def _resistors(net, circuit, heads, bodies, sizes, findings):
    if not bodies:
        raise CentroidError("no res_xhigh_po body (poly under poly.rs) in the cell")
    ends = []
    for body in bodies:
        box = body.bbox()
        x = box.center().x
        below, above = (net.probe_net(heads, db.Point(x, y)) for y in (box.bottom - GRID_NM, box.top + GRID_NM))
        ends.append((box, below.cluster_id if below else None, above.cluster_id if above else None))
    vss = _port(circuit, "VSS", findings)
    stages, used = {}, set()
    for k, size in enumerate(sizes, 1):
        start, stop = _port(circuit, f"R{k}", findings), _port(circuit, f"N{k}", findings)
        stages[k] = []
        if start is None or stop is None:
            continue
        at = start.cluster_id
        while at != stop.cluster_id:
            following = [index for index, (_, low, high) in enumerate(ends) if index not in used and at in (low, high)]
            if len(following) != 1:
                findings.append(f"stage {k}: the chain from R{k} " + ("ends before it reaches" if not following else "branches on its way to")
                                + f" N{k} after {len(stages[k])} segments")
                break
            index = following[0]
            used.add(index)
            box, low, high = ends[index]
            stages[k].append(box)
            at = high if at == low else low
        if len(stages[k]) != size.segments:
            findings.append(f"stage {k}: {len(stages[k])} segments from R{k} to N{k}, not {size.segments}")
        drawn = (to_nm(size.w_um), to_nm(size.l_um))
        for box in stages[k]:
            if (box.width(), box.height()) != drawn:
                findings.append(f"stage {k}: the segment at {_where(box)} is {_size(box)}, not {size.w_um:g} x {size.l_um:g} um")
    dummies = [index for index, (_, low, high) in enumerate(ends) if vss is not None and low == high == vss.cluster_id]
    left = min(range(len(ends)), key=lambda index: ends[index][0].left)
    right = max(range(len(ends)), key=lambda index: ends[index][0].right)
    for side, index in (("left", left), ("right", right)):
        if index not in dummies:
            findings.append(f"the row's {side} end at {_where(ends[index][0])} is no dummy with both heads on VSS")
    for index, (box, _, _) in enumerate(ends):
        if index not in used and index not in dummies:
            findings.append(f"the segment at {_where(box)} belongs to no stage and is no dummy")
    _centroids(stages, [box for box, _, _ in ends], findings)


def _units(net, circuit, capm, sizes, findings):
    units = list(capm.merged().each())
    if not units:
        raise CentroidError("no capm in the cell")
    ports = {k: _port(circuit, f"N{k}", findings) for k in range(1, len(sizes) + 1)}
    clusters = {port.cluster_id: k for k, port in ports.items() if port is not None}
    stages = {k: [] for k in ports}
    for unit in units:
        box = unit.bbox()
        if not unit.is_box():
            findings.append(f"the capm at {_where(box)} is not a rectangle")
        found = net.probe_net(capm, box.center())
        k = clusters.get(found.cluster_id) if found else None
        if k is None:
            findings.append(f"the unit at {_where(box)} is on no stage's port")
            continue
        stages[k].append(box)
    for k, size in enumerate(sizes, 1):
        if ports[k] is None:
            continue
        if len(stages[k]) != size.units:
            findings.append(f"stage {k}: {len(stages[k])} units on N{k}, not {size.units}")
        drawn = (to_nm(size.w_um), to_nm(size.l_um))
        for box in stages[k]:
            if (box.width(), box.height()) != drawn:
                findings.append(f"stage {k}: the unit at {_where(box)} is {_size(box)}, not {size.w_um:g} x {size.l_um:g} um")
    _centroids(stages, [unit.bbox() for unit in units], findings)


def main(argv=None):
    """python -m bobtau.layout.checks GDS SOURCE_LABEL [CELL]: prints the findings; exit 0 only with none."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python -m bobtau.layout.checks GDS SOURCE_LABEL [CELL]", file=sys.stderr)
        return 2
    try:
        findings = check(*argv)
    except GuardRingError as error:
        print(f"guard ring: cannot check: {error}", file=sys.stderr)
        return 2
    for line in findings:
        print(f"guard ring: {line}")
    if not findings:
        print("guard ring: every nfet is inside a closed p-tap loop on its source net")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
