import math
import pathlib
import re
import shutil

import pytest

from bobtau import kit, spice

RESISTORS = [(w, l) for w in kit.RES_XHIGH_PO_WIDTHS_UM for l in (2.0, 10.5)]
MIMS = [(11.0, 11.0), (5.5, 5.5), (2.0, 30.0)]
CORNERS = [("tt", "typ"), ("ss", "low"), ("ff", "high")]
CONFTEST = pathlib.Path(__file__).with_name("conftest.py")
PRINTED = re.compile(r"(\w+) = ([-+]?\d+\.\d+e[-+]\d+)")


def printed(text, names):
    found = dict(match.groups() for match in map(PRINTED.fullmatch, text.split("\n")) if match)
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    return {name: float(found[name]) for name in names}


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


# kit.py against ngspice

def corner_deck(process, passive):
    lines = [f"* res_xhigh_po and cap_mim_m3_1 at {process}, res and cap {passive}",
             *spice.models(process, passive, passive), ".temp 25"]
    for i, (w, l) in enumerate(RESISTORS):
        lines += [f"vr{i} r{i} 0 1m", f"xr{i} r{i} 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}"]
    for i, (w, l) in enumerate(MIMS):
        lines += [f"vc{i} c{i} 0 dc 0 ac 1", f"xc{i} c{i} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    lines += [".control", "op"]
    for i in range(len(RESISTORS)):
        lines += [f"let r_{i} = -1m/i(vr{i})", f"print r_{i}"]
    lines += ["ac lin 1 1e6 1e6"]
    for i in range(len(MIMS)):
        lines += [f"let c_{i} = -imag(i(vc{i}))/(2*pi*1e6)", f"print c_{i}"]
    return "\n".join(lines + [".endc", ".end"])


@pytest.mark.parametrize("process, passive", CORNERS, ids=[f"{p}_{c}" for p, c in CORNERS])
def test_kit_reads_as_ngspice_at_every_width_and_passive_corner(tmp_path, process, passive):
    """One launch a corner holds every res_xhigh_po width and three MiM sizes within 1 %, at 25 C."""
    text = spice.run(corner_deck(process, passive), tmp_path)
    assert "Doing analysis at TEMP = 25.000000" in text
    read = printed(text, [f"r_{i}" for i in range(len(RESISTORS))] + [f"c_{i}" for i in range(len(MIMS))])

    rows = []
    for i, (w, l) in enumerate(RESISTORS):
        rows.append((f"res_xhigh_po {w} x {l} um", "ohm", kit.res_xhigh_po(w, l, process, passive), read[f"r_{i}"]))
    for i, (w, l) in enumerate(MIMS):
        rows.append((f"cap_mim_m3_1 {w} x {l} um", "fF", kit.cap_mim_m3_1(w, l, passive) * 1e15, read[f"c_{i}"] * 1e15))
    table = "\n".join(f"{process} {passive}/{passive}  {name:28s} kit {ours:12.4f} {unit:3s} ngspice {theirs:12.4f} {unit:3s}"
                      f" {100 * (ours / theirs - 1):+.4f} %" for name, unit, ours, theirs in rows)
    print("\n" + table)
    assert all(abs(ours / theirs - 1) < 0.01 for _, _, ours, theirs in rows), table


def test_ngspice_reads_res_xhigh_po_flat_over_temperature(tmp_path):
    """Records that ngspice 45 does not apply the tc1 and tc2 of the kit's res_xhigh_po body.

    The model card gives the body tc1 = -1.47e-3 - 5e-7 * rs and tc2 = 2.7e-6, about +17 % at -40 C and
    -22 % at 125 C, and kit.py applies them; ngspice reads 0.35 x 10.5 um at 77.2 kOhm within 0.1 % at
    -40, 27 and 125 C (only the heads' own coefficients move it, by hundredths of a percent). A plain
    resistor given the same body coefficients in the same run moves as stated, so the temperature did
    reach the circuit. The test fails once ngspice reads the kit device more than 0.1 % apart across
    the three temperatures.
    """
    temps = (-40.0, 27.0, 125.0)
    rs = kit.parameter("res", "typ", "sw_sky130_fd_pr__res_xhigh_po_rs")
    tc1, tc2 = kit.BODY_TC1 + kit.BODY_TC1_PER_OHM * rs, kit.BODY_TC2
    lines = ["* res_xhigh_po over temperature at tt", *spice.models("tt"),
             "vr r 0 1m", "xr r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.5",
             f".model body_tc r tc1={tc1} tc2={tc2} tnom={kit.TNOM_C}", "vb b 0 1m", "rb b 0 10k body_tc", ".control"]
    for i, temp in enumerate(temps):
        lines += [f"option temp={temp}", "op", f"let kit_{i} = -1m/i(vr)", f"let plain_{i} = -1m/i(vb)",
                  f"print kit_{i}", f"print plain_{i}"]
    text = spice.run("\n".join(lines + [".endc", ".end"]), tmp_path)
    read = printed(text, [f"{name}_{i}" for name in ("kit", "plain") for i in range(len(temps))])
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().split("\n")
    assert re.search(r"(?m)^kit_0 = \d\.\d{10}e", text), "ngspice did not read the run folder's .spiceinit (numdgt)"

    nominal = kit.res_xhigh_po(0.35, 10.5)
    rows = []
    for i, temp in enumerate(temps):
        dt = temp - kit.TNOM_C
        plain_expected = 10e3 * (1 + tc1 * dt + tc2 * dt**2)
        rows.append((temp, read[f"kit_{i}"], kit.res_xhigh_po(0.35, 10.5, temp_c=temp), read[f"plain_{i}"], plain_expected))
    table = "\n".join(f"{temp:6.1f} C  ngspice {seen:10.1f} ohm  kit.py {ours:10.1f} ohm ({100 * (ours / nominal - 1):+6.2f} %)"
                      f"  plain resistor {plain:9.2f} ohm, stated {stated:9.2f} ohm"
                      for temp, seen, ours, plain, stated in rows)
    print("\n" + table)

    for _, _, _, plain, stated in rows:
        assert plain == pytest.approx(stated, rel=1e-4), table
    seen = [row[1] for row in rows]
    assert max(seen) / min(seen) - 1 < 0.001, table
    assert seen[1] == pytest.approx(nominal, rel=0.001), table
    assert rows[0][2] / nominal - 1 == pytest.approx(0.17, abs=0.01), table
    assert rows[2][2] / nominal - 1 == pytest.approx(-0.22, abs=0.01), table


# kit.py alone

@pytest.mark.parametrize("kind, corner, name, value", [
    ("res", "typ", "sw_sky130_fd_pr__res_xhigh_po_rs", 2000.0),
    ("res", "low", "sw_sky130_fd_pr__res_xhigh_po_rs", 1700.0),
    ("res", "high", "sw_sky130_fd_pr__res_xhigh_po_rs", 2300.0),
    ("res", "typ", "sw_poly_head_res", 1.0),
    ("res", "low", "sw_poly_head_res", 0.875),
    ("res", "high", "sw_poly_head_res", 1.125),
    ("cap", "typ", "sw_cap_mim_ca", 2.0e-15),
    ("cap", "low", "sw_cap_mim_ca", 1.78e-15),
    ("cap", "high", "sw_cap_mim_ca", 2.23e-15),
    ("cap", "typ", "sw_cap_mim_dw", 0.15e-6),
    ("cap", "low", "sw_cap_mim_dw", 0.055e-6),
    ("cap", "high", "sw_cap_mim_dw", 0.245e-6),
    ("fet", "tt", "sw_polycd", 0.0),
    ("fet", "ss", "sw_polycd", 5.5e-9),
    ("fet", "ff", "sw_polycd", -5.5e-9),
    ("fet", "sf", "sw_polycd", 0.0),
    ("fet", "fs", "sw_polycd", 0.0),
])
def test_corner_parameters_are_read_from_the_kit_files(kind, corner, name, value):
    assert kit.parameter(kind, corner, name) == pytest.approx(value, rel=1e-12, abs=1e-24)


def test_resistance_by_hand_at_25_and_at_the_temperature_ends():
    """0.35 x 10.5 um at tt: body 2000 * 10.4408 / 0.271152, two heads of 188.2 / 1.681152 each."""
    body, head = 2000 * 10.4408 / 0.271152, 188.2 / (0.271152 + 1.41)
    for temp in (25.0, -40.0, 125.0):
        dt = temp - 25
        expected = body * (1 - 2.47e-3 * dt + 2.7e-6 * dt**2) + 2 * head * (1 - 4.3e-4 * dt - 1.3e-5 * dt**2)
        assert kit.res_xhigh_po(0.35, 10.5, temp_c=temp) == pytest.approx(expected, rel=1e-9)
    assert kit.res_xhigh_po(0.35, 10.5) == pytest.approx(77.2e3, abs=50)


def test_resistor_corners_move_body_and_heads():
    """res low and high scale the sheet and the heads; the process corner moves only sw_polycd."""
    typ, low, high = (kit.res_xhigh_po(1.41, 10.5, "tt", corner) for corner in ("typ", "low", "high"))
    assert low < typ < high
    assert kit.res_xhigh_po(1.41, 10.5, "ss") == pytest.approx(typ, rel=1e-6)


def test_mim_figures_and_corners():
    typ = kit.cap_mim_m3_1(11, 11)
    assert typ == pytest.approx(2e-15 * 11.15**2, rel=1e-12)
    assert kit.cap_mim_m3_1(11, 11, "high") / typ - 1 == pytest.approx(0.134, abs=0.001)
    assert kit.cap_mim_m3_1(11, 11, "low") / typ - 1 == pytest.approx(-0.125, abs=0.001)


@pytest.mark.parametrize("w", [0.345, 0.355, 0.70, 6.0])
def test_a_width_off_the_kit_list_is_refused(w):
    with pytest.raises(kit.KitError) as error:
        kit.res_xhigh_po(w, 10.5)
    assert "not a width the kit offers" in one_line(error)


@pytest.mark.parametrize("w, l", [(0.35, 0), (0.35, -1), (0.35, math.nan), (0.35, math.inf), (math.nan, 10.5),
                                  (0.35, 0.0592), (0.35, "10.5"), (0.35, True)])
def test_a_resistor_size_that_is_not_finite_and_positive_is_refused(w, l):
    with pytest.raises(kit.KitError) as error:
        kit.res_xhigh_po(w, l)
    one_line(error)


def test_the_shortest_resistor_just_past_the_length_loss_is_accepted():
    assert kit.res_xhigh_po(0.35, 0.0593) > 0


@pytest.mark.parametrize("w, l", [(0, 11), (11, -1), (math.inf, 11), (11, math.nan)])
def test_a_mim_size_that_is_not_finite_and_positive_is_refused(w, l):
    with pytest.raises(kit.KitError) as error:
        kit.cap_mim_m3_1(w, l)
    one_line(error)


@pytest.mark.parametrize("temp", [math.nan, math.inf, "25"])
def test_a_temperature_that_is_not_a_finite_number_is_refused(temp):
    with pytest.raises(kit.KitError) as error:
        kit.res_xhigh_po(0.35, 10.5, temp_c=temp)
    one_line(error)


@pytest.mark.parametrize("call", [
    lambda: kit.res_xhigh_po(0.35, 10.5, process="nokit"),
    lambda: kit.res_xhigh_po(0.35, 10.5, res="nokit"),
    lambda: kit.cap_mim_m3_1(11, 11, cap="nokit"),
], ids=["process", "res", "cap"])
def test_an_unknown_corner_is_refused(call):
    with pytest.raises(kit.KitError) as error:
        call()
    assert "'nokit'" in one_line(error)


@pytest.fixture
def parameter_copy(tmp_path):
    for path in kit.parameter_folder().glob("parameters_*.spice"):
        shutil.copy(path, tmp_path)
    return tmp_path


def use_kit(folder):
    kit.res_xhigh_po(0.35, 10.5, folder=folder)
    kit.cap_mim_m3_1(11, 11, folder=folder)


def garble(folder, file, old, new):
    path = folder / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("file, old, new, says", [
    ("parameters_res_nom.spice", "{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*}", "is not of the form"),
    ("parameters_res_nom.spice", "{1.0+corner_factor*0.0} +", "{1.0+corner_factor*0.0} -", "is not of the form"),
    ("parameters_res_nom.spice", ".param sw_poly_head_res", "* .param sw_poly_head_res", "0 lines set"),
    ("parameters_fet_tt.spice", ".param sw_polycd = {0.0", ".param sw_polycd = {0.0+1e-9", "is not of the form"),
    ("parameters_cap_nom.spice", "MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)", "MC_PR_SWITCH*AGAUSS(0,2.4e-08,1", "is not of the form"),
    ("parameters_cap_nom.spice", "MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)\n",
     "MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)\n+ 1e-16\n", "goes on past its line"),
], ids=["rs_garbled", "head_sign", "head_missing", "polycd_extra_term", "dw_unclosed", "ca_continued"])
def test_a_garbled_parameter_file_fails_with_one_line(parameter_copy, file, old, new, says):
    garble(parameter_copy, file, old, new)
    with pytest.raises(kit.KitError) as error:
        use_kit(parameter_copy)
    message = one_line(error)
    assert file in message and says in message


def test_a_parameter_set_twice_is_refused(parameter_copy):
    path = parameter_copy / "parameters_res_nom.spice"
    card = next(line for line in path.read_text().split("\n") if line.startswith(".param sw_poly_head_res"))
    path.write_text(path.read_text() + card + "\n")
    with pytest.raises(kit.KitError) as error:
        kit.res_xhigh_po(0.35, 10.5, folder=parameter_copy)
    assert "2 lines set sw_poly_head_res" in one_line(error)


@pytest.mark.parametrize("file, call", [
    ("parameters_res_low.spice", lambda folder: kit.res_xhigh_po(0.35, 10.5, res="low", folder=folder)),
    ("parameters_cap_nom.spice", lambda folder: kit.cap_mim_m3_1(11, 11, folder=folder)),
    ("parameters_fet_ff.spice", lambda folder: kit.res_xhigh_po(0.35, 10.5, process="ff", folder=folder)),
], ids=["res_low", "cap_nom", "fet_ff"])
def test_a_missing_parameter_file_fails_with_one_line(parameter_copy, file, call):
    (parameter_copy / file).unlink()
    with pytest.raises(kit.KitError) as error:
        call(parameter_copy)
    assert file in one_line(error) and "can't read it" in str(error.value)


def test_the_kit_is_not_found_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError) as error:
        kit.res_xhigh_po(0.35, 10.5)
    assert "PDK_ROOT" in one_line(error)


