import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest
import sympy as sp
import yaml

from bobtau import cli, cs

CASES = pathlib.Path(__file__).with_name("cases")
STAGES = yaml.safe_load(CASES.joinpath("cs_stage.yaml").read_text())
REFUSED = yaml.safe_load(CASES.joinpath("cs_refused.yaml").read_text())
ROOT = pathlib.Path(__file__).resolve().parents[1]


def stage(name):
    return cs.Stage.of(**STAGES[name]["stage"])


def bobtau_cs(*args):
    return subprocess.run([sys.executable, "-m", "bobtau.cli", "cs", *args], cwd=ROOT, capture_output=True, text=True)


def in_process(capsys, argv):
    code = cli.main(["cs", *argv])
    out, err = capsys.readouterr()
    return code, out, err


# the derivation

def test_derivation_gives_the_closed_form():
    form = cs.derivation()
    gm, rd, rs, cgs, cgd, cl = form.symbols
    assert sp.simplify(form.a - (rs * (cgs + cgd) + rd * (cl + cgd) + gm * rd * rs * cgd)) == 0
    assert sp.simplify(form.b - rs * rd * (cgs * cl + cgs * cgd + cgd * cl)) == 0
    assert sp.simplify(form.h0 + gm * rd) == 0
    assert sp.simplify(form.zero - gm / cgd) == 0
    assert sp.simplify(form.numerator - (-gm * rd * (1 - form.s * cgd / gm))) == 0


def test_derivation_runs_once():
    cs.derivation.cache_clear()
    first = cs.derivation()
    assert cs.derivation() is first
    assert cs.derivation.cache_info().hits >= 1


# limit checks on H

def test_h0_is_minus_gm_rd():
    example = stage("example")
    assert example.h(0).real == pytest.approx(-example.gm * example.rd, rel=1e-12)
    assert example.h(0).imag == 0
    assert example.coefficients()[2] == pytest.approx(STAGES["example"]["h0"], rel=1e-12)


def test_minus_20_db_a_decade_far_above_the_poles_and_the_zero():
    example = stage("example")
    top = max(abs(s) for s in [*example.poles(), example.coefficients()[3]])
    low, high = 1e3 * top, 1e4 * top
    slope = 20 * math.log10(abs(example.h(1j * high)) / abs(example.h(1j * low)))
    print(f"slope from {low / (2 * math.pi):.4g} to {high / (2 * math.pi):.4g} Hz: {slope:.4f} dB/dec")
    assert slope == pytest.approx(-20, abs=0.01)


def test_no_cgd_gives_two_separate_rc_poles_and_no_zero():
    for name in ("no_cgd", "no_cgd_swapped"):
        case = stage(name)
        a, b, _, zero = case.coefficients()
        assert zero is None
        assert a == pytest.approx(case.rs * case.cgs + case.rd * case.cl, rel=1e-12)
        assert b == pytest.approx(case.rs * case.cgs * case.rd * case.cl, rel=1e-12)
        s = 1j * np.geomspace(1e6, 1e11, 11)
        separate = -case.gm * case.rd / ((1 + s * case.rs * case.cgs) * (1 + s * case.rd * case.cl))
        assert np.allclose(case.h(s), separate, rtol=1e-12, atol=0)


def test_the_zero_is_gm_over_cgd_in_the_right_half_plane():
    example = stage("example")
    zero = example.coefficients()[3]
    assert zero == pytest.approx(STAGES["example"]["zero"], rel=1e-12)
    assert cs.half_plane(zero) == "right"


@pytest.mark.parametrize("name", ["example", "b_cross_terms"])
def test_a_and_b_equal_the_hand_figures(name):
    a, b, _, _ = stage(name).coefficients()
    assert a == pytest.approx(STAGES[name]["a"], rel=1e-12)
    assert b == pytest.approx(STAGES[name]["b"], rel=1e-12)


def test_h_equals_the_closed_form_at_any_frequency():
    example = stage("example")
    a, b, _, _ = example.coefficients()
    s = 1j * np.geomspace(1e5, 1e13, 17)
    closed = -example.gm * example.rd * (1 - s * example.cgd / example.gm) / (1 + a * s + b * s * s)
    assert np.allclose(example.h(s), closed, rtol=1e-12, atol=0)


# poles

