import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import tempfile
from pathlib import Path

import numpy as np
from scipy import interpolate, linalg, optimize

from . import cs, design, kit, spice, waves
from .op import ABSOLUTE_ZERO_C

FREQUENCY_HZ = 1e6
# one table axis for every supply: -0.1 V to VDD_MAX_V + 0.12 V
TABLE_STEP_V = 0.04
TABLE_AXIS = np.round(-0.1 + TABLE_STEP_V * np.arange(56), 9)
CACHE_FORMAT = 4
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# each nfet copy against its stage's current, and ngspice's resistor current against kit.py's R
SAME_CURRENT = 1e-4
RESISTOR_AGREES = 0.01
# a root whose imaginary part is below this share of its magnitude is taken as real
REAL_ROOT = 1e-9
STEADY_PERIODS = 15
STEADY_CHUNKS = 4
MEASURED_PERIODS = 5
SAMPLES_PER_PERIOD = 200
SUSTAINED = 0.95
LEAST_SWING_V = 0.01


class RingError(ValueError):
    """A ring or a point that the estimates can't take; one line."""


class DoesNotStart(RingError):
    """No right-half-plane root with a non-zero imaginary part at the point."""


class DoesNotSustain(RingError):
    """A waveform whose swing dies or whose whole periods are too few to judge."""


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    vdd_v: float

    def __post_init__(self):
        corner_parts(self.corner)
        if isinstance(self.temp_c, bool) or not isinstance(self.temp_c, (int, float)) or not math.isfinite(self.temp_c) or self.temp_c <= ABSOLUTE_ZERO_C:
            raise RingError(f"temperature {self.temp_c!r} C is not a finite temperature above absolute zero")
        if isinstance(self.vdd_v, bool) or not isinstance(self.vdd_v, (int, float)) or not math.isfinite(self.vdd_v) or self.vdd_v <= 0:
            raise RingError(f"vdd {self.vdd_v!r} V is not a finite supply above zero")
        if self.vdd_v > design.VDD_MAX_V:
            raise RingError(f"vdd {self.vdd_v:g} V is above the {design.VDD_MAX_V} V that nfet_01v8 is rated for")

    def __str__(self):
        return f"{self.corner}, {self.temp_c:g} C, {self.vdd_v:g} V"


def corner_parts(name):
    """(process, res, cap) of a corner name: tt ss ff sf fs, or ss_rlow_chigh and the like for ss and ff."""
    if name in PROCESSES:
        return name, "typ", "typ"
    found = re.fullmatch(r"(ss|ff)_r(low|high)_c(low|high)", name) if isinstance(name, str) else None
    if not found:
        raise RingError(f"unknown corner {name!r}: give tt, ss, ff, sf, fs, or ss or ff with the passives as ss_rlow_chigh")
    return found[1], found[2], found[3]


@dataclasses.dataclass(frozen=True)
class StageFigures:
    """One stage at the ring's operating point: its nfet's terminal figures, its load and its node.

    The capacitances are as an AC run sees them at the terminals: cgg and cdd the self terms,
    cgd the gate current with the drain driven, cdg the drain current with the gate driven. BSIM4
    gives cdg several times cgd, so neither stands in for the other.
    """
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    cdd: float
    r_ohm: float
    c_ext: float  # the MiM and the wiring at the stage's output node
    v_out: float = math.nan
    ggg: float = 0.0  # gate conductances, which the AC run finds near zero
    ggd: float = 0.0

    @property
    def gain(self):
        return self.gm / (1 / self.r_ohm + self.gds)


# node k is stage k's drain and stage k+1's gate

def node_capacitance(stages, k):
    """Node k's capacitance to ground, the couplings to its neighbours left out (the chain's Cgs)."""
    this, following = stages[k], stages[(k + 1) % len(stages)]
    return this.c_ext + (this.cdd - this.cgd) + (following.cgg - following.cgd)


def nodal_matrices(stages, scale=1.0):
    """G and C of the ring's node equations (G + sC) v = 0, with every gm multiplied by scale."""
    n = len(stages)
    g, c = np.zeros((n, n)), np.zeros((n, n))
    for k, stage in enumerate(stages):
        before, after = (k - 1) % n, (k + 1) % n
        following = stages[after]
        g[k, k] += 1 / stage.r_ohm + stage.gds + following.ggg
        g[k, before] += scale * stage.gm
        g[k, after] += following.ggd
        c[k, k] += stage.c_ext + stage.cdd + following.cgg
        c[k, before] -= stage.cdg
        c[k, after] -= following.cgd
    return g, c


def nodal_roots(stages, scale=1.0):
    g, c = nodal_matrices(stages, scale)
    found = linalg.eigvals(-g, c)
    if not np.all(np.isfinite(found)):
        raise RingError("the node capacitance matrix is singular: a node without capacitance")
    return list(found)


def circulant_roots(stage, n):
    """Roots of a ring of n copies of stage, one a mode e^(j 2 pi m / n)."""
    found = []
    for m in range(n):
        rho = complex(math.cos(2 * math.pi * m / n), math.sin(2 * math.pi * m / n))
        conductance = 1 / stage.r_ohm + stage.gds + stage.ggg + stage.gm / rho + stage.ggd * rho
        capacitance = stage.c_ext + stage.cdd + stage.cgg - stage.cdg / rho - stage.cgd * rho
        found.append(-conductance / capacitance)
    return found


