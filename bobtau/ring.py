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
from scipy import integrate, interpolate, linalg, optimize

from . import cs, design, kit, spice
from .op import ABSOLUTE_ZERO_C

FREQUENCY_HZ = 1e6
# one table axis for every supply: -0.1 V to VDD_MAX_V + 0.12 V
TABLE_STEP_V = 0.04
TABLE_AXIS = np.round(-0.1 + TABLE_STEP_V * np.arange(56), 9)
CACHE_FORMAT = 2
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


def core_deck(ring, point, capacitors=True, wiring_ff=None):
    """The deck's title, the models at point, the supply and the ring's core with its resistors corrected for point's temperature.

    Without capacitors the core holds the nfets and the resistors alone, which is all that its
    DC operating point depends on. wiring_ff, where given, stands for every stage's wiring_ff.
    """
    process, res, cap = corner_parts(point.corner)
    n = len(ring.stages)
    core = []
    for k, stage in enumerate(ring.stages, 1):
        gate = f"n{n if k == 1 else k - 1}"
        core += [_nfet(f"xm{k}", f"n{k}", gate, stage.nfet),
                 f"vr{k} vdd r{k} dc 0",
                 f"xr{k} r{k} n{k} 0 {design.RES_MODEL} w={stage.res.w_um:.9g} l={stage.res.l_um:.9g}"]
        wiring = stage.wiring_ff if wiring_ff is None else wiring_ff
        if capacitors:
            core.append(f"xc{k} n{k} 0 {design.MIM_MODEL} w={stage.mim.w_um:.9g} l={stage.mim.l_um:.9g}")
        if capacitors and wiring:
            core.append(f"cw{k} n{k} 0 {wiring * 1e-15:.9g}")
    try:
        corrected, _ = kit.correct_resistors("\n".join(core), point.temp_c, res)
    except kit.KitError as error:
        raise RingError(f"the ring's resistors: {error}") from None
    try:
        models = spice.models(process, res, cap)
    except spice.SpiceError as error:
        raise RingError(str(error)) from None
    return [f"* bobtau ring: the core of {ring.cell} ({n} stages) at {point}", *models, f"vdd vdd 0 {point.vdd_v:.9g}", corrected]


def deck(ring, point, tabulated=()):
    """The launch at point: the ring's operating point, terminal AC of a copy of each stage's nfet
    at its stage's bias, and the large-signal tables of the nfet sizes in tabulated."""
    n = len(ring.stages)
    lines = core_deck(ring, point, capacitors=False)
    for k, stage in enumerate(ring.stages, 1):
        lines += [f"vgt{k} gt{k} 0 dc 0 ac 0", f"vdt{k} dt{k} 0 dc 0 ac 0", _nfet(f"xt{k}", f"dt{k}", f"gt{k}", stage.nfet)]
    if tabulated:
        lines += ["vgtab gtab 0 dc 0", "vdtab dtab 0 dc 0"]
    for j, size in enumerate(tabulated, 1):
        lines += [f"vtab{j} dtab dtab{j} dc 0", _nfet(f"xs{j}", f"dtab{j}", "gtab", size)]

    omega = 2 * math.pi * FREQUENCY_HZ
    control = [".control", f"option temp={point.temp_c:.9g}", "op", "let idd = -i(vdd)", "print idd"]
    for k in range(1, n + 1):
        control += [f"let vn{k} = v(n{k})", f"print vn{k}"]
    for k in range(1, n + 1):
        control += [f"alter vgt{k} dc = vn{n if k == 1 else k - 1}", f"alter vdt{k} dc = vn{k}"]
    control += ["op"]
    for k in range(1, n + 1):
        control += [f"let ir{k} = i(vr{k})", f"let it{k} = -i(vdt{k})", f"print ir{k}", f"print it{k}"]
    for drive, other in (("g", "d"), ("d", "g")):
        control += [f"alter @v{drive}t{k}[acmag] = 1" for k in range(1, n + 1)]
        control += [f"alter @v{other}t{k}[acmag] = 0" for k in range(1, n + 1)]
        control += [f"ac lin 1 {FREQUENCY_HZ:.9g} {FREQUENCY_HZ:.9g}"]
        for k in range(1, n + 1):
            for terminal in ("g", "d"):
                name = f"y{terminal}{drive}{k}"
                control += [f"let {name}_re = real(-i(v{terminal}t{k}))", f"let {name}_im = imag(-i(v{terminal}t{k}))/{omega:.12g}",
                            f"print {name}_re", f"print {name}_im"]
    if tabulated:
        count = len(tabulated)
        saved = [f"i(vtab{j})" for j in range(1, count + 1)]
        saved += [f"{_charge(f'xs{j}')}[{charge}]" for charge in ("qg", "qd") for j in range(1, count + 1)]
        first, last = TABLE_AXIS[0], TABLE_AXIS[-1]
        control += [f"save {' '.join(saved)}",
                    f"dc vdtab {first:.9g} {last:.9g} {TABLE_STEP_V:.9g} vgtab {first:.9g} {last:.9g} {TABLE_STEP_V:.9g}",
                    f"wrdata table.txt {' '.join(saved)}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


PRINTED = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]\d+)?)\s*$", re.M)


