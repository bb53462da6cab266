import hashlib
import json
import math
import os
import re
import shutil
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

from . import spice

POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1}
FIGURES = ("vgs", "vds", "id", "gm", "gds", "cgs", "cgd", "cdb")
FREQUENCY_HZ = 1e6
STEP_V = 1e-3
CACHE_FORMAT = 1
ABSOLUTE_ZERO_C = -273.15


class OpError(ValueError):
    """A request that can't be met; the message is one line."""


@dataclass(frozen=True)
class Request:
    device: str
    w: float
    l: float
    nf: int
    corner: str
    vds: float
    id: float
    vdd: float
    # drain and source diffusion (um^2, um); zero leaves the kit's defaults, which draw no junction
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"


def limits(device, corner):
    """The kit's least and greatest L and W a finger (um), over every bin of the device's model."""
    if device not in POLARITY:
        raise OpError(f"unknown device {device!r}: bobtau op knows {' and '.join(POLARITY)}")
    try:
        header = spice.models(corner)
    except spice.SpiceError as error:
        raise OpError(str(error)) from None
    name = f"sky130_fd_pr__{device}"
    for line in header:
        if not line.startswith(".include "):
            continue
        path = Path(line.split(None, 1)[1].strip("\"'"))
        try:
            text = path.read_text(errors="replace")
        except OSError:
            continue
        body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.S | re.M | re.I)
        if not body:
            continue
        instance = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body[0], re.M)
        if not instance:
            raise OpError(f"{path}: the subcircuit {name} has no transistor line")
        bins = [block for block in re.split(r"(?im)^\.model\s+", body[0])[1:] if block.lower().startswith(instance[1].lower() + ".")]
        figures = {key: [] for key in ("lmin", "lmax", "wmin", "wmax")}
        for block in bins:
            for key in figures:
                found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", block)
                if not found:
                    raise OpError(f"{path}: a bin of {instance[1]} has no {key}")
                figures[key].append(float(found[1]) * 1e6)
        if not bins:
            raise OpError(f"{path}: no model bins of {instance[1]}")
        return min(figures["lmin"]), max(figures["lmax"]), min(figures["wmin"]), max(figures["wmax"])
    raise OpError(f"the kit's section {corner} defines no {name}")


def check(request):
    lmin, lmax, wmin, wmax = limits(request.device, request.corner)
    for name, number in (("w", request.w), ("l", request.l), ("vds", request.vds), ("id", request.id), ("vdd", request.vdd)):
        if not (math.isfinite(number) and number > 0):
            raise OpError(f"--{name} must be a finite number greater than zero, not {number:g}")
    if isinstance(request.nf, bool) or not isinstance(request.nf, int) or request.nf < 1:
        raise OpError(f"--nf must be a whole number of at least 1, not {request.nf!r}")
    finger = request.w / request.nf
    # the bins' bounds are rounded a little outside the drawn sizes they serve
    if request.l < round(lmin, 3) or request.l > round(lmax, 3):
        raise OpError(f"L = {request.l:g} um is outside the kit's {round(lmin, 3):g} to {round(lmax, 3):g} um for {request.model}")
    if finger < round(wmin, 3) or finger > round(wmax, 3):
        raise OpError(f"W/nf = {finger:g} um is outside the kit's {round(wmin, 3):g} to {round(wmax, 3):g} um a finger for {request.model}")
    for name, number in (("ad", request.ad), ("as", request.as_), ("pd", request.pd), ("ps", request.ps)):
        if not (math.isfinite(number) and number >= 0):
            raise OpError(f"--{name} must be a finite number of at least zero, not {number:g}")
    if request.vds > request.vdd:
        raise OpError(f"--vds {request.vds:g} V lies above --vdd {request.vdd:g} V")


def deck(request, temps):
    p = POLARITY[request.device]
    omega = 2 * math.pi * FREQUENCY_HZ
    lines = [f"* bobtau op: {request.model} W = {request.w:g} L = {request.l:g} nf = {request.nf} at {request.corner}",
             *spice.models(request.corner),
             f"vd d 0 dc {p * request.vds:.9g} ac 0",
             "vg g 0 dc 0 ac 0",
             f"xm d g 0 0 {request.model} w={request.w:.9g} l={request.l:.9g} nf={request.nf}"
             + "".join(f" {name}={value:.9g}" for name, value in (("ad", request.ad), ("as", request.as_), ("pd", request.pd), ("ps", request.ps)) if value),
             ".control",
             f"foreach t {' '.join(f'{temp:.9g}' for temp in temps)}",
             "option temp=$t",
             "let temp_now = $t",
             "print temp_now",
             f"dc vg 0 {p * request.vdd:.9g} {p * STEP_V:.9g}",
             f"let idv = {-p}*i(vd)",
             "let id_low = idv[0]",
             "let id_high = idv[length(idv)-1]",
             "print id_low",
             "print id_high",
             f"if id_high > {request.id:.9g}",
             f"if id_low < {request.id:.9g}",
             f"meas dc vgs_coarse when idv={request.id:.9g}",
             # a second sweep a step either side, a hundred times finer, so that ID lands within 1e-6
             f"let vgs_low = vgs_coarse - {p * STEP_V:.9g}",
             f"let vgs_high = vgs_coarse + {p * STEP_V:.9g}",
             f"dc vg $&vgs_low $&vgs_high {p * STEP_V / 100:.9g}",
             f"let idv = {-p}*i(vd)",
             f"meas dc vgs_found when idv={request.id:.9g}",
             "print vgs_found",
             # alter takes the vector at full precision; a $& substitution keeps six digits
             "alter vg dc = vgs_found",
             "op",
             "let id_op = -i(vd)",
             "print id_op",
             "alter @vg[acmag] = 1",
             f"ac lin 1 {FREQUENCY_HZ:.9g} {FREQUENCY_HZ:.9g}",
             "let gm_ac = real(-i(vd))",
             f"let cgg_ac = imag(-i(vg))/{omega:.12g}",
             "print gm_ac",
             "print cgg_ac",
             "alter @vg[acmag] = 0",
             "alter @vd[acmag] = 1",
             f"ac lin 1 {FREQUENCY_HZ:.9g} {FREQUENCY_HZ:.9g}",
             "let gds_ac = real(-i(vd))",
             f"let cgd_ac = imag(i(vg))/{omega:.12g}",
             f"let cdd_ac = imag(-i(vd))/{omega:.12g}",
             "print gds_ac",
             "print cgd_ac",
             "print cdd_ac",
             "alter @vd[acmag] = 0",
             "end",
             "end",
             "end",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]\d+)?)\s*$", re.M)