# the ngspice runner

@pytest.mark.parametrize("deck, says", [
    ("* syntax error\nv1 a 0 1\nr1 a 0\n.control\nop\nprint i(v1)\n.endc\n.end\n",
     "'r1 a 0' is not a valid resistor instance line"),
    ("* missing model\nvd d 0 1\nm1 d d 0 0 nokit w=1 l=1\n.control\nop\nprint i(vd)\n.endc\n.end\n",
     "can't find model 'nokit'"),
    # no DC solution exists: v(x) is 1 when it is below 0.5 and 0 above
    ("* no convergence\nb1 x 0 v = 'v(x) > 0.5 ? 0 : 1'\nr1 x 0 1k\n.control\nop\nprint v(x)\n.endc\n.end\n",
     "Transient op failed, timestep too small"),
    ("* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nokit)\n.endc\n.end\n",
     "vector nokit is not available"),
], ids=["syntax_error", "model_nokit", "no_convergence", "missing_vector"])
def test_a_failing_deck_fails_with_its_reason(tmp_path, deck, says):
    before = spice.launches
    with pytest.raises(spice.SpiceError) as error:
        spice.run(deck, tmp_path)
    assert says in one_line(error)
    assert spice.launches == before + 1


@pytest.mark.parametrize("corner, says", [
    (("nokit", "typ", "typ"), "process corner 'nokit'"),
    (("tt", "nokit", "nokit"), "res corner 'nokit'"),
    (("tt", "typ", "nokit"), "cap corner 'nokit'"),
    (("tt", "low", "typ"), "moves res and cap together"),
    (("tt", "typ", "high"), "moves res and cap together"),
], ids=["process", "res", "cap", "res_alone", "cap_alone"])
def test_an_unknown_or_unpaired_corner_is_refused_before_any_launch(corner, says):
    before = spice.launches
    with pytest.raises(spice.SpiceError) as error:
        spice.models(*corner)
    assert says in one_line(error)
    assert spice.launches == before