def chain_stages(stages):
    """The user's chain: stage k driven from R || 1/gds of stage k-1, node k-1 whole in its Cgs, CL = 0."""
    n = len(stages)
    chain = []
    for k, stage in enumerate(stages):
        before = stages[(k - 1) % n]
        source = 1 / (1 / before.r_ohm + before.gds)
        chain.append(cs.Stage.of(gm=stage.gm, rd=stage.r_ohm, rs=source, cgs=node_capacitance(stages, (k - 1) % n),
                                 cgd=stage.cgd, cl=0.0, gds=stage.gds))
    return chain


def chain_roots(stages):
    """Roots of H_1(s) H_2(s) ... H_N(s) = 1 over the chain's stages."""
    chain = chain_stages(stages)
    forms = [stage.coefficients() for stage in chain]
    unit = sum(a for a, _, _, _ in forms) / len(forms)
    left, right = np.array([1.0]), np.array([1.0])
    for a, b, h0, zero in forms:
        left = np.polymul(left, [b / unit**2, a / unit, 1.0])
        right = np.polymul(right, [-h0 / (zero * unit), h0] if zero is not None else [h0])
    return [root / unit for root in np.roots(np.polysub(left, right))]


def start_root(roots):
    """The root with a non-zero imaginary part (upper half) and the greatest real part, or None."""
    complex_roots = [complex(root) for root in roots if complex(root).imag > REAL_ROOT * abs(complex(root))]
    return max(complex_roots, key=lambda root: root.real) if complex_roots else None


def _edge(stages, scale):
    root = start_root(nodal_roots(stages, scale))
    return root.real if root is not None else -1.0


def critical_scale(stages):
    """The factor on every gm that puts the nodal ring's start-up root on the imaginary axis."""
    if _edge(stages, 1.0) <= 0:
        raise DoesNotStart("no growing root to scale")
    low = 0.5
    for _ in range(60):
        if _edge(stages, low) < 0:
            break
        low /= 2
    else:
        raise RingError("the start-up root stays in the right half-plane however small gm is")
    scale = optimize.brentq(lambda k: _edge(stages, k), low, 1.0, xtol=1e-12, rtol=1e-12)
    return scale, start_root(nodal_roots(stages, scale))


def odd(n):
    if n < 3 or n % 2 == 0:
        raise RingError(f"{n} stages: a ring of inverting stages needs an odd number, 3 or more (an even ring latches)")


def estimates(stages, point):
    """The small-signal estimates at a point: chain, nodal, describing function and the start-up margin."""
    odd(len(stages))
    nodal = start_root(nodal_roots(stages))
    if nodal is None or nodal.real <= 0:
        raise DoesNotStart(f"does not start at {point}: no right-half-plane root with a non-zero imaginary part")
    try:
        chain = start_root(chain_roots(stages))
    except cs.StageError as error:
        raise RingError(f"the chain's stages: {error}") from None
    scale, edge = critical_scale(stages)
    gains = [stage.gain for stage in stages]
    least = min(range(len(gains)), key=lambda k: (gains[k], k))
    return {
        "chain": {"growth_per_s": chain.real if chain else math.nan, "freq_hz": chain.imag / (2 * math.pi) if chain else math.nan},
        "nodal": {"growth_per_s": nodal.real, "freq_hz": nodal.imag / (2 * math.pi)},
        "describing": {"freq_hz": edge.imag / (2 * math.pi), "gm_scale": scale},
        "start_margin": {"least_gain": gains[least], "critical_gain": scale * gains[least], "stage": least + 1},
    }


# the ngspice launch

def _nfet(name, drain, gate, size):
    return f"{name} {drain} {gate} 0 0 {design.NFET_MODEL} w={size.w_um:.9g} l={size.l_um:.9g} nf={size.nf}"


def _charge(device):
    return f"@m.{device}.msky130_fd_pr__nfet_01v8"


def nfet_sizes(ring):
    """The distinct nfet sizes of the ring, in ring order."""
    sizes = []
    for stage in ring.stages:
        if stage.nfet not in sizes:
            sizes.append(stage.nfet)
    return sizes


def _core(ring, point, capacitors, wiring_ff, tag=""):
    """One copy of the ring's core, its names ending in tag, with its supply and its resistors corrected for point's temperature."""
    _, res, _ = corner_parts(point.corner)
    n = len(ring.stages)
    core = []
    for k, stage in enumerate(ring.stages, 1):
        gate = f"n{n if k == 1 else k - 1}{tag}"
        segments = [f"r{k}{tag}", *(f"s{k}_{j}{tag}" for j in range(1, stage.res.segments)), f"n{k}{tag}"]
        core += [_nfet(f"xm{k}{tag}", f"n{k}{tag}", gate, stage.nfet),
                 f"vr{k}{tag} vdd{tag} r{k}{tag} dc 0",
                 *(f"xr{k}_{j}{tag} {segments[j - 1]} {segments[j]} 0 {design.RES_MODEL} w={stage.res.w_um:.9g} l={stage.res.l_um:.9g}"
                   for j in range(1, stage.res.segments + 1))]
        wiring = stage.wiring_ff if wiring_ff is None else wiring_ff
        if capacitors:
            core += [f"xc{k}_{u}{tag} n{k}{tag} 0 {design.MIM_MODEL} w={stage.mim.w_um:.9g} l={stage.mim.l_um:.9g}"
                     for u in range(1, stage.mim.units + 1)]
        if capacitors and wiring:
            core.append(f"cw{k}{tag} n{k}{tag} 0 {wiring * 1e-15:.9g}")
    try:
        corrected, _ = kit.correct_resistors("\n".join(core), point.temp_c, res)
    except kit.KitError as error:
        raise RingError(f"the ring's resistors: {error}") from None
    return [f"vdd{tag} vdd{tag} 0 {point.vdd_v:.9g}", corrected]


