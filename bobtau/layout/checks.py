import pathlib
import sys

import klayout.db as db

from . import layers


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
    net. A missing or unreadable file, a missing cell or a cell without an nfet raises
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
        elif not any(ring.cluster_id in ends for ring in named):
            findings.append(f"{at}: neither its source nor its drain is connected to its guard ring ({source_label})")
    return findings


def _holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def _point_on(polygon):
    """A point on the polygon's own area (not in a hole), for probing its net."""
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    return piece.bbox().center()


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
