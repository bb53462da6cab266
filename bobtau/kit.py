import functools
import math
import os
import re
from pathlib import Path

from .layout.rules import RES_XHIGH_PO_WIDTHS_UM

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_FILES = {"typ": "nom", "low": "low", "high": "high"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# subckt sky130_fd_pr__res_xhigh_po, continuous/models_resistors.spice
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
CROWDING_PER_UM = 0.0672
CROWDING_BELOW_UM = 0.69
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
BODY_TC1, BODY_TC1_PER_OHM, BODY_TC2 = -1.47e-3, -5e-7, 2.7e-6
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
TNOM_C = 25.0


class KitError(ValueError):
    """A size, corner or kit file that can't be used; the message is one line."""


def parameter_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's parameter files can't be found")
    return Path(root, "sky130A/libs.tech/combined/continuous")


def parameter(kind, corner, name, folder=None):
    """One .param of parameters_{kind}_{corner}.spice at corner_factor 1, without its Monte Carlo term."""
    if kind == "fet":
        if corner not in PROCESSES:
            raise KitError(f"process corner {corner!r} is not one of {' '.join(PROCESSES)}")
        stem = corner
    elif kind in ("res", "cap"):
        if corner not in PASSIVE_FILES:
            raise KitError(f"{kind} corner {corner!r} is not one of {' '.join(PASSIVE_FILES)}")
        stem = PASSIVE_FILES[corner]
    else:
        raise KitError(f"no parameter file of kind {kind!r}")

    path = Path(folder or parameter_folder(), f"parameters_{kind}_{stem}.spice")
    try:
        stat = path.stat()
    except OSError as error:
        raise KitError(f"{path}: can't read it for {name} ({error.strerror})") from None
    return _parameter(path, stat.st_mtime_ns, stat.st_size, name)


# read again only when the file changes
@functools.lru_cache(maxsize=256)
def _parameter(path, modified_ns, size, name):
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise KitError(f"{path}: can't read it for {name} ({error.strerror})") from None
    places = [n for n, line in enumerate(lines) if re.match(rf"\.param\s+{re.escape(name)}\s*=", line.strip(), re.I)]
    if len(places) != 1:
        raise KitError(f"{path}: {len(places)} lines set {name}, not one")
    card = lines[places[0]].strip()
    following = next((line.strip() for line in lines[places[0] + 1:] if line.strip()), "")
    if following.startswith("+"):
        raise KitError(f"{path}: the card of {name} goes on past its line")

    # MC_PR_SWITCH is 0 in every corner section, so only the braced nominal-plus-corner term counts.
    form = (rf"\.param\s+{re.escape(name)}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
            rf"\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*A?GAUSS\(\s*[^()]*\)")
    found = re.fullmatch(form, card, re.I)
    if not found:
        raise KitError(f"{path}: the line of {name} is not of the form {{A+corner_factor*B}} + its MC term")
    return float(found[1]) + float(found[2])


def finite_positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KitError(f"{what} = {value!r} is not a finite positive number")
    return float(value)


def count(value, what):
    """A whole number of segments or units, 1 or more."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 1 or int(value) != value:
        raise KitError(f"{what} = {value!r} is not a whole number of 1 or more")
    return int(value)


def res_xhigh_po(w_um, l_um, process="tt", res="typ", temp_c=25.0, folder=None, segments=1):
    """Ohms between r0 and r1 at zero bias, with the model card's temperature coefficients, of
    segments equal resistors in series, each l_um long with its two heads.

    ngspice 45 applies no coefficient to the body, so away from 25 C it reads otherwise.
    """
    segments = count(segments, "res_xhigh_po segments")
    w = finite_positive(w_um, "res_xhigh_po w_um")
    l = body_length(l_um)
    if not any(math.isclose(w, listed, rel_tol=0, abs_tol=1e-6) for listed in RES_XHIGH_PO_WIDTHS_UM):
        raise KitError(f"res_xhigh_po w_um = {w:g} is not a width the kit offers: {RES_XHIGH_PO_WIDTHS_UM}")
    factor = body_factor(temp_c, res, folder)

    rs = parameter("res", res, "sw_sky130_fd_pr__res_xhigh_po_rs", folder)
    head_factor = parameter("res", res, "sw_poly_head_res", folder)
    polycd = parameter("fet", process, "sw_polycd", folder)

    # The card adds sw_polycd, a length in metres, to widths in um, so the process corner barely moves R.
    leff = l - LENGTH_LOSS_UM
    weff = w - WIDTH_LOSS_UM + 2 * polycd
    wbody = weff - CROWDING_PER_UM * max(CROWDING_BELOW_UM - w, 0.0)
    head = HEAD_OHM_UM / (wbody + HEAD_WIDTH_UM) * head_factor
    body = rs * leff / wbody

    dt = temp_c - TNOM_C
    return segments * (body * factor + 2 * head * (1 + HEAD_TC1 * dt + HEAD_TC2 * dt**2))


def body_length(l_um):
    l = finite_positive(l_um, "res_xhigh_po l_um")
    if l <= LENGTH_LOSS_UM:
        raise KitError(f"res_xhigh_po l_um = {l:g} leaves no body: it must exceed {LENGTH_LOSS_UM}")
    return l


def cap_mim_m3_1(w_um, l_um, cap="typ", folder=None, units=1):
    """Farads of units MiM capacitors in parallel, each drawn w by l."""
    units = count(units, "cap_mim_m3_1 units")
    w = finite_positive(w_um, "cap_mim_m3_1 w_um")
    l = finite_positive(l_um, "cap_mim_m3_1 l_um")
    ca = parameter("cap", cap, "sw_cap_mim_ca", folder)
    dw_um = parameter("cap", cap, "sw_cap_mim_dw", folder) * 1e6
    return units * ca * (w + dw_um) * (l + dw_um)


RES_FAMILY = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d)p(\d\d))?", re.I)
FIXED_WIDTHS = {f"{width:.2f}".replace(".", "p"): width for width in RES_XHIGH_PO_WIDTHS_UM}


def resistor_width(model, options):
    """The width of a res_xhigh_po instance: from a fixed-width name such as _0p35, or from its w=."""
    found = RES_FAMILY.fullmatch(model)
    if not found:
        raise KitError(f"{model} is not a res_xhigh_po")
    if not found[1]:
        if "w" not in options:
            raise KitError(f"{model} without w=")
        return options["w"]
    if "w" in options:
        raise KitError(f"{model} has its width in its name; ngspice would ignore w=")
    width = FIXED_WIDTHS.get(f"{found[1]}p{found[2]}")
    if width is None:
        raise KitError(f"{model} is not a width the kit offers")
    return width


def body_factor(temp_c, res="typ", folder=None):
    """The body's stated temperature factor, 1 + tc1 dT + tc2 dT^2 about 25 C, at a resistor corner."""
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise KitError(f"temp_c = {temp_c!r} is not a finite number")
    rs = parameter("res", res, "sw_sky130_fd_pr__res_xhigh_po_rs", folder)
    dt = temp_c - TNOM_C
    return 1 + (BODY_TC1 + BODY_TC1_PER_OHM * rs) * dt + BODY_TC2 * dt**2


def corrected_length(l_um, temp_c, res="typ", folder=None):
    """The l that makes ngspice read kit.py's R at temp_c: the body stretched by its factor.

    ngspice applies no coefficient to the body, so only the body is scaled; the heads keep what
    ngspice gives them. The model's substrate capacitance and its voltage term follow l, so they
    move with the factor too (about 0.2 fF a terminal at 0.35 x 10.5 um)."""
    return LENGTH_LOSS_UM + (body_length(l_um) - LENGTH_LOSS_UM) * body_factor(temp_c, res, folder)


def correct_resistors(netlist, temp_c, res="typ", folder=None):
    """The netlist with the l of every res_xhigh_po instance rewritten for temp_c; (text, count).

    It takes both forms: sky130_fd_pr__res_xhigh_po w= l= and Magic's sky130_fd_pr__res_xhigh_po_0p35 l=.
    A line of the family that is not such an instance fails, and so does a netlist without one."""
    body_factor(temp_c, res, folder)
    lines, count = [], 0
    given = netlist.split("\n")
    for number, line in enumerate(given, 1):
        words = line.split()
        family = [k for k, word in enumerate(words) if RES_FAMILY.fullmatch(word)]
        if line.lstrip().startswith("*"):
            lines.append(line)
            continue
        if not family:
            if RES_FAMILY.search(line):
                raise KitError(f"line {number}: {line.strip()!r} names res_xhigh_po but is not an instance of it")
            lines.append(line)
            continue
        following = next((later for later in given[number:] if later.strip() and not later.lstrip().startswith("*")), "")
        if following.lstrip().startswith("+"):
            raise KitError(f"line {number}: a res_xhigh_po instance goes on past its line")
        if len(family) != 1 or not words[0][:1].upper() == "X" or family[0] < 2:
            raise KitError(f"line {number}: {line.strip()!r} is not one res_xhigh_po instance")
        model = RES_FAMILY.fullmatch(words[family[0]])
        options = {}
        for word in words[family[0] + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not re.fullmatch(NUMBER, value) or key.lower() in options:
                raise KitError(f"line {number}: can't read {word!r} of a res_xhigh_po instance")
            options[key.lower()] = float(value)
        if "l" not in options:
            raise KitError(f"line {number}: a res_xhigh_po instance without l=")
        try:
            width = resistor_width(words[family[0]], options)
        except KitError as error:
            raise KitError(f"line {number}: {error}") from None
        # refuses a width or length the kit does not offer
        res_xhigh_po(width, options["l"], "tt", res, temp_c, folder)
        rewritten = corrected_length(options["l"], temp_c, res, folder)
        words = [f"l={rewritten:.9g}" if word.lower().startswith("l=") and k > family[0] else word for k, word in enumerate(words)]
        lines.append(" ".join(words))
        count += 1
    if not count:
        raise KitError("the netlist holds no res_xhigh_po instance to correct")
    return "\n".join(lines), count
