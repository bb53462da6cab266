import dataclasses
import math
import pathlib
import re

import yaml

from .layout.devices import MimSize, NfetSize, ResSize


class DesignError(ValueError):
    """A design file that can't be used; the message is one line naming the file and the fault."""


KINDS = {
    # kind: ports in order, and the device sections with their sizes
    "nfet_gr": (("D", "G", "S"), {"nfet": NfetSize}),
    # pfet_01v8 has nfet_01v8's least W and L, so NfetSize checks both
    "pfet_nw": (("D", "G", "S"), {"pfet": NfetSize}),
    "res_xhp": (("A", "B", "SUB"), {"res": ResSize}),
    "mim": (("TOP", "BOT"), {"mim": MimSize}),
    "cs_stage": (("IN", "OUT", "VDD", "VSS"), {"nfet": NfetSize, "res": ResSize, "mim": MimSize}),
}
WHOLE = {"nf", "segments", "units"}

STAGE_SECTIONS = KINDS["cs_stage"][1]
RING_KEYS = ("cell", "kind", "vdd_v", "stages")
# the enable, the defined start and the buffer; pfet_01v8 has nfet_01v8's least W and L, so NfetSize checks both
PERIPHERY = {
    "enable": {"inverter": ("nfet", "pfet"), "header": "pfet"},
    "start": {"pull_down": "nfet", "pull_up": "pfet"},
    "buffer": {"first": ("nfet", "pfet"), "gate": ("nfet", "pfet"), "last": ("nfet", "pfet")},
}
# written by bobtau ring --target: what the sizing found, which --check does not read
RING_RECORD = "sizing"
# the extracted capacitance between two ring nodes, as "n1-n2: fF"; each node's wiring_ff then leaves it out
COUPLINGS = "couplings_ff"
RING_PORTS = ("VDD", "VSS", "EN", "OUT")
VDD_MAX_V = 1.98

NFET_MODEL = "sky130_fd_pr__nfet_01v8"
PFET_MODEL = "sky130_fd_pr__pfet_01v8"
RES_MODEL = "sky130_fd_pr__res_xhigh_po"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclasses.dataclass(frozen=True)
class Design:
    path: pathlib.Path
    cell: str
    kind: str
    ports: tuple
    sizes: dict


@dataclasses.dataclass(frozen=True)
class StageSizes:
    nfet: NfetSize
    res: ResSize
    mim: MimSize
    wiring_ff: float = 0.0


@dataclasses.dataclass(frozen=True)
class Ring:
    path: pathlib.Path
    cell: str
    vdd_v: float
    stages: tuple
    kind: str = "ring"
    ports: tuple = RING_PORTS
    record: dict | None = dataclasses.field(default=None, compare=False)
    periphery: dict | None = None
    couplings_ff: tuple = ()  # ((j, k), fF) with node indices from 0 and j < k, in that order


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
    if data.get("kind") == "ring":
        return _ring(path, data)
    unknown = set(data) - {"cell", "kind", "ports"} - {section for _, sections in KINDS.values() for section in sections}
    if unknown:
        raise DesignError(f"{source}: unknown key {sorted(unknown)[0]!r}")
    for key in ("cell", "kind", "ports"):
        if key not in data:
            raise DesignError(f"{source}: missing key {key!r}")
    cell, kind = _cell(source, data["cell"]), data["kind"]
    if kind not in KINDS:
        raise DesignError(f"{source}: unknown device kind {kind!r} (known: {', '.join(sorted([*KINDS, 'ring']))})")
    ports, sections = KINDS[kind]
    if data["ports"] != list(ports):
        raise DesignError(f"{source}: ports of a {kind} cell are {' '.join(ports)}, in that order")
    extra = sorted(set(data) - {"cell", "kind", "ports"} - set(sections))
    if extra:
        raise DesignError(f"{source}: a {kind} cell has no section {extra[0]!r}")
    return Design(path, cell, kind, ports, _sizes(source, "", data, sections))


def _cell(source, cell):
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{source}: cell = {cell!r} is not a cell name")
    return cell


