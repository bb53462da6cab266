import math

import numpy as np
import pytest

from bobtau.fit import RESIDUAL_LIMIT, Fit, FitError, fit

TWO_PI = 2 * math.pi
SWEEP = np.logspace(5, 11, 121)
STAGE = dict(p1=-TWO_PI * 9e6, p2=-TWO_PI * 640e6, zero=TWO_PI * 40e9, gain=-4.6)


def response(frequencies, p1, p2, zero, gain):
    s = 1j * TWO_PI * np.asarray(frequencies)
    return gain * (1 - s / zero) / ((1 - s / p1) * (1 - s / p2))


def assert_recovers(result, p1, p2, zero, gain):
    for name, expected in (("p1", p1), ("p2", p2), ("zero", zero), ("gain", gain)):
        found = getattr(result, name)
        assert abs(found / expected - 1) < 1e-3, f"{name} came out {found:.6g}, expected {expected:.6g}"


@pytest.mark.parametrize("figures", [
    STAGE,
    dict(p1=-TWO_PI * 50e6, p2=-TWO_PI * 150e6, zero=TWO_PI * 40e9, gain=-4.6),
    dict(p1=-TWO_PI * 20e6, p2=-TWO_PI * 900e6, zero=-TWO_PI * 3e9, gain=3.0),
], ids=["common-source", "close poles", "left-half-plane zero"])
def test_known_poles_and_zero_are_recovered(figures):
    assert_recovers(fit(SWEEP, response(SWEEP, **figures)), **figures)


def test_a_complex_pole_pair_comes_back_as_a_pair():
    pair = complex(-TWO_PI * 50e6, TWO_PI * 80e6)
    result = fit(SWEEP, response(SWEEP, pair, pair.conjugate(), TWO_PI * 40e9, -4.6))
    assert result.p2 == result.p1.conjugate()
    assert abs(result.p1 / pair - 1) < 1e-3


def test_a_sweep_without_a_zero_puts_it_far_beyond_the_sweep():
    s = 1j * TWO_PI * SWEEP
    result = fit(SWEEP, -4.6 / ((1 + s / (TWO_PI * 9e6)) * (1 + s / (TWO_PI * 640e6))))
    assert result.zero_hz() > 1e3 * SWEEP[-1]


def test_p1_is_the_lower_pole_whatever_the_order():
    figures = dict(STAGE, p1=STAGE["p2"], p2=STAGE["p1"])
    swapped = fit(SWEEP, response(SWEEP, **figures))
    assert swapped == fit(SWEEP, response(SWEEP, **STAGE))
    assert swapped.p1_hz() < swapped.p2_hz()

    h = response(SWEEP, **STAGE)
    low, high = -TWO_PI * 5e6, -TWO_PI * 1e9
    assert fit(SWEEP, h, start=(high, low)) == fit(SWEEP, h, start=(low, high))
    assert_recovers(fit(SWEEP, h, start=(high, low)), **STAGE)


def test_four_points_are_enough_and_three_are_not():
    frequencies = np.logspace(5, 11, 4)
    assert_recovers(fit(frequencies, response(frequencies, **STAGE)), **STAGE)
    with pytest.raises(FitError, match="fewer than the 4"):
        fit(frequencies[:3], response(frequencies[:3], **STAGE))


# an alternating ripple is one no smooth fit takes up, so its size is the residual
@pytest.mark.parametrize("ripple, passes", [(0.99 * RESIDUAL_LIMIT, True), (1.01 * RESIDUAL_LIMIT, False)])
def test_the_residual_limit(ripple, passes):
    h = response(SWEEP, **STAGE) * (1 + ripple * (-1) ** np.arange(len(SWEEP)))
    if passes:
        assert fit(SWEEP, h).residual < RESIDUAL_LIMIT
    else:
        with pytest.raises(FitError, match="above the limit"):
            fit(SWEEP, h)


def bad_sweeps():
    h = response(SWEEP, **STAGE)
    with_nan = h.copy()
    with_nan[7] = np.nan
    shuffled = SWEEP.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    repeated = SWEEP.copy()
    repeated[11] = repeated[10]
    negative = SWEEP.copy()
    negative[0] = -SWEEP[0]
    return {
        "nan": (SWEEP, with_nan, "not a finite number"),
        "too few points": (SWEEP[:3], h[:3], "fewer than"),
        "non-monotonic": (shuffled, h, "not strictly increasing"),
        "repeated frequency": (repeated, h, "not strictly increasing"),
        "negative frequency": (negative, h, "must be positive"),
        "unequal lengths": (SWEEP, h[:-1], "121 frequencies but 120"),
        "all zero": (SWEEP, np.zeros_like(h), "zero at every point"),
    }


@pytest.mark.parametrize("case", bad_sweeps())
def test_bad_sweeps_fail_with_one_line(case):
    frequencies, h, message = bad_sweeps()[case]
    with pytest.raises(FitError, match=message) as error:
        fit(frequencies, h)
    assert "\n" not in str(error.value)


def test_three_poles_fail_on_the_residual():
    s = 1j * TWO_PI * SWEEP
    h = -4.6 / ((1 + s / (TWO_PI * 10e6)) * (1 + s / (TWO_PI * 1e9)) * (1 + s / (TWO_PI * 20e9)))
    with pytest.raises(FitError, match="above the limit"):
        fit(SWEEP, h)


def test_hertz_figures():
    result = fit(SWEEP, response(SWEEP, **STAGE))
    assert isinstance(result, Fit)
    assert (result.p1_hz(), result.p2_hz(), result.zero_hz()) == pytest.approx((9e6, 640e6, 40e9), rel=1e-6)


def test_a_one_pole_sweep_is_refused():
    s = 1j * TWO_PI * SWEEP
    with pytest.raises(FitError, match="fewer than two poles"):
        fit(SWEEP, -4.6 / (1 - s / (-TWO_PI * 9e6)))


@pytest.mark.parametrize("apart, passes", [(2e-3, True), (5e-4, False)], ids=["just_apart", "cancelled"])
def test_a_pole_and_zero_just_apart_pass_and_closer_fail(apart, passes):
    figures = dict(p1=-TWO_PI * 9e6, p2=-TWO_PI * 640e6, zero=-TWO_PI * 640e6 * (1 + apart), gain=-4.6)
    if passes:
        assert_recovers(fit(SWEEP, response(SWEEP, **figures)), **figures)
    else:
        with pytest.raises(FitError, match="cancels its pole"):
            fit(SWEEP, response(SWEEP, **figures))


def test_right_half_plane_poles_are_refused():
    with pytest.raises(FitError, match="right half-plane"):
        fit(SWEEP, response(SWEEP, p1=TWO_PI * 9e6, p2=TWO_PI * 640e6, zero=TWO_PI * 40e9, gain=-4.6))


@pytest.mark.parametrize("start", [(0.0, -1e9), (math.nan, -1e9), (-1e7,), "poles"], ids=["zero", "nan", "one", "text"])
def test_a_garbled_start_is_refused(start):
    with pytest.raises(FitError) as error:
        fit(SWEEP, response(SWEEP, **STAGE), start=start)
    assert "\n" not in str(error.value)


def test_a_response_zero_at_one_point_is_refused():
    h = response(SWEEP, **STAGE)
    h[10] = 0
    with pytest.raises(FitError):
        fit(SWEEP, h)
