import math
import pathlib

import pytest
import sympy as sp
import yaml

from bobtau import cs, estimates

CASES = yaml.safe_load(pathlib.Path(__file__).with_name("cases").joinpath("estimates.yaml").read_text())


def test_miller_capacitance():
    case = CASES["miller"]
    assert estimates.miller_capacitance(case["c"], case["gain"]) == pytest.approx(case["expected"], rel=1e-12)
    # a follower's gain of +0.9 leaves a tenth of the capacitance
    assert estimates.miller_capacitance(1.0, 0.9) == pytest.approx(0.1, rel=1e-12)


def test_node_pole():
    case = CASES["node_pole"]
    assert estimates.node_pole_hz(case["r"], case["c"]) == pytest.approx(case["expected_hz"], rel=1e-4)


def test_time_constant_sum():
    case = CASES["time_constants"]
    assert estimates.time_constant_bandwidth_hz(case["taus"]) == pytest.approx(case["expected_hz"], rel=1e-4)


@pytest.mark.parametrize("taus", [[], [0.0, 0.0], [1e-9, -2e-9], [2e-9, -1e-9], [math.nan], [math.inf]])
def test_time_constants_that_are_garbled_fail(taus):
    with pytest.raises(ValueError):
        estimates.time_constant_bandwidth_hz(taus)


@pytest.mark.parametrize("call", [
    lambda: estimates.node_pole_hz(0, 1e-12), lambda: estimates.node_pole_hz(-1e3, 1e-12),
    lambda: estimates.node_pole_hz(1e3, math.nan), lambda: estimates.miller_capacitance(-1e-15, -30),
    lambda: estimates.miller_capacitance(1e-15, math.inf), lambda: estimates.real_poles_bandwidth_hz([]),
    lambda: estimates.real_poles_bandwidth_hz([0.0]), lambda: estimates.real_poles_bandwidth_hz([1e6, -1e6]),
    lambda: estimates.bandwidth_form_sensitivities(-10e-3, 1e3, 50e-15, 5e-15),
    lambda: estimates.bandwidth_form_sensitivities(10e-3, 1e3, 0.0, 0.0),
    lambda: estimates.identical_stages_bandwidth(-1.0, 2), lambda: estimates.identical_stages_bandwidth(1.0, True),
    lambda: estimates.identical_stages_bandwidth(1.0, math.inf),
], ids=["r0", "r_negative", "c_nan", "miller_c_negative", "miller_gain_inf", "no_poles", "pole_zero",
        "pole_negative", "gm_negative", "no_capacitance", "stages_pole_negative", "stages_bool", "stages_inf"])
def test_garbled_estimates_fail(call):
    with pytest.raises(ValueError):
        call()


def test_two_stage_example():
    case = CASES["two_stage"]
    poles = [estimates.node_pole_hz(stage["r"], stage["c"]) for stage in case["stages"]]
    assert poles == pytest.approx(case["expected_poles_hz"], rel=1e-4)
    taus = [stage["r"] * stage["c"] for stage in case["stages"]]
    tool = estimates.time_constant_bandwidth_hz(taus)
    exact = estimates.real_poles_bandwidth_hz(poles)
    print(f"\ntwo-stage example: time-constant bandwidth {tool / 1e3:.1f} kHz from {sum(taus) * 1e9:.0f} ns "
          f"(the reference gives about {case['reference_bandwidth_hz'] / 1e3:.0f} kHz with an underived 50 ns rest); "
          f"-3 dB of the two real poles {exact / 1e3:.1f} kHz")
    assert tool == pytest.approx(1 / (2 * math.pi * 265e-9), rel=1e-12)
    # two real poles: the -3 dB point lies below the lower pole, and the time-constant sum is pessimistic
    assert exact < min(poles) and tool < exact


def test_real_poles_bandwidth_lies_at_minus_3_db_in_either_order():
    poles = [1.5915e6, 9.6458e5]
    for order in (poles, poles[::-1]):
        f = estimates.real_poles_bandwidth_hz(order)
        gain = math.prod(1 / math.sqrt(1 + (f / p) ** 2) for p in order)
        assert gain == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert estimates.real_poles_bandwidth_hz(poles) == pytest.approx(estimates.real_poles_bandwidth_hz(poles[::-1]), rel=1e-12)
    assert estimates.real_poles_bandwidth_hz([2e6]) == pytest.approx(2e6, rel=1e-9)