def _sizes(source, where, data, sections, counts=False):
    """The checked sizes of the device sections of data; where prefixes the keys in messages.

    The counts (res.segments, mim.units) default to 1 and are keys of a ring stage only."""
    sizes = {}
    for section, sized in sections.items():
        fields = [field.name for field in dataclasses.fields(sized)]
        optional = {field.name for field in dataclasses.fields(sized) if field.default is not dataclasses.MISSING}
        needed = [name for name in fields if name not in optional]
        given = data.get(section)
        if not isinstance(given, dict):
            raise DesignError(f"{source}: missing section {where}{section!r} with {', '.join(sorted(needed))}")
        allowed = set(fields) if counts else set(needed)
        odd = sorted((set(needed) - set(given)) | (set(given) - allowed))
        if odd:
            key = odd[0]
            if key in needed:
                raise DesignError(f"{source}: {where}{section}.{key} is missing")
            if key in optional:
                raise DesignError(f"{source}: {where}{section}.{key} is a key of a ring stage; this cell draws one device")
            raise DesignError(f"{source}: {where}{section}.{key} is not a key of it")
        size = sized(**{key: _number(source, f"{where}{section}.{key}", given[key], whole=key in WHOLE) for key in fields if key in given})
        try:
            size.check()
        except ValueError as error:
            raise DesignError(f"{source}: {where}{section}: {error}") from None
        sizes[section] = size
    return sizes


def _ring(path, data):
    source = str(path)
    unknown = sorted(set(data) - set(RING_KEYS) - {RING_RECORD, COUPLINGS} - set(PERIPHERY))
    if unknown:
        raise DesignError(f"{source}: {unknown[0]!r} is not a key of a ring file (keys: {', '.join(RING_KEYS)})")
    for key in RING_KEYS:
        if key not in data:
            raise DesignError(f"{source}: missing key {key!r}")
    cell = _cell(source, data["cell"])
    vdd = _number(source, "vdd_v", data["vdd_v"])
    if vdd > VDD_MAX_V:
        raise DesignError(f"{source}: vdd_v = {vdd:g} is above the {VDD_MAX_V} V that nfet_01v8 is rated for")
    stages = data["stages"]
    if not isinstance(stages, list) or not all(isinstance(stage, dict) for stage in stages):
        raise DesignError(f"{source}: stages is a list of stages in ring order, each with nfet, res, mim and an optional wiring_ff")
    if len(stages) < 3 or len(stages) % 2 == 0:
        raise DesignError(f"{source}: {len(stages)} stages; a ring of inverting stages needs an odd number, 3 or more "
                          "(an even ring latches)")
    if RING_RECORD in data and not isinstance(data[RING_RECORD], dict):
        raise DesignError(f"{source}: {RING_RECORD} is the sizing's record, a mapping")
    checked = []
    for k, stage in enumerate(stages, 1):
        where = f"stage {k}: "
        extra = sorted(set(stage) - set(STAGE_SECTIONS) - {"wiring_ff"})
        if extra:
            raise DesignError(f"{source}: {where}{extra[0]!r} is not a key of a stage (nfet, res, mim, wiring_ff)")
        sizes = _sizes(source, where, stage, STAGE_SECTIONS, counts=True)
        wiring = stage.get("wiring_ff", 0)
        if isinstance(wiring, bool) or not isinstance(wiring, (int, float)) or not math.isfinite(wiring) or wiring < 0:
            raise DesignError(f"{source}: {where}wiring_ff = {wiring!r} is not a capacitance of zero or more")
        checked.append(StageSizes(sizes["nfet"], sizes["res"], sizes["mim"], float(wiring)))
    given = [key for key in PERIPHERY if key in data]
    if given and len(given) != len(PERIPHERY):
        missing = [key for key in PERIPHERY if key not in data][0]
        raise DesignError(f"{source}: {', '.join(given)} without {missing!r}; the enable, start and buffer come together")
    periphery = _periphery(source, data) if given else None
    couplings = couplings_of(source, data.get(COUPLINGS, {}), len(checked))
    return Ring(path, cell, vdd, tuple(checked), record=data.get(RING_RECORD), periphery=periphery, couplings_ff=couplings)