@pytest.mark.parametrize("name", ["no_cgd", "no_cgd_swapped", "one_pole", "no_pole", "double_pole"])
def test_poles_lowest_first(name):
    found = stage(name).poles()
    expected = STAGES[name]["poles"]
    assert len(found) == len(expected)
    for pole, value in zip(found, expected):
        assert pole.real == pytest.approx(value, rel=1e-4) and pole.imag == 0
    if name.startswith("no_cgd"):
        case = stage(name)
        assert sorted([-1 / (case.rs * case.cgs), -1 / (case.rd * case.cl)], key=abs) == pytest.approx([p.real for p in found], rel=1e-12)


def test_poles_are_the_roots_of_d():
    example = stage("example")
    a, b, _, _ = example.coefficients()
    p1, p2 = example.poles()
    assert abs(p1) < abs(p2)
    for p in (p1, p2):
        assert abs(1 + a * p + b * p * p) < 1e-12
    assert p1 * p2 == pytest.approx(1 / b, rel=1e-12)


def test_roots_are_complex_safe():
    p1, p2 = cs.roots(1.0, 1.0)
    assert p1 == pytest.approx(complex(-0.5, -math.sqrt(3) / 2)) or p1 == pytest.approx(complex(-0.5, math.sqrt(3) / 2))
    assert p2 == pytest.approx(p1.conjugate())
    assert cs.roots(0.0, 4.0)[0] == pytest.approx(0.5j) or cs.roots(0.0, 4.0)[0] == pytest.approx(-0.5j)


def test_roots_do_not_cancel_on_widely_split_poles():
    p1, p2 = cs.roots(1e-3 + 1e-12, 1e-15)
    assert p1 == pytest.approx(-1e3, rel=1e-9)
    assert p2 == pytest.approx(-1e12, rel=1e-9)


def test_miller_poles():
    example = stage("example")
    into, out = example.miller_poles()
    assert into == pytest.approx(-1 / (10e3 * (40e-15 + 8e-15 * 51)), rel=1e-12)
    assert out == pytest.approx(-1 / (25e3 * (100e-15 + 8e-15 * (1 + 1 / 50))), rel=1e-12)
    assert example.dominant_estimate() == pytest.approx(-1 / STAGES["example"]["a"], rel=1e-12)


# the optional figures

def test_cdb_joins_cl_and_gds_stands_beside_rd():
    figures = STAGES["example"]["stage"]
    given = cs.Stage.of(**figures, cdb=20e-15, gds=10e-6)
    by_hand = cs.Stage.of(**{**figures, "cl": 120e-15, "rd": 1 / (1 / 25e3 + 10e-6)})
    assert given.cl == pytest.approx(by_hand.cl, rel=1e-12)
    assert given.rd == pytest.approx(by_hand.rd, rel=1e-12)
    assert given.coefficients()[2] == pytest.approx(-2e-3 * 20e3, rel=1e-12)


@pytest.mark.parametrize("name, number", [("gm", 0.0), ("rd", -1.0), ("rs", 0.0), ("cgs", -1e-15), ("gds", -1e-6), ("cgd", math.nan)])
def test_stage_refuses_figures_the_equations_cannot_take(name, number):
    figures = {**STAGES["example"]["stage"], name: number}
    with pytest.raises(cs.StageError) as error:
        cs.Stage.of(**figures)
    assert name in str(error.value) and "\n" not in str(error.value)


# the command

def test_command_prints_one_table_with_units():
    result = bobtau_cs(*REFUSED["base"])
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    print(result.stdout)
    rows = {line.split("  ")[0]: line for line in result.stdout.splitlines()}
    assert "+250 Grad/s" in rows["zero gm/Cgd"] and "39.789 GHz" in rows["zero gm/Cgd"] and "right half-plane" in rows["zero gm/Cgd"]
    assert "-142.92 Mrad/s" in rows["p1 exact"] and "22.746 MHz" in rows["p1 exact"]
    assert "-5.4665 Grad/s" in rows["p2 exact"]
    assert "7.18 ns" in rows["A"] and "1.28e-18 s^2" in rows["B"]
    assert "-50 V/V" in rows["H(0) = -gm RD'"]
    for name in ("p1 estimate -1/A", "Miller input pole", "Miller output pole"):
        assert "rad/s" in rows[name] and "Hz" in rows[name]
    header = next(line for line in result.stdout.splitlines() if line.startswith("figure"))
    column = header.index("f (Hz)")
    assert all(rows[name][column - 1] == " " for name in ("p1 exact", "zero gm/Cgd", "Miller input pole"))


def rows_of(table):
    return {line.split("  ")[0]: line for line in table.splitlines()}


ROWS = {"zero": "zero gm/Cgd", "p1_exact": "p1 exact", "p2_exact": "p2 exact", "p1_estimate": "p1 estimate -1/A",
        "miller_input": "Miller input pole", "miller_output": "Miller output pole"}


