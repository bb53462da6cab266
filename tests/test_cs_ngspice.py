import cmath
import math

import numpy as np
import pytest

from bobtau import cs, spice
from test_kit import printed

STAGE = dict(gm=2e-3, rd=25e3, rs=10e3, cgs=40e-15, cgd=8e-15, cl=100e-15)


def small_signal_deck(stage, frequencies):
    lines = ["* common-source small-signal circuit: ideal VCCS, R and C",
             "vin in 0 dc 0 ac 1",
             f"rs in g {stage.rs:.12e}",
             f"cgs g 0 {stage.cgs:.12e}",
             f"cgd g d {stage.cgd:.12e}",
             f"gm d 0 g 0 {stage.gm:.12e}",
             f"rd d 0 {stage.rd:.12e}",
             f"cl d 0 {stage.cl:.12e}",
             ".control"]
    for i, f in enumerate(frequencies):
        lines += [f"ac lin 1 {float(f):.12e} {float(f):.12e}", f"let f_{i} = real(frequency)",
                  f"let re_{i} = real(v(d))", f"let im_{i} = imag(v(d))", f"print f_{i}", f"print re_{i}", f"print im_{i}"]
    return "\n".join(lines + [".endc", ".end"])


def test_h_equals_an_ngspice_ac_run_of_the_same_circuit(tmp_path):
    """Five frequencies from a decade below p1 to a decade above the zero, within 0.1 % and 0.1 degree."""
    stage = cs.Stage.of(**STAGE)
    p1 = abs(stage.poles()[0]) / (2 * math.pi)
    zero = abs(stage.coefficients()[3]) / (2 * math.pi)
    frequencies = np.geomspace(p1 / 10, zero * 10, 5)

    text = spice.run(small_signal_deck(stage, frequencies), tmp_path)
    read = printed(text, [f"{part}_{i}" for i in range(len(frequencies)) for part in ("f", "re", "im")])
    assert [read[f"f_{i}"] for i in range(len(frequencies))] == pytest.approx(list(frequencies), rel=1e-9)

    print(f"\n{'f (Hz)':>12} {'|H| bobtau':>12} {'|H| ngspice':>12} {'mag err %':>10} {'ph bobtau':>10} {'ph ngspice':>10} {'ph err deg':>10}")
    worst = (0.0, 0.0)
    for i, f in enumerate(frequencies):
        ours = complex(stage.h(2j * math.pi * f))
        theirs = complex(read[f"re_{i}"], read[f"im_{i}"])
        magnitude = (abs(theirs) / abs(ours) - 1) * 100
        phase = math.degrees(cmath.phase(theirs / ours))
        worst = (max(worst[0], abs(magnitude)), max(worst[1], abs(phase)))
        print(f"{f:12.5g} {abs(ours):12.6g} {abs(theirs):12.6g} {magnitude:10.2e} "
              f"{math.degrees(cmath.phase(ours)):10.4f} {math.degrees(cmath.phase(theirs)):10.4f} {phase:10.2e}")
    assert worst[0] < 0.1, f"magnitude differs by {worst[0]:.3g} %"
    assert worst[1] < 0.1, f"phase differs by {worst[1]:.3g} degree"


def test_the_comparison_catches_a_flipped_cgd(tmp_path):
    """A stage with Cgd's sense flipped (a negative Cgd) must miss the same ngspice run."""
    stage = cs.Stage.of(**STAGE)
    flipped = cs.Stage(stage.gm, stage.rd, stage.rs, stage.cgs, -stage.cgd, stage.cl)
    f = abs(stage.coefficients()[3]) / (2 * math.pi)
    text = spice.run(small_signal_deck(stage, [f]), tmp_path)
    read = printed(text, ["f_0", "re_0", "im_0"])
    assert read["f_0"] == pytest.approx(f, rel=1e-9)
    theirs = complex(read["re_0"], read["im_0"])
    assert abs(math.degrees(cmath.phase(theirs / complex(flipped.h(2j * math.pi * f))))) > 10