def parse(text, request, temps):
    """Figures a temperature from the log of one launch (SI units, signs as stated for the pfet)."""
    p = POLARITY[request.device]
    blocks = re.split(r"(?m)^temp_now = ", text)[1:]
    if len(blocks) != len(temps):
        raise OpError(f"ngspice printed {len(blocks)} temperature blocks for {len(temps)} temperatures")
    points = {}
    for temp, block in zip(temps, blocks):
        read = {name: float(number) for name, number in PRINTED.findall("temp_now = " + block)}
        if abs(read.get("temp_now", math.nan) - temp) > 1e-6:
            raise OpError(f"ngspice's block for {temp:g} C reads temperature {read.get('temp_now')}")
        for name in ("id_low", "id_high"):
            if name not in read:
                raise OpError(f"ngspice printed no {name} at {temp:g} C")
        if read["id_high"] <= request.id:
            raise OpError(f"{request.model} can't carry {request.id:g} A at |VGS| = VDD = {request.vdd:g} V and {temp:g} C: "
                          f"it carries {read['id_high']:.4g} A there")
        if read["id_low"] >= request.id:
            raise OpError(f"{request.model} already carries {read['id_low']:.4g} A at VGS = 0 and {temp:g} C, "
                          f"more than --id {request.id:g} A")
        missing = [name for name in ("vgs_found", "id_op", "gm_ac", "gds_ac", "cgg_ac", "cgd_ac", "cdd_ac") if name not in read]
        if missing:
            raise OpError(f"ngspice printed no {', '.join(missing)} at {temp:g} C")
        point = {
            "vgs": read["vgs_found"],
            "vds": p * request.vds,
            "id": read["id_op"],
            "gm": read["gm_ac"],
            "gds": read["gds_ac"],
            "cgs": read["cgg_ac"] - read["cgd_ac"],
            "cgd": read["cgd_ac"],
            "cdb": read["cdd_ac"] - read["cgd_ac"],
        }
        if not all(math.isfinite(value) for value in point.values()):
            raise OpError(f"ngspice gave a figure that is not finite at {temp:g} C")
        points[temp] = point
    return points


def _key(request, temp):
    kit = os.environ.get("PDK_ROOT", "")
    words = json.dumps({"format": CACHE_FORMAT, "kit": kit, "temp": temp, **asdict(request)}, sort_keys=True)
    return hashlib.sha256(words.encode()).hexdigest()[:20]


def cached(request, temp, cache):
    """A stored point for exactly this request and temperature, or None (a damaged entry is not used)."""
    try:
        stored = json.loads((Path(cache) / f"{_key(request, temp)}.json").read_text())
        point = stored["point"]
        if stored["request"] != asdict(request) or stored["temp"] != temp or set(point) != set(FIGURES):
            return None
        if not all(isinstance(value, float) and math.isfinite(value) for value in point.values()):
            return None
        return point
    except (OSError, ValueError, KeyError, TypeError):
        return None


def operating_points(request, temps, cache=Path("build/op")):
    """Figures at each temperature; at most one ngspice launch, none when every point is cached.

    Returns (points by temperature, launches made, the run folder or None)."""
    check(request)
    temps = [float(temp) for temp in temps]
    if not temps or len(set(temps)) != len(temps) or not all(math.isfinite(temp) and temp > ABSOLUTE_ZERO_C for temp in temps):
        raise OpError(f"give one or more distinct, finite temperatures above {ABSOLUTE_ZERO_C} C")
    cache = Path(cache)
    points, wanted = {}, []
    for temp in temps:
        point = cached(request, temp, cache)
        if point is None:
            wanted.append(temp)
        else:
            points[temp] = point
    if not wanted:
        return {temp: points[temp] for temp in temps}, 0, None

    cache.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=cache))
    try:
        text = spice.run(deck(request, wanted), folder)
    except spice.SpiceError as error:
        raise OpError(f"{error}") from None
    try:
        fresh = parse(text, request, wanted)
    except OpError:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    for temp, point in fresh.items():
        path = cache / f"{_key(request, temp)}.json"
        partial = path.with_suffix(".json.partial")
        partial.write_text(json.dumps({"request": asdict(request), "temp": temp, "point": point}, indent=1) + "\n")
        partial.replace(path)
    shutil.rmtree(folder, ignore_errors=True)
    points.update(fresh)
    return {temp: points[temp] for temp in temps}, 1, folder
