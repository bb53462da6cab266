import cmath
import functools
import math
import sys
from dataclasses import dataclass

import numpy as np
import sympy as sp

NAMES = ("gm", "rd", "rs", "cgs", "cgd", "cl")


class StageError(ValueError):
    """Figures the node equations can't take; the message is one line."""


@dataclass(frozen=True)
class Derivation:
    symbols: tuple
    s: sp.Symbol
    numerator: sp.Expr
    denominator: sp.Expr
    a: sp.Expr
    b: sp.Expr
    h0: sp.Expr
    zero: sp.Expr


# node equations of the *Razavi Exercise 6.8(a)* document, §3.1; H(s) = N(s)/D(s) with D(0) = 1
@functools.cache
def derivation():
    s = sp.Symbol("s")
    gm, rd, rs, cgs, cgd, cl = symbols = sp.symbols("g_m R_D R_S C_gs C_gd C_L", positive=True)
    vin, vg, vout = sp.symbols("V_in V_g V_out")

    # Cgd current, gate to drain: it leaves the gate node and enters the drain node
    i_cgd = s * cgd * (vg - vout)
    gate = sp.Eq((vin - vg) / rs, s * cgs * vg + i_cgd)
    drain = sp.Eq(gm * vg + vout / rd + s * cl * vout - i_cgd, 0)

    solved = sp.solve([gate, drain], [vg, vout], dict=True)
    if len(solved) != 1:
        raise StageError("the node equations have no single solution")
    numerator, denominator = sp.fraction(sp.cancel(sp.together(solved[0][vout] / vin)))
    constant = denominator.subs(s, 0)
    numerator = sp.expand(numerator / constant)
    denominator = sp.expand(denominator / constant)

    d = sp.Poly(denominator, s)
    n = sp.Poly(numerator, s)
    if d.degree() != 2 or n.degree() != 1 or sp.simplify(d.coeff_monomial(1) - 1) != 0:
        raise StageError(f"the derivation gave D = {denominator}, N = {numerator}, not 1 + A s + B s^2 over a first-order N")
    a = sp.factor(d.coeff_monomial(s))
    b = sp.factor(d.coeff_monomial(s**2))
    h0 = sp.factor(n.coeff_monomial(1))
    zero = sp.factor(-n.coeff_monomial(1) / n.coeff_monomial(s))
    return Derivation(symbols, s, numerator, denominator, a, b, h0, zero)


@functools.cache
def _numeric():
    form = derivation()
    coefficients = sp.lambdify(form.symbols, (form.a, form.b, form.h0, sp.numer(sp.together(form.zero)), sp.denom(sp.together(form.zero))), "math")
    transfer = sp.lambdify((form.s, *form.symbols), form.numerator / form.denominator, "numpy")
    return coefficients, transfer


@dataclass(frozen=True)
class Stage:
    gm: float
    rd: float
    rs: float
    cgs: float
    cgd: float
    cl: float

    @classmethod
    def of(cls, gm, rd, rs, cgs, cgd, cl, cdb=0.0, gds=0.0):
        """The stage the node equations see: Cdb joins CL and 1/gds stands beside RD."""
        given = dict(gm=gm, rd=rd, rs=rs, cgs=cgs, cgd=cgd, cl=cl, cdb=cdb, gds=gds)
        for name, number in given.items():
            if not math.isfinite(number):
                raise StageError(f"{name} must be a finite number, not {number}")
        for name in ("gm", "rd", "rs"):
            if not given[name] > 0:
                raise StageError(f"{name} must be greater than zero for the node equations, not {given[name]:g}")
        for name in ("cgs", "cgd", "cl", "cdb", "gds"):
            if not given[name] >= 0:
                raise StageError(f"{name} must not be negative, not {given[name]:g}")
        return cls(gm, rd / (1 + gds * rd), rs, cgs, cgd, cl + cdb)

    def figures(self):
        return tuple(getattr(self, name) for name in NAMES)

    def _scaled(self):
        # RD and the largest capacitance taken as units, so that A and B neither under- nor overflow
        capacitance = max(abs(self.cgs), abs(self.cgd), abs(self.cl)) or 1.0
        scaled = (self.gm * self.rd, 1.0, self.rs / self.rd, self.cgs / capacitance, self.cgd / capacitance, self.cl / capacitance)
        return self.rd * capacitance, scaled

    def h(self, s):
        """H at complex s (rad/s), a scalar or an array."""
        time, scaled = self._scaled()
        return _numeric()[1](np.asarray(s, dtype=complex) * time, *scaled)

    def coefficients(self):
        """A (s), B (s^2), H(0), and the zero (rad/s) or None where Cgd is zero."""
        time, scaled = self._scaled()
        a, b, h0, _, _ = _numeric()[0](*scaled)
        _, _, _, zero_top, zero_bottom = _numeric()[0](*self.figures())
        zero = zero_top / zero_bottom if zero_bottom != 0 else None
        for name, scaled_figure, figure in (("A", a, a * time), ("B", b, b * time * time), ("the zero", zero, zero)):
            if scaled_figure and not (figure and math.isfinite(figure)):
                raise StageError(f"{name} of this stage is out of floating-point range")
        return a * time, b * time * time, h0, zero

    def poles(self):
        """The roots of 1 + A s + B s^2 (rad/s), lowest magnitude first: two, one where B is zero, or none."""
        time, scaled = self._scaled()
        a, b, _, _, _ = _numeric()[0](*scaled)
        return [root / time for root in roots(a, b)]

    def miller_poles(self):
        """The Miller approximation's input and output poles (rad/s, negative), each None where its C is zero."""
        gain = self.gm * self.rd
        c_in = self.cgs + self.cgd * (1 + gain)
        c_out = self.cl + self.cgd * (1 + 1 / gain)
        return (-1 / (self.rs * c_in) if c_in > 0 else None,
                -1 / (self.rd * c_out) if c_out > 0 else None)

    def dominant_estimate(self):
        """-1/A (rad/s), or None where A is zero."""
        a = self.coefficients()[0]
        return -1 / a if a > 0 else None


def roots(a, b):
    """Roots of 1 + a s + b s^2, complex where a^2 < 4b, in the order of rising magnitude."""
    if b == 0:
        return [complex(-1 / a)] if a != 0 else []
    discriminant = a * a - 4 * b
    # a double root comes out a few ulp either side of zero; it is taken as real
    if abs(discriminant) <= 16 * sys.float_info.epsilon * max(a * a, 4 * abs(b)):
        discriminant = 0.0
    # the root that cancels is taken as 1/q (the product of the roots is 1/b)
    q = -(a + math.copysign(1, a) * cmath.sqrt(discriminant)) / 2
    return sorted([q / b, 1 / q], key=abs)


def half_plane(s):
    if s is None:
        return None
    if s.real > 0:
        return "right"
    if s.real < 0:
        return "left"
    return "imaginary axis"