def _models(corner):
    try:
        return spice.models(*corner_parts(corner))
    except spice.SpiceError as error:
        raise RingError(str(error)) from None


def core_deck(ring, point, capacitors=True, wiring_ff=None):
    """The deck's title, the models at point, the supply and the ring's core with its resistors corrected for point's temperature.

    Without capacitors the core holds the nfets and the resistors alone, which is all that its
    DC operating point depends on. wiring_ff, where given, stands for every stage's wiring_ff.
    """
    title = f"* bobtau ring: the core of {ring.cell} ({len(ring.stages)} stages) at {point}"
    return [title, *_models(point.corner), *_core(ring, point, capacitors, wiring_ff)]


def _copy_key(ring, point):
    return tuple((stage.nfet, stage.res) for stage in ring.stages), point.temp_c


def deck(corner, jobs, tabulated=()):
    """One launch at corner for jobs, (ring, point) pairs with distinct operating points at its
    process and resistor corner (the deck holds no capacitor, so the capacitor corner is not read): the
    operating point of each ring, terminal AC of a copy of each stage's nfet at its stage's bias,
    and the large-signal tables of the nfet sizes in tabulated at each of its temperatures,
    ((size, temp_c) pairs).

    Each ring and temperature is one copy of the core with its own supply. One op solves every
    copy, so a copy's supplies take a round each. Figures print as j<job>_<name>."""
    copies, turns, rounds = {}, {}, {}
    for index, (ring, point) in enumerate(jobs):
        if corner_parts(point.corner)[:2] != corner_parts(corner)[:2]:
            raise RingError(f"a launch at {corner} can't hold a point at {point.corner}")
        key = _copy_key(ring, point)
        if key not in copies:
            copies[key] = (len(copies), ring, point)
        copy = copies[key][0]
        turn = turns.get(copy, 0)
        turns[copy] = turn + 1
        rounds.setdefault((point.temp_c, turn), []).append((index, copy))

    lines = [f"* bobtau ring: {len(copies)} ring cores at {corner}", *_models(corner)]
    # Two copies of each stage's nfet follow its gate and drain through unit-gain sources, one
    # driven at the gate and one at the drain, so one op and one AC run serve a round.
    for copy, ring, point in copies.values():
        tag = f"_{copy}"
        n = len(ring.stages)
        lines += _core(ring, point, capacitors=False, wiring_ff=None, tag=tag)
        for k, stage in enumerate(ring.stages, 1):
            for drive in "gd":
                name = f"{drive}{k}{tag}"
                lines += [f"eg{name} bg{name} 0 n{n if k == 1 else k - 1}{tag} 0 1", f"vg{name} g{name} bg{name} dc 0 ac {int(drive == 'g')}",
                          f"ed{name} bd{name} 0 n{k}{tag} 0 1", f"vd{name} d{name} bd{name} dc 0 ac {int(drive == 'd')}",
                          _nfet(f"xt{name}", f"d{name}", f"g{name}", stage.nfet)]
    sizes = list(dict.fromkeys(size for size, _ in tabulated))
    if tabulated:
        lines.append("vdtab dtab 0 dc 0")
        lines += [f"vgs{g} gs{g} 0 dc {volts:.9g}" for g, volts in enumerate(TABLE_AXIS)]
    for j, size in enumerate(sizes):
        for g in range(TABLE_AXIS.size):
            lines += [f"vtab{j}_{g} dtab ds{j}_{g} dc 0", _nfet(f"xs{j}_{g}", f"ds{j}_{g}", f"gs{g}", size)]

    omega = 2 * math.pi * FREQUENCY_HZ
    rings = {copy: ring for copy, ring, _ in copies.values()}
    control = [".control"]
    for (temp, _), members in rounds.items():
        control.append(f"option temp={temp:.9g}")
        for index, copy in members:
            control.append(f"alter vdd_{copy} dc = {jobs[index][1].vdd_v:.9g}")
        control.append("op")
        for index, copy in members:
            n = len(rings[copy].stages)
            control += [f"let j{index}_idd = -i(vdd_{copy})", f"print j{index}_idd"]
            for k in range(1, n + 1):
                control += [f"let j{index}_vn{k} = v(n{k}_{copy})", f"let j{index}_ir{k} = i(vr{k}_{copy})",
                            f"let j{index}_it{k} = -i(vdg{k}_{copy})", f"print j{index}_vn{k}", f"print j{index}_ir{k}",
                            f"print j{index}_it{k}"]
        control.append(f"ac lin 1 {FREQUENCY_HZ:.9g} {FREQUENCY_HZ:.9g}")
        for index, copy in members:
            for k in range(1, len(rings[copy].stages) + 1):
                for drive in "gd":
                    for terminal in "gd":
                        name = f"j{index}_y{terminal}{drive}{k}"
                        control += [f"let {name}_re = real(-i(v{terminal}{drive}{k}_{copy}))",
                                    f"let {name}_im = imag(-i(v{terminal}{drive}{k}_{copy}))/{omega:.12g}",
                                    f"print {name}_re", f"print {name}_im"]

    # A save limits every analysis after it, so the tables come last. ngspice 45 wrote charges that
    # stood still over the sweep when one save line named the copies of seven sizes, so each size
    # has a save line of its own.
    first, last = TABLE_AXIS[0], TABLE_AXIS[-1]
    saved = [[vector for g in range(TABLE_AXIS.size) for vector in (f"i(vtab{j}_{g})", f"{_charge(f'xs{j}_{g}')}[qg]",
                                                                    f"{_charge(f'xs{j}_{g}')}[qd]")] for j in range(len(sizes))]
    control += [f"save {' '.join(vectors)}" for vectors in saved]
    for t, temp in enumerate(dict.fromkeys(temp for _, temp in tabulated)):
        control += [f"option temp={temp:.9g}", f"dc vdtab {first:.9g} {last:.9g} {TABLE_STEP_V:.9g}"]
        control += [f"wrdata table{t}_{j}.txt {' '.join(vectors)}" for j, vectors in enumerate(saved)]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


