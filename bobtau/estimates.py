import functools
import math
import sys

import sympy as sp

from . import cs


def _positive(**figures):
    for name, number in figures.items():
        if isinstance(number, bool) or not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise ValueError(f"{name} must be a finite number greater than zero, not {number!r}")


def miller_capacitance(c, gain):
    """C seen at the input of a stage of voltage gain `gain` (signed) bridged by c: C(1 - gain)."""
    _positive(c=c)
    if isinstance(gain, bool) or not math.isfinite(gain):
        raise ValueError(f"gain must be a finite number, not {gain!r}")
    return c * (1 - gain)


def node_pole_hz(r, c):
    _positive(r=r, c=c)
    return 1 / (2 * math.pi * r * c)


def time_constant_bandwidth_hz(taus):
    """Open-circuit time constants: the -3 dB estimate 1/(2 pi sum tau)."""
    taus = list(taus)
    if not taus:
        raise ValueError("no time constants given")
    for tau in taus:
        if isinstance(tau, bool) or not (math.isfinite(tau) and tau >= 0):
            raise ValueError(f"a time constant must be a finite number of at least zero, not {tau!r}")
    _positive(sum_of_time_constants=sum(taus))
    return 1 / (2 * math.pi * sum(taus))


def identical_stages_bandwidth(pole, stages):
    """-3 dB of N identical one-pole stages: pole * sqrt(2^(1/N) - 1), in the pole's unit."""
    _positive(pole=pole)
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ValueError(f"the number of stages must be a whole number of at least 1, not {stages!r}")
    return pole * math.sqrt(2 ** (1 / stages) - 1)


def real_poles_bandwidth_hz(poles_hz):
    """The -3 dB frequency of a cascade of real poles (Hz), from |H| = 1/sqrt(2)."""
    from scipy.optimize import brentq

    poles_hz = list(poles_hz)
    if not poles_hz:
        raise ValueError("no poles given")
    for pole in poles_hz:
        _positive(pole=pole)
    lowest = min(poles_hz)

    def excess(f):
        return sum(math.log1p((f / p) ** 2) for p in poles_hz) - math.log(2)

    return brentq(excess, 1e-9 * lowest, lowest, xtol=1e-12 * lowest)


# f = gm / (2 pi (Cgs + Cgd (1 + gm Rd))), *FET High-Frequency Equivalent Model*, §2.2 and §2.3
@functools.cache
def _bandwidth_form():
    gm, rd, cgs, cgd = symbols = sp.symbols("g_m R_d C_gs C_gd", positive=True)
    f = gm / (2 * sp.pi * (cgs + cgd * (1 + gm * rd)))
    sensitivities = {str(x): sp.simplify(sp.diff(f, x) * x / f) for x in symbols}
    return symbols, f, sensitivities, sp.lambdify(symbols, [sensitivities[str(x)] for x in symbols], "math")


def bandwidth_form_sensitivities(gm, rd, cgs, cgd):
    """S = (df/f)/(dx/x) of the bandwidth form, for gm, rd, cgs and cgd."""
    _positive(gm=gm, rd=rd)
    for name, number in (("cgs", cgs), ("cgd", cgd)):
        if not (math.isfinite(number) and number >= 0):
            raise ValueError(f"{name} must be a finite number of at least zero, not {number!r}")
    _positive(cgs_plus_cgd=cgs + cgd)
    values = _bandwidth_form()[3](gm, rd, cgs, cgd)
    return dict(zip(("gm", "rd", "cgs", "cgd"), values))


# d(ln p1)/d(ln x) by implicit differentiation of D(p1) = 1 + A p1 + B p1^2 = 0
@functools.cache
def _exact_pole_form():
    form = cs.derivation()
    p = sp.Symbol("p")
    d = 1 + form.a * p + form.b * p**2
    slopes = [-sp.diff(d, x) / sp.diff(d, p) * x / p for x in form.symbols]
    return sp.lambdify((p, *form.symbols), slopes, "math")


def exact_pole_sensitivities(stage):
    """S = (dp1/p1)/(dx/x) of the exact dominant pole of a cs.Stage, for each of gm rd rs cgs cgd cl."""
    poles = stage.poles()
    if not poles:
        raise ValueError("the stage has no pole")
    a, b, _, _ = stage.coefficients()
    # at a double pole dD/dp is zero and the pole moves as the square root of a change
    if len(poles) == 2 and abs(a * a - 4 * b) <= 1e3 * sys.float_info.epsilon * a * a:
        raise ValueError("p1 is a double pole here, where its sensitivities are not defined")
    result = {}
    for name, value in zip(cs.NAMES, _exact_pole_form()(poles[0], *stage.figures())):
        value = complex(value)
        result[name] = value.real if abs(value.imag) <= 1e-9 * abs(value) else value
    return result