def parse(text, ring):
    """The printed figures of one launch: {name: number}; a missing, doubled or garbled one fails."""
    n = len(ring.stages)
    names = ["idd"] + [f"vn{k}" for k in range(1, n + 1)] + [f"ir{k}" for k in range(1, n + 1)] + [f"it{k}" for k in range(1, n + 1)]
    names += [f"y{a}{b}{k}_{part}" for k in range(1, n + 1) for a in "gd" for b in "gd" for part in ("re", "im")]
    read = {}
    for name, number in PRINTED.findall(text):
        if name in read:
            raise RingError(f"ngspice printed {name} twice")
        read[name] = float(number)
    missing = [name for name in names if name not in read]
    if missing:
        raise RingError(f"ngspice printed no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    if not all(math.isfinite(read[name]) for name in names):
        raise RingError("ngspice printed a figure that is not finite")
    return {name: read[name] for name in names}


def read_table(path, count):
    """(id, qg, qd) of each of count tabulated nfets, each an array over (vg, vd) on TABLE_AXIS."""
    axis = TABLE_AXIS
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RingError(f"can't read the device table {path}: {error}") from None
    columns = 2 * 3 * count
    if rows.shape != (axis.size**2, columns):
        raise RingError(f"the device table {path} has {rows.shape[0]} rows of {rows.shape[1]} columns, not {axis.size**2} of {columns}")
    # wrdata writes the inner sweep (vd) before each vector
    if not np.allclose(rows[: axis.size, 0], axis, atol=1e-9):
        raise RingError(f"the device table {path} does not sweep VD over {axis[0]:g} to {axis[-1]:g} V")
    # i(vtab) is the current into the ammeter's + node, which is the drain current
    return [tuple(rows[:, 2 * (j + m * count) + 1].reshape(axis.size, axis.size) for m in range(3)) for j in range(count)]


def stage_figures(ring, point, printed):
    n = len(ring.stages)
    process, res, cap = corner_parts(point.corner)
    figures = []
    for k, stage in enumerate(ring.stages, 1):
        r = kit.res_xhigh_po(stage.res.w_um, stage.res.l_um, process, res, point.temp_c)
        c_mim = kit.cap_mim_m3_1(stage.mim.w_um, stage.mim.l_um, cap)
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


def _table_key(size, point):
    process, _, _ = corner_parts(point.corner)
    return _key("table", dataclasses.asdict(size), process, point.temp_c, TABLE_AXIS.tolist())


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


def launch(ring, point, cache=Path("build/ring")):
    """The printed figures at point and the tables of the ring's nfets: (printed, {size: table}, launches made).

    The operating point depends on the nfets and resistors only, and a table on the nfet, the
    process and the temperature only, so each is cached on its own.
    """
    cache = Path(cache)
    bias_path = cache / "bias" / f"{_key('bias', deck(ring, point))}.json"
    table_paths = {size: cache / "tables" / f"{_table_key(size, point)}.npz" for size in nfet_sizes(ring)}
    printed = _stored_bias(bias_path, ring)
    tables = {size: _stored_table(path) for size, path in table_paths.items()}
    missing = [size for size, table in tables.items() if table is None]
    if printed is not None and not missing:
        return printed, tables, 0

    cache.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=cache))
    try:
        text = spice.run(deck(ring, point, missing), folder)
        printed = parse(text, ring)
        fresh = read_table(folder / "table.txt", len(missing)) if missing else []
    except spice.SpiceError as error:
        raise RingError(str(error)) from None
    _write(bias_path, lambda staged: staged.write_text(json.dumps(printed, indent=1) + "\n"))
    for size, table in zip(missing, fresh):
        _write(table_paths[size], lambda staged, table=table: _save_table(staged, table))
        tables[size] = table
    shutil.rmtree(folder, ignore_errors=True)
    return printed, tables, 1


# the large-signal estimate

