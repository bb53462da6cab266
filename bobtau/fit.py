import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

RESIDUAL_LIMIT = 1e-3
CANCELLED = 1e-3
LEAST_POINTS = 4
SK_ITERATIONS = 6


class FitError(ValueError):
    """A sweep that can't be fitted with two poles and one zero; the message is one line."""


@dataclass(frozen=True)
class Fit:
    p1: complex
    p2: complex
    zero: complex
    gain: float
    residual: float

    def p1_hz(self) -> float:
        return abs(self.p1) / (2 * math.pi)

    def p2_hz(self) -> float:
        return abs(self.p2) / (2 * math.pi)

    def zero_hz(self) -> float:
        return abs(self.zero) / (2 * math.pi)


def _sweep(frequencies_hz, response):
    try:
        f = np.asarray(frequencies_hz, dtype=float)
        h = np.asarray(response, dtype=complex)
    except (TypeError, ValueError):
        raise FitError("the frequencies must be real numbers and the response complex numbers") from None
    if f.ndim != 1 or h.ndim != 1:
        raise FitError(f"the frequencies and the response must be 1-D sequences, not of shapes {f.shape} and {h.shape}")
    if len(f) != len(h):
        raise FitError(f"{len(f)} frequencies but {len(h)} response points")
    if len(f) < LEAST_POINTS:
        raise FitError(f"{len(f)} points, fewer than the {LEAST_POINTS} a fit of K, p1, p2 and the zero takes")

    for name, values in (("frequency", f), ("response", h)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise FitError(f"the {name} at index {bad[0]} is {values[bad[0]]}, not a finite number")
    bad = np.flatnonzero(f <= 0)
    if bad.size:
        raise FitError(f"the frequency at index {bad[0]} is {f[bad[0]]:g} Hz; frequencies must be positive")
    bad = np.flatnonzero(np.diff(f) <= 0)
    if bad.size:
        i = bad[0] + 1
        raise FitError(f"the frequencies are not strictly increasing: {f[i]:g} Hz at index {i} follows {f[i - 1]:g} Hz")

    if not np.any(h):
        raise FitError("the response is zero at every point")
    bad = np.flatnonzero(h == 0)
    if bad.size:
        raise FitError(f"the response is zero at {f[bad[0]]:g} Hz, where a relative residual has no meaning")
    return f, h


def _solve(columns, target):
    rows = np.vstack([columns.real, columns.imag])
    norms = np.linalg.norm(rows, axis=0)
    return np.linalg.lstsq(rows / norms, np.concatenate([target.real, target.imag]), rcond=None)[0] / norms


# Levy's linear fit of H D = N, then Sanathanan-Koerner passes; 1/|H D| weights the rows as a relative error
def _linear_start(x, h):
    weight = 1 / np.abs(h)
    for _ in range(SK_ITERATIONS + 1):
        columns = np.stack([np.ones_like(x), x, -h * x, -h * x**2], axis=1) * weight[:, None]
        theta = _solve(columns, h * weight)
        weight = 1 / np.abs(h * (1 + theta[2] * x + theta[3] * x**2))
        if not np.all(np.isfinite(weight)):
            raise FitError("the linear start put a pole on the frequency axis; give start poles")
    return theta


def _start_from_poles(x, h, start, reference):
    try:
        x1, x2 = (complex(p) / reference for p in start)
    except (TypeError, ValueError):
        raise FitError(f"start must be two poles in rad/s, not {start!r}") from None
    if not all(math.isfinite(abs(p)) and p != 0 for p in (x1, x2)):
        raise FitError(f"the start poles {start!r} must be finite and nonzero")
    a1 = -(1 / x1 + 1 / x2).real
    a2 = (1 / (x1 * x2)).real
    d = 1 + a1 * x + a2 * x**2
    b0, b1 = _solve(np.stack([1 / d, x / d], axis=1) / h[:, None], np.ones_like(h))
    return np.array([b0, b1, a1, a2])


def _relative(theta, x, h):
    b0, b1, a1, a2 = theta
    return (b0 + b1 * x) / ((1 + a1 * x + a2 * x**2) * h) - 1


def _stacked(theta, x, h):
    r = _relative(theta, x, h)
    return np.concatenate([r.real, r.imag])


# roots of 1 + a1 x + a2 x^2; the root that cancels is taken as 1/q (the product of the roots is 1/a2)
def _poles(a1, a2):
    if a2 == 0:
        raise FitError("the fit shows a single pole, not two")
    discriminant = a1 * a1 - 4 * a2
    if discriminant >= 0:
        q = -(a1 + math.copysign(math.sqrt(discriminant), a1)) / 2
        roots = (complex(q / a2), complex(1 / q))
    else:
        re, im = -a1 / (2 * a2), math.sqrt(-discriminant) / (2 * abs(a2))
        roots = (complex(re, im), complex(re, -im))
    return sorted(roots, key=abs)


def fit(frequencies_hz, response, start=None):
    """start: optional (p1, p2) in rad/s to start the nonlinear fit from, in either order."""
    f, h = _sweep(frequencies_hz, response)

    # s scaled by the geometric mean of the sweep, so that the coefficients are of order one
    reference = 2 * math.pi * math.exp(np.mean(np.log(f)))
    x = 1j * 2 * math.pi * f / reference

    theta = _linear_start(x, h) if start is None else _start_from_poles(x, h, start, reference)
    if not np.all(np.isfinite(theta)):
        raise FitError("the start of the fit is not finite")
    result = least_squares(_stacked, theta, args=(x, h), method="lm", x_scale="jac", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    b0, b1, a1, a2 = result.x

    residual = float(np.sqrt(np.mean(np.abs(_relative(result.x, x, h)) ** 2)))
    if not residual <= RESIDUAL_LIMIT:
        raise FitError(f"the rms relative residual reached {residual:.3g}, above the limit of {RESIDUAL_LIMIT:g}: the sweep is not two poles and one zero")
    if b1 == 0:
        raise FitError("the fit put the zero at infinity")

    p1, p2 = _poles(a1, a2)
    zero = complex(-b0 / b1)
    # a pole that a zero cancels is no pole of the sweep: a one-pole response fits that way
    for pole in (p1, p2):
        if abs(pole - zero) <= CANCELLED * abs(pole):
            raise FitError(f"the fit's zero cancels its pole at {abs(pole) * reference / (2 * math.pi):.4g} Hz: the sweep shows fewer than two poles")
    if p1.real >= 0 or p2.real >= 0:
        raise FitError(f"the fit puts a pole in the right half-plane ({p1 * reference:.4g}, {p2 * reference:.4g} rad/s): not a stable stage")
    return Fit(p1=p1 * reference, p2=p2 * reference, zero=zero * reference, gain=float(b0), residual=residual)