PRINTED = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]\d+)?)\s*$", re.M)


def read_printed(text):
    """{name: number} of every name = value line; a name printed twice fails."""
    read = {}
    for name, number in PRINTED.findall(text):
        if name in read:
            raise RingError(f"ngspice printed {name} twice")
        read[name] = float(number)
    return read


def figures_of(read, ring, prefix=""):
    """The figures of one ring from read, {name: number} without prefix; a missing or garbled one fails."""
    n = len(ring.stages)
    names = ["idd"] + [f"vn{k}" for k in range(1, n + 1)] + [f"ir{k}" for k in range(1, n + 1)] + [f"it{k}" for k in range(1, n + 1)]
    names += [f"y{a}{b}{k}_{part}" for k in range(1, n + 1) for a in "gd" for b in "gd" for part in ("re", "im")]
    missing = [name for name in names if prefix + name not in read]
    if missing:
        raise RingError(f"ngspice printed no {', '.join(prefix + name for name in missing[:4])}{' and more' if len(missing) > 4 else ''}")
    if not all(math.isfinite(read[prefix + name]) for name in names):
        raise RingError("ngspice printed a figure that is not finite")
    return {name: read[prefix + name] for name in names}


def parse(text, ring):
    """The printed figures of one ring without prefix: {name: number}; a missing, doubled or garbled one fails."""
    return figures_of(read_printed(text), ring)


def read_table(path):
    """(id, qg, qd) from one table file of the launch, each an array over (vg, vd) on TABLE_AXIS.

    A charge that does not move over the sweep was not saved at each point, and fails."""
    axis = TABLE_AXIS
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RingError(f"can't read the device table {path}: {error}") from None
    columns = 2 * 3 * axis.size
    if rows.shape != (axis.size, columns):
        raise RingError(f"the device table {path} has {rows.shape[0]} rows of {rows.shape[1]} columns, not {axis.size} of {columns}")
    if not np.allclose(rows[:, 0::2], axis[:, None], atol=1e-9):
        raise RingError(f"the device table {path} does not sweep VD over {axis[0]:g} to {axis[-1]:g} V")
    # i(vtab) is the current into the ammeter's + node, which is the drain current
    values = rows[:, 1::2].reshape(axis.size, axis.size, 3)
    if np.any(np.ptp(values[..., 1:], axis=0) == 0):
        raise RingError(f"the device table {path} holds a charge that stands still over the VD sweep")
    return tuple(values[..., m].T.copy() for m in range(3))


def stage_figures(ring, point, printed):
    process, res, cap = corner_parts(point.corner)
    figures = []
    for k, stage in enumerate(ring.stages, 1):
        r = kit.res_xhigh_po(stage.res.w_um, stage.res.l_um, process, res, point.temp_c, segments=stage.res.segments)
        c_mim = kit.cap_mim_m3_1(stage.mim.w_um, stage.mim.l_um, cap, units=stage.mim.units)
        through, copy = printed[f"ir{k}"], printed[f"it{k}"]
        if abs(through - copy) > SAME_CURRENT * abs(through) + 1e-15:
            raise RingError(f"stage {k}: the nfet copy carries {copy:.6g} A where the ring's stage carries {through:.6g} A")
        drop = point.vdd_v - printed[f"vn{k}"]
        if abs(through - drop / r) > RESISTOR_AGREES * abs(drop / r):
            raise RingError(f"stage {k}: ngspice's resistor carries {through:.6g} A, where kit.py's R gives {drop / r:.6g} A")
        y = {name: complex(printed[f"y{name}{k}_re"], printed[f"y{name}{k}_im"]) for name in ("gg", "gd", "dg", "dd")}
        figures.append(StageFigures(gm=y["dg"].real, gds=y["dd"].real, cgg=y["gg"].imag, cgd=-y["gd"].imag, cdg=-y["dg"].imag,
                                    cdd=y["dd"].imag, r_ohm=r, c_ext=c_mim + stage.wiring_ff * 1e-15, v_out=printed[f"vn{k}"],
                                    ggg=y["gg"].real, ggd=y["gd"].real))
    return figures


def _key(*parts):
    words = json.dumps({"format": CACHE_FORMAT, "kit": os.environ.get("PDK_ROOT", ""), "parts": parts}, sort_keys=True, default=str)
    return hashlib.sha256(words.encode()).hexdigest()[:20]


def _bias_key(ring, point):
    process, res, _ = corner_parts(point.corner)
    return _key("bias", process, res, point.temp_c, _core(ring, point, capacitors=False, wiring_ff=None))


def _table_key(size, process, temp_c):
    return _key("table", dataclasses.asdict(size), process, temp_c, TABLE_AXIS.tolist())


def _stored_table(path):
    try:
        with np.load(path) as saved:
            table = tuple(saved[name] for name in ("id", "qg", "qd"))
    except (OSError, ValueError, KeyError):
        return None
    if any(part.shape != (TABLE_AXIS.size, TABLE_AXIS.size) for part in table):
        return None
    return table


def _stored_bias(path, ring):
    try:
        stored = json.loads(path.read_text())
        return parse("\n".join(f"{name} = {value!r}" for name, value in stored.items()), ring)
    except (OSError, ValueError, AttributeError, RingError):
        return None