class Devices:
    """The ring's nfets from their tables: drain current and gate and drain charge against (vg, vd).

    The tables hold BSIM4's intrinsic charges, which leave out the overlap and junction terms, so
    a linear charge is added to each device that makes its capacitances at the operating point
    equal its terminal figures.
    """

    def __init__(self, axis, tables, users, figures):
        n = len(figures)
        self.groups = []
        for size, stages in users:
            current, gate, drain = tables[size]
            splines = [interpolate.RectBivariateSpline(axis, axis, table) for table in (current, gate, drain)]
            self.groups.append((np.array(stages), splines))
        gates = np.array([figures[k - 1].v_out for k in range(n)])
        drains = np.array([figure.v_out for figure in figures])
        _, qg_g, qg_d, qd_g, qd_d = self.evaluate(gates, drains, corrected=False)
        self.a_gg = np.array([f.cgg for f in figures]) - qg_g
        self.a_gd = -np.array([f.cgd for f in figures]) - qg_d
        self.a_dg = -np.array([f.cdg for f in figures]) - qd_g
        self.a_dd = np.array([f.cdd for f in figures]) - qd_d

    def evaluate(self, gates, drains, corrected=True):
        """Each device's (id, dQg/dvg, dQg/dvd, dQd/dvg, dQd/dvd) at its own (vg, vd)."""
        found = np.zeros((5, len(gates)))
        for stages, (current, gate, drain) in self.groups:
            vg, vd = gates[stages], drains[stages]
            found[:, stages] = (current.ev(vg, vd), gate.ev(vg, vd, dx=1), gate.ev(vg, vd, dy=1),
                                drain.ev(vg, vd, dx=1), drain.ev(vg, vd, dy=1))
        if corrected:
            found[1:] += (self.a_gg, self.a_gd, self.a_dg, self.a_dd)
        return found


def start_state(n, vdd):
    """The defined start: node 1 low, node 2 high, and so on round the ring."""
    return np.array([0.0 if k % 2 == 0 else vdd for k in range(n)])


def steady(ring, point, figures, tables, guess_hz):
    """Steady frequency, supply current and node swing from the node equations with the tabulated nfets.

    The run is STEADY_PERIODS periods of guess_hz from the defined start, and the figures come
    from the last MEASURED_PERIODS whole periods of the last node of a run whose swing holds."""
    n = len(ring.stages)
    users = [(size, [k for k, stage in enumerate(ring.stages) if stage.nfet == size]) for size in nfet_sizes(ring)]
    devices = Devices(TABLE_AXIS, tables, users, figures)
    c_ext = np.array([figure.c_ext for figure in figures])
    r = np.array([figure.r_ohm for figure in figures])
    vdd = point.vdd_v
    index = np.arange(n)
    before, after = (index - 1) % n, (index + 1) % n

    # node k holds device k's drain and device k+1's gate
    def slope(_, v):
        current, g_g, g_d, d_g, d_d = devices.evaluate(v[before], v)
        m = np.diag(c_ext + d_d + g_g[after])
        m[index, before] += d_g
        m[index, after] += g_d[after]
        return np.linalg.solve(m, (vdd - v) / r - current)

    # A ring near its critical gain settles slowly from the full swing of the defined start, so the
    # run goes on from where it stopped, STEADY_CHUNKS times at most, until the swing holds.
    period = 1 / guess_hz
    state = start_state(n, vdd)
    for chunk in range(STEADY_CHUNKS):
        stop = STEADY_PERIODS * period
        times = np.linspace(0, stop, STEADY_PERIODS * SAMPLES_PER_PERIOD + 1)
        solved = integrate.solve_ivp(slope, (0, stop), state, method="LSODA", t_eval=times, rtol=1e-5, atol=1e-6)
        if not solved.success:
            raise RingError(f"the large-signal model did not integrate: {solved.message}")
        try:
            found = measure_steady(solved.t, solved.y, r, vdd)
            return {**found, "periods_run": (chunk + 1) * STEADY_PERIODS}
        except DoesNotSustain:
            if chunk == STEADY_CHUNKS - 1:
                raise
        state = solved.y[:, -1]


def measure_steady(t, v, r, vdd, measured=MEASURED_PERIODS, supply=None, source="the large-signal model"):
    """Frequency, mean supply current and swing over the last measured whole periods of the last node.

    The current is supply where it is given (one value a sample), else the resistors' current.
    """
    last = v[-1]
    half = t >= t[-1] / 2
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
    current = ((vdd - v[:, window]) / r[:, None]).sum(axis=0) if supply is None else supply[window]
    return {
        "freq_hz": measured / (end - start),
        "idd_a": float(np.trapezoid(current, t[window]) / (end - start)),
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
    r = np.array([kit.res_xhigh_po(stage.res.w_um, stage.res.l_um, process, res, point.temp_c) for stage in ring.stages])
    return measure_steady(rows[:, 0], rows[:, 1::2][:, :n].T, r, point.vdd_v, measured=TRANSIENT_MEASURED,
                          supply=rows[:, -1], source="the transient")


def check(ring, point, cache=Path("build/ring")):
    """Every figure of bobtau ring --check at one point."""
    odd(len(ring.stages))
    printed, tables, launches = launch(ring, point, cache)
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
