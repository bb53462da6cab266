SUPPLIES = {"VDD": "top", "VSS": "bottom"}
OUTPUTS = ("OUT",)
XSCHEM_VERSION = "3.4.7"

# symbol grid, in xschem units
HALF_WIDTH = 80
HALF_HEIGHT = 60
STUB = 20
PITCH = 40


def direction(port):
    """inout for a supply, out for an output, in for the rest; the same in the symbol and the LEF."""
    if port in SUPPLIES:
        return "inout"
    return "out" if port in OUTPUTS else "in"


def side(port):
    if port in SUPPLIES:
        return SUPPLIES[port]
    return "right" if port in OUTPUTS else "left"


def _pins(ports):
    """(port, x, y, stub end x, stub end y) of each port, in the subcircuit's order."""
    placed = []
    for where in ("top", "bottom", "left", "right"):
        group = [port for port in ports if side(port) == where]
        for k, port in enumerate(group):
            offset = (k - (len(group) - 1) / 2) * PITCH
            if where in ("top", "bottom"):
                edge = -HALF_HEIGHT if where == "top" else HALF_HEIGHT
                tip = edge - STUB if where == "top" else edge + STUB
                placed.append((port, offset, tip, offset, edge))
            else:
                edge = -HALF_WIDTH if where == "left" else HALF_WIDTH
                tip = edge - STUB if where == "left" else edge + STUB
                placed.append((port, tip, offset, edge, offset))
    return sorted(placed, key=lambda pin: ports.index(pin[0]))


def _number(value):
    return f"{value:g}"


def symbol(cell, ports, source):
    """The xschem symbol of a subcircuit cell, as text.

    Its spice_sym_def includes ../cells/CELL.spice beside the folder the symbol is found in, so a
    schematic that places it netlists to a deck that ngspice runs with the kit's models alone."""
    if len(set(ports)) != len(ports) or not ports:
        raise ValueError(f"{cell}: the ports {' '.join(ports)} are not one name each")
    include = f"[file normalize [file dirname [abs_sym_path {cell}.sym]]/../cells/{cell}.spice]"
    lines = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
        f"* {cell}: symbol written by `bobtau layout` from {source}; do not edit, regenerate",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="tcleval(.include {include})"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body and stubs
    corners = [(-HALF_WIDTH, -HALF_HEIGHT), (HALF_WIDTH, -HALF_HEIGHT), (HALF_WIDTH, HALF_HEIGHT), (-HALF_WIDTH, HALF_HEIGHT)]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")
    pins = _pins(list(ports))
    for _, x, y, edge_x, edge_y in pins:
        lines.append(f"L 4 {_number(x)} {_number(y)} {_number(edge_x)} {_number(edge_y)} {{}}")

    # pins, in the subcircuit's order
    for port, x, y, _, _ in pins:
        lines.append(f"B 5 {_number(x - 2.5)} {_number(y - 2.5)} {_number(x + 2.5)} {_number(y + 2.5)} "
                     f"{{name={port} dir={direction(port)}}}")

    # names
    lines.append(f"T {{@symname}} {-HALF_WIDTH + 10} -10 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH + 5} {-HALF_HEIGHT + 5} 0 0 0.2 0.2 {{}}")
    for port, x, y, edge_x, edge_y in pins:
        where = side(port)
        if where == "top":
            lines.append(f"T {{{port}}} {_number(edge_x + 5)} {_number(edge_y + 3)} 0 0 0.2 0.2 {{}}")
        elif where == "bottom":
            lines.append(f"T {{{port}}} {_number(edge_x + 5)} {_number(edge_y - 15)} 0 0 0.2 0.2 {{}}")
        elif where == "left":
            lines.append(f"T {{{port}}} {_number(edge_x + 5)} {_number(edge_y - 7)} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} {_number(edge_x - 5)} {_number(edge_y - 7)} 0 1 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"