def _write(path, write):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, staged = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    write(Path(staged))
    Path(staged).replace(path)


def _save_table(path, table):
    with open(path, "wb") as stream:
        np.savez(stream, id=table[0], qg=table[1], qd=table[2])


def _run(corner, jobs, tabulated, cache):
    """One launch: the printed figures of each job and {(size, temperature): table}."""
    cache.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=cache))
    text = deck(corner, jobs, tabulated)
    try:
        read = read_printed(spice.run(text, folder))
        printed = [figures_of(read, ring, f"j{index}_") for index, (ring, _) in enumerate(jobs)]
        sizes = list(dict.fromkeys(size for size, _ in tabulated))
        tables = {}
        for t, temp in enumerate(dict.fromkeys(temp for _, temp in tabulated)):
            tables.update({(size, temp): read_table(folder / f"table{t}_{j}.txt") for j, size in enumerate(sizes)})
    except spice.SpiceError as error:
        raise RingError(str(error)) from None
    shutil.rmtree(folder, ignore_errors=True)
    return printed, tables


def launch(jobs, cache=Path("build/ring"), workers=1):
    """The printed figures and the nfet tables of each (ring, point) job: ([(printed, {size: table})], launches made).

    The operating point depends on the nfets, the resistors and the point only, and a table on the
    nfet, the process and the temperature only, so each is cached on its own. What is missing is
    found in one launch a corner, up to workers of them at once.
    """
    cache = Path(cache)
    bias_paths = [cache / "bias" / f"{_bias_key(ring, point)}.json" for ring, point in jobs]
    printed = {path: _stored_bias(path, ring) for path, (ring, _) in zip(bias_paths, jobs)}
    table_paths, tables = {}, {}
    for ring, point in jobs:
        process = corner_parts(point.corner)[0]
        for size in nfet_sizes(ring):
            key = (size, process, point.temp_c)
            if key not in table_paths:
                table_paths[key] = cache / "tables" / f"{_table_key(*key)}.npz"
                tables[key] = _stored_table(table_paths[key])

    # the operating point and the nfet tables do not depend on the capacitor corner
    groups, corners = {}, {}
    for path, (ring, point) in zip(bias_paths, jobs):
        if printed[path] is None:
            corner = corners.setdefault(corner_parts(point.corner)[:2], point.corner)
            groups.setdefault(corner, ({}, []))[0].setdefault(path, (ring, point))
    for (size, process, temp), table in tables.items():
        if table is not None:
            continue
        corner = next((corner for corner in groups if corner_parts(corner)[0] == process), None)
        if corner is None:
            corner = next(point.corner for _, point in jobs if corner_parts(point.corner)[0] == process)
        groups.setdefault(corner, ({}, []))[1].append((size, temp))

    def one(corner):
        members, tabulated = groups[corner]
        found, fresh = _run(corner, list(members.values()), tabulated, cache)
        for path, figures in zip(members, found):
            _write(path, lambda staged, figures=figures: staged.write_text(json.dumps(figures, indent=1) + "\n"))
        process = corner_parts(corner)[0]
        for (size, temp), table in fresh.items():
            _write(table_paths[(size, process, temp)], lambda staged, table=table: _save_table(staged, table))
        return dict(zip(members, found)), {(size, process, temp): table for (size, temp), table in fresh.items()}

    if workers > 1 and len(groups) > 1:
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(one, groups))
    else:
        results = [one(corner) for corner in groups]
    for found, fresh in results:
        printed.update(found)
        tables.update(fresh)

    answers = []
    for path, (ring, point) in zip(bias_paths, jobs):
        process = corner_parts(point.corner)[0]
        answers.append((printed[path], {size: tables[(size, process, point.temp_c)] for size in nfet_sizes(ring)}))
    return answers, len(groups)


# the large-signal estimate

def _cell_basis(axis):
    """Each cubic B-spline of RectBivariateSpline's knots on axis as a polynomial in (v - axis[m]) on cell m:
    (cells, splines, 4) coefficients of 1, u, u^2, u^3."""
    knots = np.concatenate([[axis[0]] * 4, axis[2:-2], [axis[-1]] * 4])
    count = knots.size - 4
    basis = np.zeros((axis.size - 1, count, 4))
    for i in range(count):
        spline = interpolate.BSpline(knots, np.eye(count)[i], 3)
        for power, factorial in enumerate((1, 1, 2, 6)):
            basis[:, i, power] = spline(axis[:-1], nu=power) / factorial
    return basis


