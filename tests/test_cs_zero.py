import pathlib

import pytest

import bobtau
from bobtau import cs

STAGE = dict(gm=2e-3, rd=25e3, rs=10e3, cgs=40e-15, cgd=8e-15, cl=100e-15)


def test_the_zero_lies_in_the_right_half_plane():
    # a copy of the project (a planted fault) must test its own bobtau, not an installed one
    here = pathlib.Path.cwd().resolve()
    source = pathlib.Path(bobtau.__file__).resolve()
    assert source.is_relative_to(here), f"bobtau is imported from {source}, outside the working folder {here}"

    stage = cs.Stage.of(**STAGE)
    zero = stage.coefficients()[3]
    assert cs.half_plane(zero) == "right", f"the zero gm/Cgd lies in the {cs.half_plane(zero)} half-plane, at {zero:.6g} rad/s"
    assert zero == pytest.approx(STAGE["gm"] / STAGE["cgd"], rel=1e-12)
    assert abs(stage.h(zero)) <= 1e-9 * abs(stage.h(0))