def couplings_of(source, given, n, name=COUPLINGS):
    """The checked couplings between ring nodes of {"nJ-nK": fF}: ((j, k), fF) pairs in order, a
    pair named in either order once, with no pair of a node to itself. A message names source, if
    any, and then name."""
    where = f"{source}: {name}" if source else name
    if not isinstance(given, dict):
        raise DesignError(f"{where} is a mapping of node pairs to capacitances, as n1-n2: 3.2")
    found = {}
    for key, value in given.items():
        match = re.fullmatch(r"n(\d+)-n(\d+)", key) if isinstance(key, str) else None
        if not match:
            raise DesignError(f"{where}: {key!r} is not a pair of ring nodes, as n1-n2")
        j, k = int(match[1]) - 1, int(match[2]) - 1
        if not (0 <= j < n and 0 <= k < n):
            raise DesignError(f"{where}: {key} names a node beyond n{n}")
        if j == k:
            raise DesignError(f"{where}: {key} couples a node to itself")
        pair = (min(j, k), max(j, k))
        if pair in found:
            raise DesignError(f"{where}: n{pair[0] + 1}-n{pair[1] + 1} is given twice")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DesignError(f"{where}: {key} = {value!r} is not a capacitance of zero or more")
        found[pair] = float(value)
    return tuple(sorted(found.items()))


def coupling_key(pair):
    return f"n{pair[0] + 1}-n{pair[1] + 1}"


def _periphery(source, data):
    """{section: {part: size or {"nfet": size, "pfet": size}}} of the enable, the start and the buffer."""
    found = {}
    for section, parts in PERIPHERY.items():
        given = data[section]
        if not isinstance(given, dict) or set(given) != set(parts):
            raise DesignError(f"{source}: {section} holds {', '.join(parts)}")
        found[section] = {}
        for part, kinds in parts.items():
            if isinstance(kinds, tuple):
                if not isinstance(given[part], dict) or set(given[part]) != set(kinds):
                    raise DesignError(f"{source}: {section}.{part} holds {' and '.join(kinds)}")
                found[section][part] = {kind: _mos(source, f"{section}.{part}.{kind}", given[part][kind]) for kind in kinds}
            else:
                found[section][part] = _mos(source, f"{section}.{part}", given[part])
    return found


def _mos(source, where, given):
    fields = [field.name for field in dataclasses.fields(NfetSize)]
    if not isinstance(given, dict) or set(given) != set(fields):
        raise DesignError(f"{source}: {where} is {{w_um, l_um, nf}}")
    size = NfetSize(*(_number(source, f"{where}.{key}", given[key], whole=key in WHOLE) for key in fields))
    try:
        size.check()
    except ValueError as error:
        raise DesignError(f"{source}: {where}: {error}") from None
    return size


def _nfet(nets, size):
    return f"XM1 {nets} {NFET_MODEL} W={size.w_um:g} L={size.l_um:g} nf={size.nf}"


def _res(nets, size):
    return f"XR1 {nets} {RES_MODEL} w={size.w_um:g} l={size.l_um:g}"


def _mim(nets, size):
    return f"XC1 {nets} {MIM_MODEL} w={size.w_um:g} l={size.l_um:g}"


def _devices(design):
    """The cell's device cards, with a line saying what the cell holds."""
    sizes = design.sizes
    if design.kind == "nfet_gr":
        return ("One nfet_01v8 inside a p-tap guard ring; the ring and the body are on the source net S.",
                [_nfet("D G S S", sizes["nfet"])])
    if design.kind == "pfet_nw":
        return ("One pfet_01v8 in its n-well; the well's n-tap and the body are on the source net S.",
                [_mos_card("XM1", "D", "G", "S", sizes["pfet"], PFET_MODEL, body="S")])
    if design.kind == "res_xhp":
        return ("One res_xhigh_po inside a p-tap guard ring; the ring is SUB, the resistor's substrate terminal.",
                [_res("A B SUB", sizes["res"])])
    if design.kind == "mim":
        return ("One cap_mim_m3_1; TOP is the met4 plate, BOT the met3 plate.", [_mim("TOP BOT", sizes["mim"])])
    return ("One common-source stage: the nfet and the resistor each in a p-tap guard ring on VSS, the MiM's met3 plate on VSS.",
            [_nfet("OUT IN VSS VSS", sizes["nfet"]), _res("VDD OUT VSS", sizes["res"]), _mim("OUT VSS", sizes["mim"])])