class Surfaces:
    """nfet tables of drain current and gate and drain charge, each as the bicubic interpolating
    spline of RectBivariateSpline, held cell by cell as polynomials so that every device of a batch
    is evaluated in one pass. Outside the axis the current takes its value at the edge and the
    charges go on along their slope there."""

    def __init__(self, tables, axis=TABLE_AXIS):
        self.axis = axis
        basis = _cell_basis(axis)
        surfaces = []
        for table in tables:
            quantities = []
            for values in table:
                spline = interpolate.RectBivariateSpline(axis, axis, values)
                coefficients = spline.get_coeffs().reshape(basis.shape[1], basis.shape[1])
                quantities.append(np.einsum("mip,ij,njq->mnpq", basis, coefficients, basis, optimize=True))
            surfaces.append(np.stack(quantities, axis=2))
        # (table, vg cell, vd cell, quantity, vg power, vd power)
        self.cells = np.ascontiguousarray(np.moveaxis(np.stack(surfaces).reshape(-1, 3, 4, 4), -1, 0))
        self.count = axis.size - 1
        self.per_volt = (self.count) / (axis[-1] - axis[0])

    def evaluate(self, index, vg, vd):
        """(value, d/dvg, d/dvd), each (id, qg, qd) stacked on the last axis, for the devices of table index at (vg, vd)."""
        axis, count = self.axis, self.count
        inside_g = np.minimum(np.maximum(vg, axis[0]), axis[-1])
        inside_d = np.minimum(np.maximum(vd, axis[0]), axis[-1])
        m = np.minimum(((inside_g - axis[0]) * self.per_volt).astype(int), count - 1)
        n = np.minimum(((inside_d - axis[0]) * self.per_volt).astype(int), count - 1)
        u, w = (inside_g - axis[m])[..., None], (inside_d - axis[n])[..., None, None]
        # cells: (vd power, device, quantity, vg power)
        cells = np.take(self.cells, (index * count + m) * count + n, axis=1)
        across = ((cells[3] * w + cells[2]) * w + cells[1]) * w + cells[0]
        slope = (3 * cells[3] * w + 2 * cells[2]) * w + cells[1]
        value = ((across[..., 3] * u + across[..., 2]) * u + across[..., 1]) * u + across[..., 0]
        by_gate = (3 * across[..., 3] * u + 2 * across[..., 2]) * u + across[..., 1]
        by_drain = ((slope[..., 3] * u + slope[..., 2]) * u + slope[..., 1]) * u + slope[..., 0]
        # past an edge the current holds its edge value and a charge goes on along its edge
        # capacitance, as a ring node can swing a little above VDD through the gate coupling
        past_gate, past_drain = vg - inside_g, vd - inside_d
        if past_gate.any() or past_drain.any():
            value[..., 1:] += by_gate[..., 1:] * past_gate[..., None] + by_drain[..., 1:] * past_drain[..., None]
            by_gate[..., 0] = np.where(past_gate != 0, 0.0, by_gate[..., 0])
            by_drain[..., 0] = np.where(past_drain != 0, 0.0, by_drain[..., 0])
        return value, by_gate, by_drain


def start_state(n, vdd):
    """The defined start: node 1 low, node 2 high, and so on round the ring."""
    return np.array([0.0 if k % 2 == 0 else vdd for k in range(n)])


NEWTON_LIMIT = 8
NEWTON_TOLERANCE_V = 1e-3


class Batch:
    """The node equations of several rings of n stages in charge form, dq/dt = (VDD - v)/R - id,
    each ring at its own point and step.

    Node k holds device k's drain and device k+1's gate. The tables hold BSIM4's intrinsic charges,
    which leave out the overlap and junction terms, so a linear charge is added to each device
    that makes its capacitances at the operating point equal its terminal figures."""

    def __init__(self, items):
        n = len(items[0]["figures"])
        if any(len(item["figures"]) != n for item in items):
            raise RingError("a batch holds rings of one stage count")
        keys = list(dict.fromkeys(id(table) for item in items for table in item["tables"]))
        by_key = {id(table): table for item in items for table in item["tables"]}
        self.surfaces = Surfaces([by_key[key] for key in keys])
        self.index = np.array([[keys.index(id(table)) for table in item["tables"]] for item in items])
        figures = [item["figures"] for item in items]
        self.c_ext = np.array([[f.c_ext for f in stages] for stages in figures])
        self.r = np.array([[f.r_ohm for f in stages] for stages in figures])
        self.vdd = np.array([[item["vdd_v"]] for item in items])
        self.n = n
        self.before, self.after = (np.arange(n) - 1) % n, (np.arange(n) + 1) % n
        operating = np.array([[f.v_out for f in stages] for stages in figures])
        value, by_gate, by_drain = self.surfaces.evaluate(self.index, operating[:, self.before], operating)
        self.a_gg = np.array([[f.cgg for f in stages] for stages in figures]) - by_gate[..., 1]
        self.a_gd = -np.array([[f.cgd for f in stages] for stages in figures]) - by_drain[..., 1]
        self.a_dg = -np.array([[f.cdg for f in stages] for stages in figures]) - by_gate[..., 2]
        self.a_dd = np.array([[f.cdd for f in stages] for stages in figures]) - by_drain[..., 2]
        self.conductance = 1 / self.r
        rows = np.arange(n)
        self.diagonal, self.lower, self.upper = rows * n + rows, rows * n + self.before, rows * n + self.after
        self.rest = np.setdiff1d(np.arange(n * n), np.concatenate([self.diagonal, self.lower, self.upper]))

    def subset(self, keep):
        part = object.__new__(Batch)
        part.__dict__.update(self.__dict__)
        for name in ("index", "c_ext", "r", "conductance", "vdd", "a_gg", "a_gd", "a_dg", "a_dd"):
            setattr(part, name, getattr(self, name)[keep])
        return part

    def evaluate(self, v, weight):
        """Node charge q, node current f, dq/dv and the Newton matrix dq/dv - weight df/dv at node voltages v (rings, n)."""
        gate = v[:, self.before]
        value, by_gate, by_drain = self.surfaces.evaluate(self.index, gate, v)
        q_gate = value[..., 1] + self.a_gg * gate + self.a_gd * v
        q_drain = value[..., 2] + self.a_dg * gate + self.a_dd * v
        q = self.c_ext * v + q_drain + q_gate[:, self.after]
        f = (self.vdd - v) * self.conductance - value[..., 0]
        rings = v.shape[0]
        dq = np.empty((rings, self.n * self.n))
        dq[:, self.diagonal] = self.c_ext + self.a_dd + by_drain[..., 2] + (by_gate[..., 1] + self.a_gg)[:, self.after]
        dq[:, self.lower] = by_gate[..., 2] + self.a_dg
        dq[:, self.upper] = (by_drain[..., 1] + self.a_gd)[:, self.after]
        dq[:, self.rest] = 0.0
        newton = dq.copy()
        newton[:, self.diagonal] += weight * (self.conductance + by_drain[..., 0])
        newton[:, self.lower] += weight * by_gate[..., 0]
        return q, f, dq.reshape(rings, self.n, self.n), newton.reshape(rings, self.n, self.n)


