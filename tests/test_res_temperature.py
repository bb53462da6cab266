import pathlib
import shutil
import subprocess

import pytest

from bobtau import kit, spice
from test_kit import printed

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPS = (25.0, -40.0, 125.0)


def label(temp):
    return f"m{int(-temp)}" if temp < 0 else f"p{int(temp)}"


def test_length_is_unchanged_at_25_c():
    netlist = "x1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.5\nx2 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=7.3\n"
    text, count = kit.correct_resistors(netlist, 25.0)
    assert count == 2 and text.split("\n")[:2] == ["x1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.5", "x2 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=7.3"]


def test_corrected_resistors_read_as_the_kit_in_ngspice(tmp_path):
    """Both forms at 25, -40 and 125 C in one launch, each rewritten for its own temperature.

    ngspice applies no body coefficient, so the corrected l gives kit.py's R. Were ngspice to
    apply the coefficient itself, the correction would count it twice and this test would fail."""
    lines = ["* res_xhigh_po corrected for temperature", *spice.models("ss", "low", "low")]
    for temp in TEMPS:
        netlist = (f"xg_{label(temp)} g_{label(temp)} 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=20\n"
                   f"xf_{label(temp)} f_{label(temp)} 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5")
        text, count = kit.correct_resistors(netlist, temp, "low")
        assert count == 2
        lines += [text, f"vg_{label(temp)} g_{label(temp)} 0 1", f"vf_{label(temp)} f_{label(temp)} 0 1"]
    lines += [".control"]
    for temp in TEMPS:
        lines += [f"option temp={temp:g}", "op", f"let rg_{label(temp)} = -1/i(vg_{label(temp)})", f"print rg_{label(temp)}",
                  f"let rf_{label(temp)} = -1/i(vf_{label(temp)})", f"print rf_{label(temp)}"]
    read = printed(spice.run("\n".join(lines + [".endc", ".end"]), tmp_path),
                   [f"r{form}_{label(temp)}" for temp in TEMPS for form in "gf"])

    print(f"\n{'temp':>6} {'form':>22} {'ngspice':>12} {'kit.py':>12} {'error %':>9}")
    for temp in TEMPS:
        for form, w, l in (("g", 1.41, 20.0), ("f", 0.35, 10.5)):
            expected = kit.res_xhigh_po(w, l, "ss", "low", temp)
            error = (read[f"r{form}_{label(temp)}"] / expected - 1) * 100
            print(f"{temp:6g} {('w=' if form == 'g' else '_0p35 ') + f'{w}/{l}':>22} {read[f'r{form}_{label(temp)}']:12.2f} {expected:12.2f} {error:9.4f}")
            assert abs(error) < (0.1 if temp == 25.0 else 0.5)
    # the body moves by about +17 % and -22 % at the two ends, so a flat reading can't pass
    assert read["rf_m40"] > 1.1 * read["rf_p25"] > 1.2 * read["rf_p125"]


@pytest.fixture(scope="module")
def extracted():
    """The stage as signoff extracts it, drawn and extracted afresh into a folder of build/."""
    folder = ROOT / "build" / "test_res_temperature"
    shutil.rmtree(folder, ignore_errors=True)
    relative = folder.relative_to(ROOT)
    subprocess.run([str(ROOT / ".venv/bin/bobtau"), "layout", *sorted(str(p.relative_to(ROOT)) for p in (ROOT / "designs").glob("*.yaml")),
                    "-o", str(relative)], cwd=ROOT, check=True, capture_output=True)
    run = subprocess.run(["signoff", "extract", "signoff/ring.toml", "bobtau_cs_stage", "-D", f"build={relative}",
                          "--to", str(relative / "extracted"), "--out", str(relative / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return (folder / "extracted/bobtau_cs_stage.spice").read_text()


def test_extracted_stage_resistor_reads_as_the_kit_at_both_ends(extracted, tmp_path):
    assert "sky130_fd_pr__res_xhigh_po_0p35" in extracted and " w=" not in next(line for line in extracted.split("\n") if "res_xhigh_po" in line)
    lines = ["* the extracted stage's load resistor at -40 and 125 C", *spice.models("tt")]
    for temp in (-40.0, 125.0):
        text, count = kit.correct_resistors(extracted.replace("bobtau_cs_stage", f"stage_{label(temp)}"), temp)
        assert count == 1
        lines += [text, f"x_{label(temp)} 0 out_{label(temp)} vdd_{label(temp)} 0 stage_{label(temp)}",
                  f"v_{label(temp)} vdd_{label(temp)} out_{label(temp)} 1"]
    lines += [".control"]
    for temp in (-40.0, 125.0):
        lines += [f"option temp={temp:g}", "op", f"let r_{label(temp)} = -1/i(v_{label(temp)})", f"print r_{label(temp)}"]
    read = printed(spice.run("\n".join(lines + [".endc", ".end"]), tmp_path), ["r_m40", "r_p125"])
    for temp in (-40.0, 125.0):
        expected = kit.res_xhigh_po(0.35, 10.5, "tt", "typ", temp)
        print(f"extracted stage at {temp:g} C: {read[f'r_{label(temp)}']:.2f} ohm, kit.py {expected:.2f} ohm")
        assert read[f"r_{label(temp)}"] == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("netlist, says", [
    ("x1 a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n", "holds no res_xhigh_po instance"),
    ("", "holds no res_xhigh_po instance"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=abc\n", "can't read 'l=abc'"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10.5\n", "ngspice would ignore w="),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p50 l=10.5\n", "is not a width the kit offers"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35\n", "without l="),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po l=10.5\n", "without w="),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po w=0.5 l=10.5\n", "is not a width the kit offers"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.5 l=11\n", "can't read 'l=11'"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po w=0.35\n+ l=10.5\n", "goes on past its line"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5\n* a comment\n+ mult=2\n", "goes on past its line"),
    ("r1 a b sky130_fd_pr__res_xhigh_po w=0.35 l=10.5\n", "is not one res_xhigh_po instance"),
    ("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p35_extra l=10.5\n", "names res_xhigh_po but is not an instance"),
], ids=["no_resistor", "empty", "garbled_l", "w_on_fixed_width", "width_not_offered", "no_l", "no_w", "w_not_offered",
        "l_twice", "continuation", "continuation_after_a_comment", "not_a_subcircuit_call", "unknown_name"])
def test_a_netlist_that_cannot_be_corrected_fails_in_one_line(netlist, says):
    with pytest.raises(kit.KitError) as error:
        kit.correct_resistors(netlist, -40.0)
    assert says in str(error.value) and "\n" not in str(error.value)


def test_comments_naming_the_resistor_are_left_alone():
    text, count = kit.correct_resistors("* a sky130_fd_pr__res_xhigh_po load\nx1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5\n", 125.0)
    assert count == 1 and text.startswith("* a sky130_fd_pr__res_xhigh_po load\n")


@pytest.mark.parametrize("call, says", [
    (lambda: kit.correct_resistors("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5\n", float("nan")), "not a finite number"),
    (lambda: kit.correct_resistors("x1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5\n", 25.0, "nokit"), "res corner 'nokit'"),
    (lambda: kit.corrected_length(0.0592, 125.0), "leaves no body"),
], ids=["temperature", "corner", "no_body"])
def test_bad_figures_are_refused(call, says):
    with pytest.raises(kit.KitError, match=says):
        call()


def test_a_body_just_past_the_length_loss_is_scaled():
    assert kit.corrected_length(0.0597, 125.0) == pytest.approx(0.0592 + 0.0005 * kit.body_factor(125.0))
    assert kit.body_factor(125.0) < 1 < kit.body_factor(-40.0)