def _mos_card(name, drain, gate, source, size, model, body=None):
    body = body or ("VDD" if model == PFET_MODEL else "VSS")
    return f"{name} {drain} {gate} {source} {body} {model} W={size.w_um:g} L={size.l_um:g} nf={size.nf}"


def _ring_devices(ring):
    """The ring's device cards: stage k drives node nk from its header's rail rk.

    With EN low the start holds n1 low and every even node high through a pfet XMSk, so the odd
    nodes are held low by their own nfets and no node floats. The buffer taps n2, which the start
    holds high, so that OUT's first edge is the ring's first transition and not EN's own."""
    n, parts = len(ring.stages), ring.periphery
    enable, start, buffer = parts["enable"], parts["start"], parts["buffer"]
    cards = [_mos_card("XMEN", "ENB", "EN", "VSS", enable["inverter"]["nfet"], NFET_MODEL),
             _mos_card("XMEP", "ENB", "EN", "VDD", enable["inverter"]["pfet"], PFET_MODEL)]
    for k, stage in enumerate(ring.stages, 1):
        gate = f"n{n if k == 1 else k - 1}"
        cards += [_mos_card(f"XMH{k}", f"r{k}", "ENB", "VDD", enable["header"], PFET_MODEL),
                  *load_cards(k, stage, f"r{k}", f"n{k}", "VSS"),
                  _mos_card(f"XM{k}", f"n{k}", gate, "VSS", stage.nfet, NFET_MODEL),
                  *capacitor_cards(k, stage, f"n{k}", "VSS")]
    cards += dummy_cards(ring, "VSS")
    cards += [_mos_card("XMS1", "n1", "ENB", "VSS", start["pull_down"], NFET_MODEL),
              *(_mos_card(f"XMS{k}", f"n{k}", "EN", "VDD", start["pull_up"], PFET_MODEL) for k in range(2, n, 2)),
              _mos_card("XMB1N", "b1", "n2", "VSS", buffer["first"]["nfet"], NFET_MODEL),
              _mos_card("XMB1P", "b1", "n2", "VDD", buffer["first"]["pfet"], PFET_MODEL),
              _mos_card("XMB2NA", "b2", "b1", "x2", buffer["gate"]["nfet"], NFET_MODEL),
              _mos_card("XMB2NB", "x2", "EN", "VSS", buffer["gate"]["nfet"], NFET_MODEL),
              _mos_card("XMB2PA", "b2", "b1", "VDD", buffer["gate"]["pfet"], PFET_MODEL),
              _mos_card("XMB2PB", "b2", "EN", "VDD", buffer["gate"]["pfet"], PFET_MODEL),
              _mos_card("XMB3N", "OUT", "b2", "VSS", buffer["last"]["nfet"], NFET_MODEL),
              _mos_card("XMB3P", "OUT", "b2", "VDD", buffer["last"]["pfet"], PFET_MODEL)]
    evens = [f"n{k}" for k in range(2, n, 2)]
    high = evens[0] if len(evens) == 1 else f"{', '.join(evens[:-1])} and {evens[-1]}"
    about = (f"{n} common-source stages, each fed through a pfet header (gate ENB); with EN low n1 is held low and {high} high, "
             "and OUT is low. OUT is n2 through an inverter, a NAND with EN and an inverter.")
    return about, cards


# the devices of the ring's own stages and their supply, against what the enable, start and buffer add
_CORE_CARD = re.compile(r"XM\d+$|XMH\d+$|XR\d+(_\d+)?$|XRD\d+$|XC\d+(_\d+)?$|XMEN$|XMEP$")


def periphery_cards(ring, behind=False):
    """{node index from 0: [(name, drain, gate, source, body, model, size words)]} of the start and
    buffer devices on ring node k, and with behind every device behind them (the buffer's later
    gates) up to a supply, EN, ENB or another ring node; empty for a ring without its periphery."""
    if ring.periphery is None:
        return {}
    n = len(ring.stages)
    nodes = {f"n{k}" for k in range(1, n + 1)}
    stops = nodes | {"VDD", "VSS", "EN", "ENB"}
    cards = [card.split() for card in _ring_devices(ring)[1] if not _CORE_CARD.match(card.split()[0])]
    found = {}
    for k in range(n):
        node, reached, nets = f"n{k + 1}", [], set()
        while True:
            more = [card for card in cards if card not in reached and (node in card[1:5] or nets & set(card[1:5]))]
            if not more:
                break
            reached += more
            if not behind:
                break
            nets |= {net for card in more for net in card[1:5] if net not in stops}
        if reached:
            found[k] = [(card[0], *card[1:5], card[5], " ".join(card[6:])) for card in reached]
    return found


