"""Design files (designs/*.yaml): one cell each, read and checked, and its schematic netlist."""

import dataclasses
import math
import pathlib

import yaml

from .layout.devices import MimSize, NfetSize, ResSize


class DesignError(ValueError):
    """A design file that can't be used; the message is one line naming the file and the fault."""


KINDS = {
    # kind: ports in order, the device section, its keys and its size
    "nfet_gr": (("D", "G", "S"), "nfet", {"w_um", "l_um", "nf"}, NfetSize),
    "res_xhp": (("A", "B", "SUB"), "res", {"w_um", "l_um"}, ResSize),
    "mim": (("TOP", "BOT"), "mim", {"w_um", "l_um"}, MimSize),
}
WHOLE = {"nf"}

NFET_MODEL = "sky130_fd_pr__nfet_01v8"
RES_MODEL = "sky130_fd_pr__res_xhigh_po"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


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
    unknown = set(data) - {"cell", "kind", "ports"} - {entry[1] for entry in KINDS.values()}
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
    ports, section, keys, sized = KINDS[kind]
    if data["ports"] != list(ports):
        raise DesignError(f"{source}: ports of a {kind} cell are {' '.join(ports)}, in that order")
    sizes = data.get(section)
    if not isinstance(sizes, dict):
        raise DesignError(f"{source}: missing section {section!r} with {', '.join(sorted(keys))}")
    if set(sizes) != keys:
        odd = sorted(set(sizes) ^ keys)[0]
        raise DesignError(f"{source}: {section}.{odd} is " + ("missing" if odd in keys else "not a key of it"))
    fields = [field.name for field in dataclasses.fields(sized)]
    size = sized(*(_number(source, f"{section}.{key}", sizes[key], whole=key in WHOLE) for key in fields))
    try:
        size.check()
    except ValueError as error:
        raise DesignError(f"{source}: {section}: {error}") from None
    return Design(path, cell, kind, ports, size)


def _device(design):
    """The cell's one device card, with a line saying what the cell holds."""
    size = design.size
    if design.kind == "nfet_gr":
        return ("One nfet_01v8 inside a p-tap guard ring; the ring and the body are on the source net S.",
                f"XM1 D G S S {NFET_MODEL} W={size.w_um:g} L={size.l_um:g} nf={size.nf}")
    if design.kind == "res_xhp":
        return ("One res_xhigh_po inside a p-tap guard ring; the ring is SUB, the resistor's substrate terminal.",
                f"XR1 A B SUB {RES_MODEL} w={size.w_um:g} l={size.l_um:g}")
    return ("One cap_mim_m3_1; TOP is the met4 plate, BOT the met3 plate.",
            f"XC1 TOP BOT {MIM_MODEL} w={size.w_um:g} l={size.l_um:g}")


def subcircuit(design):
    """The cell's schematic netlist as SPICE text, written from the design file."""
    about, card = _device(design)
    lines = [
        f"* {design.cell}: schematic netlist written by `bobtau layout` from {design.path.as_posix()}; do not edit, regenerate.",
        f"* {about}",
        f".subckt {design.cell} {' '.join(design.ports)}",
        card,
        ".ends",
        "",
    ]
    return "\n".join(lines)