@pytest.mark.parametrize("change", [{}, {"--cgd": "0"}, {"--cgs": "0", "--cl": "0"}], ids=["example", "cgd_0", "cgs_cl_0"])
def test_json_gives_the_same_figures_as_the_table(capsys, change):
    args = dict(zip(REFUSED["base"][::2], REFUSED["base"][1::2]))
    args.update(change)
    argv = [word for pair in args.items() for word in pair]
    _, table, _ = in_process(capsys, argv)
    code, out, err = in_process(capsys, [*argv, "--json"])
    assert code == 0 and err == ""
    report = json.loads(out)
    rows = rows_of(table)
    for key, name in ROWS.items():
        point = report[key]
        if point is None:
            assert rows[name].split()[-2:] == ["none", "none"]
            continue
        hz = rows[name].split("  ")
        printed = next(cell.strip() for cell in hz[1:] if cell.strip().endswith("Hz"))
        value, unit = printed.split()
        scale = {"G": 1e9, "M": 1e6, "k": 1e3}.get(unit[0], 1.0)
        assert float(value) * scale == pytest.approx(point["hz"], rel=1e-4), name
        assert point["hz"] == pytest.approx(math.hypot(point["re_rad_s"], point["im_rad_s"]) / (2 * math.pi), rel=1e-12)
    assert f"{report['a_s'] * 1e9:.4g} ns" in rows["A"] or report["a_s"] == 0


def test_json_figures_are_the_models():
    result = bobtau_cs(*REFUSED["base"], "--json")
    assert result.returncode == 0, result.stderr
    report = json.loads(result.stdout)
    example = stage("example")
    assert report["inputs"]["gm_s"] == 2e-3 and report["inputs"]["cgs_f"] == 40e-15 and report["inputs"]["cl_f"] == 100e-15
    assert report["a_s"] == pytest.approx(7.18e-9, rel=1e-12) and report["b_s2"] == pytest.approx(1.28e-18, rel=1e-12)
    assert report["zero"]["re_rad_s"] == pytest.approx(2.5e11, rel=1e-12) and report["zero"]["half_plane"] == "right"
    for key, pole in zip(("p1_exact", "p2_exact"), example.poles()):
        assert report[key]["re_rad_s"] == pytest.approx(pole.real, rel=1e-12) and report[key]["im_rad_s"] == 0
    assert report["p1_estimate"]["re_rad_s"] == pytest.approx(-1 / 7.18e-9, rel=1e-12)
    assert [report["miller_input"]["re_rad_s"], report["miller_output"]["re_rad_s"]] == pytest.approx(list(example.miller_poles()), rel=1e-12)


@pytest.mark.parametrize("case", REFUSED["refused"], ids=[case["says"] for case in REFUSED["refused"]])
def test_command_refuses_with_one_line(capsys, case):
    args = dict(zip(REFUSED["base"][::2], REFUSED["base"][1::2]))
    args.update(case.get("change", {}))
    args.pop(case.get("drop"), None)
    argv = [word for pair in args.items() for word in pair] + case.get("extra", [])
    code, out, err = in_process(capsys, argv)
    assert code == 2
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("bobtau: error: "), err
    assert case["says"] in lines[0]


def test_refusal_from_a_fresh_process_has_no_traceback():
    result = bobtau_cs("--gm", "-2m", *REFUSED["base"][2:])
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr == "bobtau: error: --gm: '-2m' must be greater than zero\n"


@pytest.mark.parametrize("case", REFUSED["accepted"], ids=[" ".join(f"{k} {v}" for k, v in case["change"].items()) for case in REFUSED["accepted"]])
def test_zero_with_a_physical_meaning_prints_none(capsys, case):
    args = dict(zip(REFUSED["base"][::2], REFUSED["base"][1::2]))
    args.update(case["change"])
    code, out, err = in_process(capsys, [word for pair in args.items() for word in pair])
    assert code == 0 and err == "", err
    rows = rows_of(out)
    for name in ROWS.values():
        assert name in rows, f"no row {name!r}"
        if name in case["none"]:
            assert rows[name].split()[-2:] == ["none", "none"], rows[name]
        else:
            assert "none" not in rows[name], rows[name]


# start-up: what bobtau cs loads from a fresh process

# lambdify's numpy namespace and sympy's solver load about 140 modules beyond the three libraries
EXTRA_MODULES = 150
NOT_LOADED = ("spicelib", "klayout", "scipy", "matplotlib", "bobtau.kit", "bobtau.spice", "bobtau.op", "bobtau.layout")