@pytest.mark.parametrize("case", CASES["identical_stages"], ids=lambda case: f"N{case['stages']}")
def test_identical_stages(case):
    assert estimates.identical_stages_bandwidth(1.0, case["stages"]) == pytest.approx(case["ratio"], rel=1e-4)
    # the same figure from |H| = 1/sqrt(2) of N equal real poles
    assert estimates.real_poles_bandwidth_hz([1.0] * case["stages"]) == pytest.approx(case["ratio"], rel=1e-4)


@pytest.mark.parametrize("stages", [0, 2.5, -1])
def test_identical_stages_refuses_a_count_that_is_not_whole(stages):
    with pytest.raises(ValueError):
        estimates.identical_stages_bandwidth(1.0, stages)


def test_bandwidth_form_sensitivities_are_the_references():
    case = CASES["sensitivities"]
    found = estimates.bandwidth_form_sensitivities(**case["point"])
    exact = estimates.exact_pole_sensitivities(cs.Stage.of(**case["exact_stage"]))
    print("\nsensitivity   bandwidth form   reference   exact p1 (RS = 1/gm, CL = 0)")
    for name in ("gm", "cgs", "cgd", "rd", "rs", "cl"):
        print(f"{name:12s}  {found.get(name, float('nan')):+15.4f}  {case['expected'].get(name, float('nan')):+10.3f}  {exact[name]:+10.4f}")
    print(f"gm, with RS held at 1/gm as the form assumes: exact {exact['gm'] - exact['rs']:+.4f}")
    for name, expected in case["expected"].items():
        assert found[name] == pytest.approx(expected, abs=5e-4)


def test_bandwidth_form_sensitivities_are_its_closed_forms():
    symbols, f, sensitivities, _ = estimates._bandwidth_form()
    gm, rd, cgs, cgd = symbols
    total = cgs + (1 + gm * rd) * cgd
    assert sp.simplify(sensitivities["C_gs"] + cgs / total) == 0
    assert sp.simplify(sensitivities["C_gd"] + (1 + gm * rd) * cgd / total) == 0
    assert sp.simplify(sensitivities["g_m"] - (1 - gm * rd * cgd / total)) == 0


def test_exact_pole_sensitivities_match_a_finite_difference():
    stage = cs.Stage.of(gm=2e-3, rd=25e3, rs=10e3, cgs=40e-15, cgd=8e-15, cl=100e-15)
    found = estimates.exact_pole_sensitivities(stage)
    for name in cs.NAMES:
        step = 1e-6
        up = cs.Stage(**{**{n: getattr(stage, n) for n in cs.NAMES}, name: getattr(stage, name) * (1 + step)})
        down = cs.Stage(**{**{n: getattr(stage, n) for n in cs.NAMES}, name: getattr(stage, name) * (1 - step)})
        slope = (math.log(abs(up.poles()[0])) - math.log(abs(down.poles()[0]))) / (math.log1p(step) - math.log1p(-step))
        assert found[name] == pytest.approx(slope, abs=1e-6), name
    # scaling every resistor and every capacitor by k scales p1 by 1/k: the sensitivities add to -1 each
    assert found["rd"] + found["rs"] - found["gm"] == pytest.approx(-1, abs=1e-9)
    assert found["cgs"] + found["cgd"] + found["cl"] == pytest.approx(-1, abs=1e-9)


def test_exact_pole_sensitivities_need_a_pole():
    with pytest.raises(ValueError):
        estimates.exact_pole_sensitivities(cs.Stage.of(gm=1e-3, rd=1e3, rs=1e3, cgs=0, cgd=0, cl=0))


def test_exact_pole_sensitivities_refuse_a_double_pole():
    double = cs.Stage.of(gm=1e-3, rd=1e4, rs=1e4, cgs=1e-13, cgd=0, cl=1e-13)
    assert double.poles()[0] == pytest.approx(double.poles()[1], rel=1e-9)
    with pytest.raises(ValueError, match="double pole"):
        estimates.exact_pole_sensitivities(double)