class NoConvergence(RingError):
    """Newton's method took more than its limit of iterations at a step; rings are the batch's rings that did not converge."""

    def __init__(self, message, rings):
        super().__init__(message)
        self.rings = rings


def _solve(batch, guess, weight, target, limit):
    """v with q(v) - weight f(v) = target for every ring, from guess: (v, q, iterations).

    A ring stops once its update is within NEWTON_TOLERANCE_V. That update is still applied, so
    what is left is of the order of its square, and q is carried to the updated v along dq/dv."""
    v = guess.copy()
    q = np.empty_like(v)
    active = np.ones(v.shape[0], dtype=bool)
    iterations = np.zeros(v.shape[0], dtype=int)
    for _ in range(limit):
        q_now, f_now, dq, newton = batch.evaluate(v, weight)
        step = np.linalg.solve(newton, (target - q_now + weight * f_now)[..., None])
        update = active[:, None]
        v = np.where(update, v + step[..., 0], v)
        q = np.where(update, q_now + (dq @ step)[..., 0], q)
        iterations += active
        active &= np.abs(step[..., 0]).max(axis=1) > NEWTON_TOLERANCE_V
        if not active.any():
            return v, q, iterations
    raise NoConvergence(f"the large-signal model's Newton solve did not converge within {limit} iterations", list(np.flatnonzero(active)))


def integrate(batch, start, step, count, limit=NEWTON_LIMIT):
    """count BDF2 steps of step (one a ring) from start, the first a backward Euler step: the node
    voltages at every step, (count + 1, rings, n). Each step starts from the cubic through the last
    four points (the line through the last two on the first steps)."""
    h = step[:, None]
    waves = np.empty((count + 1, *start.shape))
    waves[0] = start
    q_before = batch.evaluate(start, h)[0]
    waves[1], q, _ = _solve(batch, start, h, q_before, limit)
    for k in range(2, count + 1):
        if k > 3:
            guess = 4 * waves[k - 1] - 6 * waves[k - 2] + 4 * waves[k - 3] - waves[k - 4]
        else:
            guess = 2 * waves[k - 1] - waves[k - 2]
        target = (4 * q - q_before) / 3
        q_before = q
        waves[k], q, _ = _solve(batch, guess, 2 / 3 * h, target, limit)
    return waves


def samples_per_period(n):
    """Steps a period of the large-signal model for a ring of n stages.

    A node's edge takes about a 2n-th of the period, so the count grows with n to keep the
    steps an edge. At 200 steps a period, seven stages did not converge at the slow end."""
    return SAMPLES_PER_PERIOD * n // 3


def large_signal(items, limit=NEWTON_LIMIT):
    """The steady frequency, supply current and swing of each item, all stepped together: a list of
    figures, or of DoesNotSustain where a ring's swing does not hold.

    An item is a dict of figures (StageFigures in ring order), tables (each stage's nfet table),
    vdd_v and guess_hz. A ring runs STEADY_PERIODS periods of its guess at samples_per_period(n)
    steps a period from the defined start, and its figures come from the last MEASURED_PERIODS whole
    periods of its last node. A ring near its critical gain settles slowly from the full swing of
    the defined start, so a ring whose swing does not hold yet goes on from where it stopped,
    STEADY_CHUNKS runs at most, while the others are done."""
    results = [None] * len(items)
    groups = {}
    for index, item in enumerate(items):
        groups.setdefault(len(item["figures"]), []).append(index)
    for n, members in groups.items():
        samples = samples_per_period(n)
        count = STEADY_PERIODS * samples
        batch = Batch([items[index] for index in members])
        state = np.array([start_state(n, items[index]["vdd_v"]) for index in members])
        step = np.array([1 / (items[index]["guess_hz"] * samples) for index in members])
        running = list(range(len(members)))
        for chunk in range(STEADY_CHUNKS):
            try:
                waves = integrate(batch.subset(running), state[running], step[running], count, limit)
            except NoConvergence as error:
                raise RingError(f"{error} at {items[members[running[error.rings[0]]]].get('point', 'a point')}") from None
            following = []
            for j, local in enumerate(running):
                index = members[local]
                t = step[local] * np.arange(count + 1)
                try:
                    found = measure_steady(t, waves[:, j, :].T, batch.r[local], items[index]["vdd_v"])
                    results[index] = {**found, "periods_run": (chunk + 1) * STEADY_PERIODS}
                except DoesNotSustain as error:
                    if chunk == STEADY_CHUNKS - 1:
                        results[index] = error
                    else:
                        following.append(local)
                        state[local] = waves[-1, j]
            running = following
            if not running:
                break
    return results


def steady(ring, point, figures, tables, guess_hz):
    """Steady frequency, supply current and node swing of one ring from its node equations with the tabulated nfets."""
    found = large_signal([{"figures": figures, "tables": [tables[stage.nfet] for stage in ring.stages], "vdd_v": point.vdd_v,
                           "guess_hz": guess_hz, "point": point}])[0]
    if isinstance(found, Exception):
        raise found
    return found