def load_cards(k, stage, rail, node, vss):
    """Stage k's load: res.segments equal segments in series from rail to node, through s{k}_1 ...

    A single segment keeps the name XR{k}, so that a file written before the counts gives the same netlist."""
    size, count = stage.res, stage.res.segments
    if count == 1:
        return [f"XR{k} {rail} {node} {vss} {RES_MODEL} w={size.w_um:g} l={size.l_um:g}"]
    nodes = [rail, *(f"s{k}_{j}" for j in range(1, count)), node]
    return [f"XR{k}_{j} {nodes[j - 1]} {nodes[j]} {vss} {RES_MODEL} w={size.w_um:g} l={size.l_um:g}" for j in range(1, count + 1)]


def capacitor_cards(k, stage, node, vss):
    """Stage k's MiM: mim.units equal units in parallel, each its own instance (no m=)."""
    size, count = stage.mim, stage.mim.units
    if count == 1:
        return [f"XC{k} {node} {vss} {MIM_MODEL} w={size.w_um:g} l={size.l_um:g}"]
    return [f"XC{k}_{u} {node} {vss} {MIM_MODEL} w={size.w_um:g} l={size.l_um:g}" for u in range(1, count + 1)]


def dummy_cards(ring, vss):
    """The resistor array's two end dummies, stage 1's segment with every terminal on vss, where the
    loads are segmented (drawn as an array); none otherwise."""
    if any(stage.res.segments < 2 for stage in ring.stages):
        return []
    size = ring.stages[0].res
    return [f"XRD{end} {vss} {vss} {vss} {RES_MODEL} w={size.w_um:g} l={size.l_um:g}" for end in (1, 2)]


RES_ARRAY_CELL = "bobtau_res_array"
MIM_ARRAY_CELL = "bobtau_mim_array"


def res_array_ports(ring):
    return tuple(port for k in range(1, len(ring.stages) + 1) for port in (f"R{k}", f"N{k}")) + ("VSS",)


def mim_array_ports(ring):
    return tuple(f"N{k}" for k in range(1, len(ring.stages) + 1)) + ("VSS",)


def array_subcircuits(ring):
    """{cell: SPICE text} of the ring's resistor and MiM arrays."""
    res = [card for k, stage in enumerate(ring.stages, 1) for card in load_cards(k, stage, f"R{k}", f"N{k}", "VSS")]
    mim = [card for k, stage in enumerate(ring.stages, 1) for card in capacitor_cards(k, stage, f"N{k}", "VSS")]
    n = len(ring.stages)
    about = {RES_ARRAY_CELL: f"The loads of the {n} ring stages, Rk at the header's end and Nk at the ring node, "
                             "in one common-centroid row with a dummy segment on VSS at each end.",
             MIM_ARRAY_CELL: f"The MiMs of the {n} ring stages in two mirrored rows on one met3 bottom plate on VSS; "
                             "Nk is stage k's top plates."}
    cards = {RES_ARRAY_CELL: (res_array_ports(ring), res + dummy_cards(ring, "VSS")), MIM_ARRAY_CELL: (mim_array_ports(ring), mim)}
    return {cell: _text(cell, ring.path, about[cell], ports, body) for cell, (ports, body) in cards.items()}


def _text(cell, path, about, ports, cards):
    return "\n".join([
        f"* {cell}: schematic netlist written by `bobtau layout` from {path.as_posix()}; do not edit, regenerate.",
        f"* {about}",
        f".subckt {cell} {' '.join(ports)}",
        *cards,
        ".ends",
        "",
    ])


def subcircuit(design):
    """The cell's schematic netlist as SPICE text, written from the design file."""
    about, cards = _ring_devices(design) if design.kind == "ring" else _devices(design)
    return _text(design.cell, design.path, about, design.ports, cards)
