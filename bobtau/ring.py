import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

from . import cs, design
from .op import ABSOLUTE_ZERO_C

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# a root whose imaginary part is below this share of its magnitude is taken as real
REAL_ROOT = 1e-9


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
    c_periphery: float = 0.0  # the start and buffer devices on the node, at v_out
    periphery_c: tuple = ()  # the same over launch.TABLE_AXIS, for the large-signal model
    couplings: tuple = ()  # the capacitance to each ring node by index, zero at its own; empty for none

    @property
    def gain(self):
        return self.gm / (1 / self.r_ohm + self.gds)


# node k is stage k's drain and stage k+1's gate

def coupling(stages, j, k):
    """The capacitance between ring nodes j and k."""
    return stages[j].couplings[k] if stages[j].couplings else 0.0


def node_capacitance(stages, k):
    """Node k's capacitance to ground, the couplings to its neighbours left out (the chain's Cgs).

    A coupling to a node that is not a neighbour counts to ground here."""
    n = len(stages)
    this, following = stages[k], stages[(k + 1) % n]
    distant = sum(coupling(stages, k, j) for j in range(n) if j != k and j not in ((k - 1) % n, (k + 1) % n))
    return this.c_ext + this.c_periphery + distant + (this.cdd - this.cgd) + (following.cgg - following.cgd)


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
        c[k, k] += stage.c_ext + stage.c_periphery + stage.cdd + following.cgg
        c[k, before] -= stage.cdg
        c[k, after] -= following.cgd
        for j in range(n):
            if j != k:
                c[k, k] += coupling(stages, k, j)
                c[k, j] -= coupling(stages, k, j)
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
    """The user's chain: stage k driven from R || 1/gds of stage k-1, node k-1 whole in its Cgs, CL = 0.

    The coupling between stage k's gate and drain nodes adds to its Cgd."""
    n = len(stages)
    chain = []
    for k, stage in enumerate(stages):
        before = stages[(k - 1) % n]
        source = 1 / (1 / before.r_ohm + before.gds)
        chain.append(cs.Stage.of(gm=stage.gm, rd=stage.r_ohm, rs=source, cgs=node_capacitance(stages, (k - 1) % n),
                                 cgd=stage.cgd + coupling(stages, (k - 1) % n, k), cl=0.0, gds=stage.gds))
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


def check(ring, point, cache=Path("build/ring")):
    """Every figure of bobtau ring --check at one point."""
    from . import large_signal, launch

    odd(len(ring.stages))
    ((printed, tables),), launches = launch.launch([(ring, point)], cache)
    figures = launch.stage_figures(ring, point, printed)
    found = estimates(figures, point)
    large = large_signal.steady(ring, point, figures, tables, found["describing"]["freq_hz"])
    identical = all(stage == ring.stages[0] for stage in ring.stages) and not ring.couplings_ff and ring.periphery is None
    circulant = None
    if identical:
        circulant = start_root(circulant_roots(figures[0], len(figures)))
    return {
        "point": {"corner": point.corner, "temp_c": point.temp_c, "vdd_v": point.vdd_v},
        "stages": [{"v_eq_v": f.v_out, "gm_s": f.gm, "gds_s": f.gds, "r_ohm": f.r_ohm, "c_node_f": node_capacitance(figures, k),
                    "c_ext_f": f.c_ext, **({"c_periphery_f": f.c_periphery} if ring.periphery else {}), "cgg_f": f.cgg, "cdd_f": f.cdd, "cgd_f": f.cgd, "cdg_f": f.cdg, "gain": f.gain}
                   for k, f in enumerate(figures)],
        **found,
        "circulant": ({"growth_per_s": circulant.real, "freq_hz": circulant.imag / (2 * math.pi)} if circulant else None),
        "steady": {"freq_hz": large["freq_hz"], "method": "node equations with tabulated nfet current and charge",
                   "idd_ua": large["idd_a"] * 1e6, "swing_v": large["swing_v"]},
        "idd_ua": printed["idd"] * 1e6,
        "launches": launches,
    }