def measure_steady(t, v, r, vdd, measured=MEASURED_PERIODS, supply=None, source="the large-signal model"):
    """Frequency, mean supply current and swing over the last measured whole periods of the last node.

    The current is supply where it is given (one value a sample), else the resistors' current.
    """
    last = v[-1]
    half = t >= t[-1] / 2
    swing = last[half].max() - last[half].min()
    # a settled ring crosses its own middle on rounding noise alone
    if not swing >= LEAST_SWING_V:
        raise DoesNotSustain(f"{source} swings {swing:.3g} V, under {LEAST_SWING_V:g} V: the ring does not oscillate in it")
    middle = (last[half].max() + last[half].min()) / 2
    rising = np.flatnonzero((last[:-1] < middle) & (last[1:] >= middle))
    crossings = t[rising] + (middle - last[rising]) / (last[rising + 1] - last[rising]) * (t[rising + 1] - t[rising])
    if len(crossings) < measured + 1 + 5:
        raise DoesNotSustain(f"{source} gives {max(len(crossings) - 1, 0)} whole periods, "
                        f"fewer than the {measured + 5} it needs: the ring does not sustain in it")
    start, end = crossings[-measured - 1], crossings[-1]
    window = (t >= start) & (t <= end)
    # the last period against the one five periods before it
    earlier = (t >= crossings[-7]) & (t <= crossings[-6])
    final = (t >= crossings[-2]) & (t <= end)
    swing_now = v[:, final].max(axis=1) - v[:, final].min(axis=1)
    swing_before = v[:, earlier].max(axis=1) - v[:, earlier].min(axis=1)
    if np.any(swing_now < SUSTAINED * swing_before):
        raise DoesNotSustain(f"the swing in {source} decays: the ring does not sustain in it")
    current = ((vdd - v) / r[:, None]).sum(axis=0) if supply is None else supply
    return {
        "freq_hz": measured / (end - start),
        "idd_a": float(waves.mean(t, current, start, end)),
        "swing_v": [[float(low), float(high)] for low, high in zip(v[:, window].min(axis=1), v[:, window].max(axis=1))],
    }


TRANSIENT_PERIODS = 40
TRANSIENT_MEASURED = 10


def transient(ring, point, guess_hz, folder):
    """An ngspice transient of the ring's core, wiring included, from the defined start: steady frequency,
    supply current and swing over the last TRANSIENT_MEASURED whole periods of the last node.

    The run is TRANSIENT_PERIODS periods of guess_hz at a step of a SAMPLES_PER_PERIOD-th of one.
    """
    n = len(ring.stages)
    period = 1 / guess_hz
    step, stop = period / SAMPLES_PER_PERIOD, TRANSIENT_PERIODS * period
    start = " ".join(f"v(n{k})={volts:.9g}" for k, volts in enumerate(start_state(n, point.vdd_v), 1))
    nodes = " ".join(f"v(n{k})" for k in range(1, n + 1))
    text = "\n".join(core_deck(ring, point) + [f".ic {start}", ".control", f"option temp={point.temp_c:.9g}",
                                              f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", "let idd = -i(vdd)",
                                              f"wrdata wave.txt {nodes} idd", ".endc", ".end"])
    try:
        spice.run(text, folder)
        rows = np.loadtxt(Path(folder) / "wave.txt", ndmin=2)
    except spice.SpiceError as error:
        raise RingError(str(error)) from None
    except (OSError, ValueError) as error:
        raise RingError(f"can't read the transient's waves in {folder}: {error}") from None
    if rows.shape[1] != 2 * (n + 1) or rows.shape[0] < TRANSIENT_PERIODS * SAMPLES_PER_PERIOD // 2:
        raise RingError(f"the transient's waves in {folder} hold {rows.shape[0]} rows of {rows.shape[1]} columns")
    process, res, _ = corner_parts(point.corner)
    r = np.array([kit.res_xhigh_po(stage.res.w_um, stage.res.l_um, process, res, point.temp_c, segments=stage.res.segments)
                  for stage in ring.stages])
    return measure_steady(rows[:, 0], rows[:, 1::2][:, :n].T, r, point.vdd_v, measured=TRANSIENT_MEASURED,
                          supply=rows[:, -1], source="the transient")


def check(ring, point, cache=Path("build/ring")):
    """Every figure of bobtau ring --check at one point."""
    odd(len(ring.stages))
    ((printed, tables),), launches = launch([(ring, point)], cache)
    figures = stage_figures(ring, point, printed)
    found = estimates(figures, point)
    large = steady(ring, point, figures, tables, found["describing"]["freq_hz"])
    identical = all(stage == ring.stages[0] for stage in ring.stages)
    circulant = None
    if identical:
        circulant = start_root(circulant_roots(figures[0], len(figures)))
    return {
        "point": {"corner": point.corner, "temp_c": point.temp_c, "vdd_v": point.vdd_v},
        "stages": [{"v_eq_v": f.v_out, "gm_s": f.gm, "gds_s": f.gds, "r_ohm": f.r_ohm, "c_node_f": node_capacitance(figures, k),
                    "c_ext_f": f.c_ext, "cgg_f": f.cgg, "cdd_f": f.cdd, "cgd_f": f.cgd, "cdg_f": f.cdg, "gain": f.gain}
                   for k, f in enumerate(figures)],
        **found,
        "circulant": ({"growth_per_s": circulant.real, "freq_hz": circulant.imag / (2 * math.pi)} if circulant else None),
        "steady": {"freq_hz": large["freq_hz"], "method": "node equations with tabulated nfet current and charge",
                   "idd_ua": large["idd_a"] * 1e6, "swing_v": large["swing_v"]},
        "idd_ua": printed["idd"] * 1e6,
        "launches": launches,
    }
