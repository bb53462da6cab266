"""Design files (designs/*.yaml): reading, the schema, and the cell's SPICE subcircuit.

A design file describes one cell: its name, its kind (which primitive or block draws it), its
ports in the order of the symbol and the LEF, and every device size in um. `bobtau layout`
draws the layout from it and writes the schematic netlist from it, never from the drawing, so
that LVS compares two views made apart.
"""

import dataclasses
import math
import pathlib

import yaml

from .layout.devices import NfetSize


class DesignError(ValueError):
    """A design file that can't be used; the message is one line naming the file and the fault."""


KINDS = {
    # kind: (ports in order, the device section and its keys)
    "nfet_gr": (("D", "G", "S"), "nfet", {"w_um", "l_um", "nf"}),
}

NFET_MODEL = "sky130_fd_pr__nfet_01v8"


@dataclasses.dataclass(frozen=True)
class Design:
    path: pathlib.Path
    cell: str
    kind: str
    ports: tuple
    size: object


def _number(source, key, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{source}: {key} = {value!r} is not a finite number")
    if whole and int(value) != value:
        raise DesignError(f"{source}: {key} = {value!r} is not a whole number")
    if value <= 0:
        raise DesignError(f"{source}: {key} = {value!r} must be above zero")
    return int(value) if whole else float(value)


def load(path):
    """Read and check one design file; raise DesignError with one line on any fault."""
    path = pathlib.Path(path)
    source = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{source}: no such design file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{source}: cannot be read ({error.__class__.__name__})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        where = getattr(error, "problem_mark", None)
        line = f" at line {where.line + 1}" if where else ""
        raise DesignError(f"{source}: not valid YAML{line}") from None
    if not isinstance(data, dict):
        raise DesignError(f"{source}: a design file is a YAML mapping with cell, kind, ports and the device sizes")
    unknown = set(data) - {"cell", "kind", "ports"} - {section for _, section, _ in KINDS.values()}
    if unknown:
        raise DesignError(f"{source}: unknown key {sorted(unknown)[0]!r}")
    for key in ("cell", "kind", "ports"):
        if key not in data:
            raise DesignError(f"{source}: missing key {key!r}")
    cell, kind = data["cell"], data["kind"]
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{source}: cell = {cell!r} is not a cell name")
    if kind not in KINDS:
        raise DesignError(f"{source}: unknown device kind {kind!r} (known: {', '.join(sorted(KINDS))})")
    ports, section, keys = KINDS[kind]
    if data["ports"] != list(ports):
        raise DesignError(f"{source}: ports of a {kind} cell are {' '.join(ports)}, in that order")
    sizes = data.get(section)
    if not isinstance(sizes, dict):
        raise DesignError(f"{source}: missing section {section!r} with {', '.join(sorted(keys))}")
    if set(sizes) != keys:
        odd = sorted(set(sizes) ^ keys)[0]
        raise DesignError(f"{source}: {section}.{odd} is " + ("missing" if odd in keys else "not a key of it"))
    size = NfetSize(_number(source, f"{section}.w_um", sizes["w_um"]), _number(source, f"{section}.l_um", sizes["l_um"]),
                    _number(source, f"{section}.nf", sizes["nf"], whole=True))
    try:
        size.check()
    except ValueError as error:
        raise DesignError(f"{source}: {section}: {error}") from None
    return Design(path, cell, kind, ports, size)


def subcircuit(design):
    """The cell's schematic netlist as SPICE text, written from the design file."""
    size = design.size
    lines = [
        f"* {design.cell}: schematic netlist written by `bobtau layout` from {design.path.as_posix()}; do not edit, regenerate.",
        "* One nfet_01v8 inside a p-tap guard ring; the ring and the body are on the source net S.",
        f".subckt {design.cell} {' '.join(design.ports)}",
        f"XM1 D G S S {NFET_MODEL} W={size.w_um:g} L={size.l_um:g} nf={size.nf}",
        ".ends",
        "",
    ]
    return "\n".join(lines)