LOADS = """
import json, sys
opened = []
sys.addaudithook(lambda event, args: opened.append(args[0]) if event == "open" and isinstance(args[0], str) else None)
if sys.argv[1:2] == ["cs"]:
    from bobtau.cli import main
    code = main(sys.argv[1:])
else:
    import numpy, sympy, quantiphy
    code = 0
print(json.dumps({"code": code, "modules": sorted(sys.modules), "opened": opened}), file=sys.stderr)
"""


def loads(*args):
    """The modules loaded and files opened by a fresh interpreter: bobtau cs ARGS, or with no ARGS the three libraries alone."""
    result = subprocess.run([sys.executable, "-c", LOADS, *args], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return read_loads(result.stderr)


def read_loads(text):
    lines = text.strip().splitlines()
    try:
        found = json.loads(lines[-1])
    except (IndexError, json.JSONDecodeError):
        raise ValueError(f"no record of what was loaded in {text[-200:]!r}") from None
    if not isinstance(found, dict) or found.get("code") != 0 or not all(isinstance(found.get(key), list) for key in ("modules", "opened")):
        raise ValueError(f"the record of what was loaded is garbled: {lines[-1][:200]!r}")
    return found


def start_up_findings(command, libraries, kit_root):
    """What bobtau cs loads or opens beyond the bound: none is the only pass."""
    if not kit_root:
        raise ValueError("PDK_ROOT is not set, so files of the kit can't be told apart")
    modules = set(command["modules"])
    findings = [f"loads {name}" for name in NOT_LOADED if any(m == name or m.startswith(name + ".") for m in modules)]
    extra = modules - set(libraries["modules"])
    if len(extra) > EXTRA_MODULES:
        findings.append(f"loads {len(extra)} modules beyond numpy, sympy and quantiphy, over {EXTRA_MODULES}")
    root = pathlib.Path(kit_root).resolve()
    findings += [f"opens {path}" for path in command["opened"] if pathlib.Path(path).resolve().is_relative_to(root)]
    return findings


@pytest.fixture(scope="module")
def libraries():
    return loads()


def test_command_loads_no_simulator_layout_or_kit(libraries):
    command = loads("cs", *REFUSED["base"])
    extra = set(command["modules"]) - set(libraries["modules"])
    print(f"\nbobtau cs: {len(command['modules'])} modules, {len(extra)} beyond the {len(libraries['modules'])} of numpy, sympy and quantiphy")
    assert start_up_findings(command, libraries, os.environ.get("PDK_ROOT")) == []


def test_start_up_just_past_each_bound_is_found(libraries, tmp_path):
    base = {"code": 0, "modules": list(libraries["modules"]), "opened": []}
    at_bound = dict(base, modules=base["modules"] + [f"extra{k}" for k in range(EXTRA_MODULES)])
    assert start_up_findings(at_bound, libraries, str(tmp_path)) == []
    past = dict(base, modules=at_bound["modules"] + ["extra_one_more"])
    assert start_up_findings(past, libraries, str(tmp_path)) == [f"loads {EXTRA_MODULES + 1} modules beyond numpy, sympy and quantiphy, over {EXTRA_MODULES}"]
    for module, package in (("spicelib", "spicelib"), ("klayout.db", "klayout"), ("bobtau.kit", "bobtau.kit"), ("bobtau.layout.route", "bobtau.layout")):
        assert start_up_findings(dict(base, modules=base["modules"] + [module]), libraries, str(tmp_path)) == [f"loads {package}"]
    assert start_up_findings(dict(base, modules=base["modules"] + ["spicelibrary"]), libraries, str(tmp_path)) == []
    kit_file = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert start_up_findings(dict(base, opened=[str(kit_file)]), libraries, str(tmp_path)) == [f"opens {kit_file}"]
    assert start_up_findings(dict(base, opened=[str(tmp_path.parent / "other.spice")]), libraries, str(tmp_path)) == []


@pytest.mark.parametrize("text", ["", "bobtau cs crashed\n", '{"code": 0, "modules": []}\n', '{"code": 1, "modules": [], "opened": []}\n', "[1, 2]\n"],
                         ids=["empty", "not_json", "no_opened", "failed", "not_a_record"])
def test_a_missing_or_garbled_record_of_the_start_up_fails(text):
    with pytest.raises(ValueError, match="loaded"):
        read_loads(text)


def test_start_up_without_a_kit_root_fails(libraries):
    with pytest.raises(ValueError, match="PDK_ROOT"):
        start_up_findings(libraries, libraries, "")
