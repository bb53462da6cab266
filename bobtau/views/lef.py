import klayout.db as db

from ..layout import layers
from . import symbol

# the kit's LEF names of the metals a block can obstruct, bottom up
METALS = (("li1", layers.LI), ("met1", layers.MET1), ("met2", layers.MET2), ("met3", layers.MET3), ("met4", layers.MET4))
USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


class LefError(ValueError):
    """A cell whose drawing can't give its abstract; one line."""


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _rect(box, dbu):
    return f"RECT {_um(box.left, dbu)} {_um(box.bottom, dbu)} {_um(box.right, dbu)} {_um(box.top, dbu)} ;"


def _region(cell, layer):
    index = cell.layout().find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def port_shapes(cell, ports):
    """{port: [(LEF metal, box)]}: each port's pin shapes under its label, on the label's own metal."""
    found = {port: [] for port in ports}
    for name, metal in METALS:
        label_index = cell.layout().find_layer(*layers.LABEL_OF[metal])
        pin_index = cell.layout().find_layer(*layers.PIN_OF[metal])
        if label_index is None:
            continue
        pins = [shape.bbox() for shape in cell.shapes(pin_index).each()] if pin_index is not None else []
        for text in cell.shapes(label_index).each():
            if not text.is_text():
                continue
            port = text.text_string
            if port not in found:
                raise LefError(f"{cell.name}: label {port} on {name} is no port of {' '.join(ports)}")
            under = [box for box in pins if box.contains(text.text_pos)]
            if not under:
                raise LefError(f"{cell.name}: label {port} on {name} has no pin shape under it")
            found[port] += [(name, box) for box in under]
    missing = [port for port, shapes in found.items() if not shapes]
    if missing:
        raise LefError(f"{cell.name}: port {missing[0]} has no labelled pin shape")
    return found


def boundary(cell):
    index = cell.layout().find_layer(*layers.PR_BOUNDARY)
    boxes = [] if index is None else [shape.bbox() for shape in cell.shapes(index).each()]
    if len(boxes) != 1:
        raise LefError(f"{cell.name}: {len(boxes)} boundary boxes on {layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]}, not one")
    return boxes[0]


def abstract(cell, ports, source):
    """The LEF abstract of a drawn block, as text: its boundary as SIZE, each port's labelled metal as
    its PORT, and every other shape of li1 to met4 merged under OBS."""
    dbu = cell.layout().dbu
    edge = boundary(cell)
    shapes = port_shapes(cell, ports)
    lines = [
        f"# {cell.name}: abstract written by `bobtau layout` from {source}; do not edit, regenerate",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        # LEF places the geometry at its own coordinates plus ORIGIN, so the boundary starts at 0 0
        f"  ORIGIN {_um(-edge.left, dbu)} {_um(-edge.bottom, dbu)} ;",
        f"  SIZE {_um(edge.width(), dbu)} BY {_um(edge.height(), dbu)} ;",
    ]
    for port in ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS[symbol.direction(port)]} ;",
                  f"    USE {USES.get(port, 'SIGNAL')} ;",
                  "    PORT"]
        for name, _ in METALS:
            boxes = sorted(box for metal, box in shapes[port] if metal == name)
            if boxes:
                lines.append(f"      LAYER {name} ;")
                lines += [f"        {_rect(box, dbu)}" for box in boxes]
        lines += ["    END", f"  END {port}"]

    # obstructions; the MiM top plates count on met4
    lines.append("  OBS")
    for name, metal in METALS:
        region = _region(cell, metal)
        if metal == layers.MET4:
            region = (region + _region(cell, layers.CAPM)).merged()
        region -= db.Region([box for port in ports for metal_name, box in shapes[port] if metal_name == name])
        pieces = list(region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
        if not all(piece.is_box() for piece in pieces):
            raise LefError(f"{cell.name}: {name} holds a shape that is not Manhattan")
        boxes = sorted(piece.bbox() for piece in pieces)
        if boxes:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {_rect(box, dbu)}" for box in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