@pytest.fixture
def library_copy(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A/libs.tech/combined"
    folder.mkdir(parents=True)
    shutil.copy(kit.parameter_folder().parent / "sky130.lib.spice", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder / "sky130.lib.spice"


@pytest.mark.parametrize("old, new, corner, says", [
    (".lib tt\n", ".lib tt_nokit\n", ("tt",), "has no section tt"),
    (".endl tt\n", "", ("tt",), "section tt runs into '.lib sf' before its .endl"),
    ("continuous/parameters_res_nom.spice", "continuous/parameters_res.spice", ("tt", "low", "low"),
     "names no passive corner to replace"),
], ids=["renamed", "unclosed", "no_passive"])
def test_a_garbled_model_library_is_refused(library_copy, old, new, corner, says):
    text = library_copy.read_text()
    start = text.index(".lib tt\n")
    assert old in text[start:]
    library_copy.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(spice.SpiceError) as error:
        spice.models(*corner)
    assert says in one_line(error)


def test_a_missing_model_library_is_refused(library_copy):
    library_copy.unlink()
    with pytest.raises(spice.SpiceError) as error:
        spice.models("tt")
    assert "can't read the model library" in one_line(error)


def test_the_passive_corner_is_swapped_into_the_process_section():
    lines = spice.models("ss", "low", "high")
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include ")]
    names = [include.rsplit("/", 1)[1] for include in includes]
    assert {"parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_high.spice",
            "res_low__cap_high.spice", "res_low__cap_high__lin.spice"} <= set(names)
    assert not [name for name in names if "nom" in name or "typical" in name]
    assert all(include.startswith("/") for include in includes)
    assert ".param MC_PR_SWITCH=0" in lines
    typical = [line.rsplit("/", 1)[1] for line in spice.models("ff") if line.startswith(".include ")]
    assert {"parameters_fet_ff.spice", "parameters_res_nom.spice", "res_typical__cap_typical.spice"} <= set(typical)


@pytest.mark.parametrize("log, error", [
    ("Circuit: * t\nr_0 = 1.0e+03\n", None),
    ("Circuit: * t\nError on line 5 or its substitute:\n  .tran 1n\nTSTOP is invalid, must be greater than zero.\n",
     "Error on line 5 or its substitute: .tran 1n TSTOP is invalid, must be greater than zero."),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node \"a\"\n",
     "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node \"a\""),
    ("Warning: singular matrix:  check node a\nError: no such vector x\n", "Warning: singular matrix:  check node a"),
    ("error: measure  t_rise  failed!\n", "error: measure  t_rise  failed!"),
    ("m1 d d 0 0 nmos could not find a valid modelname\n", "m1 d d 0 0 nmos could not find a valid modelname"),
])
def test_the_first_error_line_of_a_log(log, error):
    assert spice.first_error(log) == error


# the launch budget

@pytest.mark.parametrize("count, code", [(40, 0), (41, 1)])
def test_a_session_over_the_launch_budget_fails(pytester, count, code):
    pytester.makeconftest(CONFTEST.read_text())
    pytester.makepyfile(f"from bobtau import spice\n\ndef test_launches():\n    spice.launches = {count}\n")
    saved = spice.launches
    try:
        result = pytester.runpytest_inprocess()
    finally:
        spice.launches = saved
    assert result.ret == code
    result.stdout.fnmatch_lines([f"ngspice launches: {count}"])


def test_a_run_keeps_the_spiceinit_lines_that_signoff_hands_over(tmp_path):
    """Under signoff, $SPICE_USERINIT_DIR holds a .spiceinit with its [spice] settings (the compiled model among them);
    the run folder's own .spiceinit keeps ngspice from reading it, so its lines are copied after bobtau's."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi '/x/bobtau_ring.osdi'\n\nset ngbehavior=hsa\n")
    lines = spice.spiceinit({"SPICE_USERINIT_DIR": str(tmp_path)})
    assert lines == [*spice.SPICEINIT, "osdi '/x/bobtau_ring.osdi'"]
    assert spice.spiceinit({}) == list(spice.SPICEINIT)
    assert spice.spiceinit({"SPICE_USERINIT_DIR": str(tmp_path / "none")}) == list(spice.SPICEINIT)


def test_an_unreadable_handed_over_spiceinit_fails(tmp_path):
    (tmp_path / ".spiceinit").write_bytes(b"osdi '\xff\xfe'\n")
    with pytest.raises(spice.SpiceError, match="can't read"):
        spice.spiceinit({"SPICE_USERINIT_DIR": str(tmp_path)})
