import hashlib
import json
import math
import pathlib
import shutil
import subprocess

import pytest

from bobtau import cli, design
from bobtau.views import datasheet, veriloga

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/signoff_run"
WRITE = ["veriloga", "run", "-o", "models/bobtau_ring.va"]
POINTS = [(temp, vdd) for temp in ("-40", "27", "125") for vdd in ("1.62", "1.8", "1.98")]


def tran_log(temp, vdd):
    return pathlib.Path(f"run/spec/tran/tt_cload_5e-14_temp_{temp}_vdd_{vdd}/command.log")


def project(folder):
    """The fixture's run in folder/run, the configuration, and the netlist that its report.json names."""
    shutil.copytree(FIXTURE, folder / "run", ignore=shutil.ignore_patterns("README.md", ".gitignore"))
    (folder / "signoff").mkdir()
    for name in ("ring.toml", "ring.limits.toml", "ring.cells.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff")
    (folder / "build/cells").mkdir(parents=True)
    (folder / "build/cells/bobtau_ring.spice").write_text(design.subcircuit(design.load(ROOT / "designs/ring.yaml")))
    report = json.loads((folder / "run/report.json").read_text())
    report["inputs"]["build/cells/bobtau_ring.spice"] = hashlib.sha256((folder / "build/cells/bobtau_ring.spice").read_bytes()).hexdigest()
    (folder / "run/report.json").write_text(json.dumps(report, indent=1))
    (folder / "models").mkdir()
    return folder


@pytest.fixture
def fresh(tmp_path, monkeypatch):
    monkeypatch.chdir(project(tmp_path))
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def one_error(capsys):
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("bobtau: error: ") and err.count("\n") == 1, err
    return err


def test_writes_a_model_that_openvaf_compiles(fresh, capsys):
    assert cli.main(WRITE) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in out[:5]] == ["freq_mhz", "first_edge_ns", "start_ns", "idd_ua", "duty_pct"]
    assert out[-1] == "wrote models/bobtau_ring.va"
    text = (fresh / "models/bobtau_ring.va").read_text()
    first = text.splitlines()[0]
    assert first.startswith("// written by `bobtau veriloga run -o models/bobtau_ring.va` from a signoff run at commit ")
    assert "module bobtau_ring(VDD, VSS, EN, OUT);" in text and "$temperature" in text and "ddt(V(since))" in text
    assert "@(cross" not in text
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH")
    done = subprocess.run(["openvaf", "models/bobtau_ring.va", "-o", str(fresh / "model.osdi")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(path.name for path in (fresh / "models").iterdir()) == ["bobtau_ring.va"]


def test_the_fit_reproduces_the_run_within_its_printed_residuals(fresh, capsys):
    """The quadratics, summed term by term here at each point, agree with the run's figures as closely as the residuals say."""
    found = veriloga.model(datasheet.load("run", fresh))
    for name, *_ in veriloga.FITTED:
        fit = found.fits[name]
        for point, residual in zip(found.points, fit.residuals()):
            dv, dt = point.vdd - 1.8, point.temp - 27
            c0, cv, ct, cvv, cvt, ctt = fit.coefficients
            summed = c0 + cv * dv + ct * dt + cvv * dv * dv + cvt * dv * dt + ctt * dt * dt
            assert math.isclose((summed / point.figures[name] - 1) * 100, residual, abs_tol=1e-9)
            assert abs(residual) < 0.5, f"{name} at {point.temp:g} C, {point.vdd:g} V: residual {residual:+.3f} %"
    assert math.isclose(found.off_na, 1.34367)
    assert found.points[4].figures == {"freq_mhz": 18.8026, "first_edge_ns": 24.5958, "start_ns": 78.7335, "idd_ua": 59.698,
                                       "duty_pct": 51.5405}


def test_a_quadratic_is_fitted_exactly():
    """Figures made from known coefficients give those coefficients back, each on its own term, and no residual."""
    known = (20.0, 6.0, -0.01, -1.5, 0.02, 3e-5)
    points = []
    for temp in (-40.0, 27.0, 125.0):
        for vdd in (1.62, 1.8, 1.98):
            value = sum(c * term for c, term in zip(known, veriloga.terms(vdd - 1.8, temp - 27)))
            points.append(veriloga.Point(temp, vdd, pathlib.Path("."), {"freq_mhz": value}))
    fit = veriloga.fit(points, "freq_mhz", 1.8, 27.0)
    assert all(math.isclose(a, b, rel_tol=1e-7, abs_tol=1e-12) for a, b in zip(fit.coefficients, known))
    assert max(abs(residual) for residual in fit.residuals()) < 1e-9


def test_points_in_one_line_do_not_span_a_quadratic():
    points = [veriloga.Point(27.0, vdd, pathlib.Path("."), {"freq_mhz": 18.0 + vdd}) for vdd in (1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2)]
    with pytest.raises(veriloga.ModelError, match="do not span a quadratic"):
        veriloga.fit(points, "freq_mhz", 1.8, 27.0)


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1), (0.3, -0.1), (-0.1, 0.3)])
def test_the_greatest_residual_is_the_largest_in_size_in_either_order(first, second):
    points = [veriloga.Point(27.0, 1.8, pathlib.Path("."), {}), veriloga.Point(125.0, 1.8, pathlib.Path("."), {})]
    fit = veriloga.Fit("freq_mhz", (), (100.0, 100.0), (100.0 + first, 100.0 + second))
    residual, point = veriloga.greatest(fit, points)
    largest = max((first, second), key=abs)
    assert math.isclose(residual, largest)
    assert point is points[(first, second).index(largest)]


@pytest.mark.parametrize("temp, vdd", POINTS)
def test_a_run_without_one_of_the_nine_points_writes_nothing(fresh, capsys, temp, vdd):
    shutil.rmtree(tran_log(temp, vdd).parent)
    assert cli.main(WRITE) == 2
    err = one_error(capsys)
    assert f"temp_{temp}_vdd_{vdd}/header.spice: no such file" in err
    assert list((fresh / "models").iterdir()) == []


def test_a_run_whose_values_lack_a_point_writes_nothing(fresh, capsys):
    path = fresh / "run/spec/values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("freq_corners,tt cload=5e-14 temp=125 vdd=1.98,")]
    path.write_text("\n".join(lines) + "\n")
    assert cli.main(WRITE) == 2
    assert "0 values of freq_corners at tt temp=125 vdd=1.98, not one" in one_error(capsys)
    assert list((fresh / "models").iterdir()) == []


@pytest.mark.parametrize("old, new, says", [
    ("first_edge_ns = 24.5958", "first_edge_ns = 24.59x8", "first_edge_ns = '24.59x8' is not a number"),
    ("first_edge_ns = 24.5958", "first_edge_ns = nan", "first_edge_ns = 'nan' is not a number"),
    ("first_edge_ns = 24.5958\n", "", "0 lines first_edge_ns = number, not one"),
    ("duty_pct = 51.5405", "duty_pct = 51.5405\nduty_pct = 51.5405", "2 lines duty_pct = number, not one"),
    ("freq_mhz = 18.8026", "freq_mhz = 18.9", "freq_mhz = 18.9, but values.csv holds 18.8026 for freq_corners there"),
], ids=["garbled", "not_a_number", "missing", "twice", "other_than_values"])
def test_a_garbled_figure_writes_nothing(fresh, capsys, old, new, says):
    edit(fresh / tran_log("27", "1.8"), old, new)
    assert cli.main(WRITE) == 2
    assert says in one_error(capsys)
    assert list((fresh / "models").iterdir()) == []


@pytest.mark.parametrize("row", ["freq_corners", "start", "idd_active", "duty", "idd_disabled"])
def test_a_configuration_without_a_row_that_holds_the_figures_writes_nothing(fresh, capsys, row):
    """values.csv holds each fitted figure but the first edge under its row, and each is held to the log's."""
    # the row dropped from the limits and from the run alike, so that the run still reads
    path = fresh / "signoff/ring.limits.toml"
    blocks = path.read_text().split("\n[[spec]]\n")
    dropped = [block for block in blocks if block.startswith(f'name = "{row}"\n')]
    kept = [block for block in blocks if block not in dropped]
    assert len(dropped) == 1
    about = next(line for line in dropped[0].splitlines() if line.startswith("about = ")).split('"')[1]
    path.write_text("\n[[spec]]\n".join(kept))
    table = fresh / "run/spec/table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if not line.startswith(f"| {about} |")))
    values = fresh / "run/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith(f"{row},")))
    assert cli.main(WRITE) == 2
    assert f"signoff/ring.toml: no row {row}" in one_error(capsys)
    assert list((fresh / "models").iterdir()) == []


def test_a_folder_of_another_point_writes_nothing(fresh, capsys):
    edit(fresh / tran_log("27", "1.8").parent / "header.spice", "* tt cload=5e-14 temp=27 vdd=1.8", "* tt cload=5e-14 temp=27 vdd=1.98")
    assert cli.main(WRITE) == 2
    assert "not '* tt cload=5e-14 temp=27 vdd=1.8'" in one_error(capsys)


def test_a_point_without_a_clock_writes_nothing(fresh, capsys):
    edit(fresh / tran_log("125", "1.62"), "first_edge_ns = ", "first_edge_ns = 1")
    assert cli.main(WRITE) == 2
    assert "no running clock" in one_error(capsys)


def test_a_garbled_off_figure_writes_nothing(fresh, capsys):
    edit(fresh / "run/spec/off/tt_cload_5e-14/command.log", "idd_na = 1.34367", "idd_na = 1.3.4")
    assert cli.main(WRITE) == 2
    assert "idd_na = '1.3.4' is not a number" in one_error(capsys)


def test_a_changed_netlist_writes_nothing(fresh, capsys):
    with open(fresh / "build/cells/bobtau_ring.spice", "a") as stream:
        stream.write("* changed\n")
    assert cli.main(WRITE) == 2
    assert "has changed since the run" in one_error(capsys)


@pytest.mark.parametrize("words, says", [
    (["veriloga", "run", "-o", "models/bobtau_ring.txt"], "must be a .va file"),
    (["veriloga", "run", "-o", "nowhere/bobtau_ring.va"], "no folder nowhere"),
    (["veriloga", "run"], "give one of -o FILE and --compare"),
    (["veriloga", "run", "-o", "models/bobtau_ring.va", "--compare"], "give one of -o FILE and --compare"),
    (["veriloga", "missing", "-o", "models/bobtau_ring.va"], "missing: no such signoff run folder"),
])
def test_bad_input_is_refused_with_one_line(fresh, capsys, words, says):
    assert cli.main(words) == 2
    assert says in one_error(capsys)
    assert list((fresh / "models").iterdir()) == []


# --compare

def sim(folder, figures, model, where="tt cload=5e-14 temp=60.0 vdd=1.7"):
    """A folder as `signoff sim ... tran veriloga` leaves it: one point of each bench, and a mismatch sample of tran."""
    name = where.replace(" ", "_").replace("=", "_")
    for bench, given in (("tran", figures), ("veriloga", model)):
        point = folder / "spec" / bench / name
        point.mkdir(parents=True)
        (point / "header.spice").write_text(f"* {where}\n.option seed=1\n")
        (point / "command.log").write_text("".join(f"{key} = {value:.6g}\n" for key, value in given.items()))
    sample = folder / "spec/tran" / f"{name}_sample_1"
    sample.mkdir()
    (sample / "header.spice").write_text(f"* {where} sample 1\n")
    (sample / "command.log").write_text("freq_mhz = 1\n")
    return folder


TRAN = {"freq_mhz": 17.817, "start_ns": 82.629, "first_edge_ns": 25.532, "idd_ua": 42.799, "duty_pct": 53.9}


def compare(folder, capsys):
    code = cli.main(["veriloga", str(folder), "--compare"])
    return code, capsys.readouterr()


def test_compare_passes_a_model_within_three_per_cent(tmp_path, capsys):
    model = {key: value * 1.0299 for key, value in TRAN.items()}
    code, printed = compare(sim(tmp_path, TRAN, model), capsys)
    assert code == 0, printed
    assert printed.out.splitlines()[-1] == "bobtau veriloga: the model's 4 figures lie within 3% of tran's"


@pytest.mark.parametrize("figure", veriloga.COMPARED)
@pytest.mark.parametrize("scale", [1.0301, 0.9699], ids=["above", "below"])
def test_compare_fails_a_figure_just_past_three_per_cent(tmp_path, capsys, figure, scale):
    model = dict(TRAN) | {figure: TRAN[figure] * scale}
    code, printed = compare(sim(tmp_path, TRAN, model), capsys)
    assert code == 1
    beyond = [line for line in printed.out.splitlines() if line.rstrip().endswith("beyond")]
    assert len(beyond) == 1 and figure in beyond[0]
    assert printed.out.splitlines()[-1] == "bobtau veriloga: 1 of 4 figures of the model differ from tran's by more than 3%"


def test_compare_ignores_the_duty(tmp_path, capsys):
    model = dict(TRAN) | {"duty_pct": 50.0}
    assert compare(sim(tmp_path, TRAN, model), capsys)[0] == 0


def test_compare_refuses_points_run_by_one_bench_only(tmp_path, capsys):
    sim(tmp_path, TRAN, TRAN)
    other = tmp_path / "spec/veriloga/tt_cload_5e-14_temp_27_vdd_1.8"
    other.mkdir()
    (other / "header.spice").write_text("* tt cload=5e-14 temp=27 vdd=1.8\n")
    code, printed = compare(tmp_path, capsys)
    assert code == 2 and "the point 'tt cload=5e-14 temp=27 vdd=1.8' was run by one of tran and veriloga only" in printed.err


@pytest.mark.parametrize("damage, says", [
    (lambda folder: shutil.rmtree(folder / "spec/veriloga"), "spec/veriloga: no such folder"),
    (lambda folder: (folder / "spec/tran/tt_cload_5e-14_temp_60.0_vdd_1.7/command.log").write_text("freq_mhz = 17.8x\n"),
     "is not a number"),
    (lambda folder: (folder / "spec/tran/tt_cload_5e-14_temp_60.0_vdd_1.7/command.log").write_text(""),
     "0 lines freq_mhz = number, not one"),
    (lambda folder: (folder / "spec/veriloga/tt_cload_5e-14_temp_60.0_vdd_1.7/header.spice").write_text("garbled\n"),
     "names no point"),
], ids=["no_model_runs", "garbled", "empty_log", "garbled_header"])
def test_compare_refuses_a_missing_or_garbled_run(tmp_path, capsys, damage, says):
    sim(tmp_path, TRAN, TRAN)
    damage(tmp_path)
    code, printed = compare(tmp_path, capsys)
    assert code == 2 and printed.out == ""
    assert says in printed.err and printed.err.count("\n") == 1


def test_compare_refuses_a_tran_figure_that_is_no_clock(tmp_path, capsys):
    code, printed = compare(sim(tmp_path, TRAN | {"freq_mhz": 0.0}, TRAN), capsys)
    assert code == 2 and "freq_mhz = 0 is no figure to compare with" in printed.err


# the sign-off bench

def bench_module(name):
    import importlib.util

    found = importlib.util.spec_from_file_location(name, ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


bench = bench_module("veriloga")


def test_the_bench_takes_tran_s_stimulus_load_and_stop_time():
    text = bench.deck(pathlib.Path("/h/header.spice"), 1.8, 27, 5e-14)
    lines = text.splitlines()
    assert "ndut vdd 0 en out bobtau_ring_va" in lines and ".model bobtau_ring_va bobtau_ring" in lines
    assert "ven en 0 pwl(0 0 2e-08 0 2.1e-08 1.8)" in lines and "cload out 0 5e-14" in lines
    assert "tran 1e-10 1.3e-06 0 1e-10" in lines and "option temp=27" in lines
    assert ".include /h/header.spice" in lines


def test_the_bench_accepts_the_ring_s_ports_in_the_model_s_order():
    bench.same_ports(".subckt bobtau_ring VDD VSS EN OUT\n.ends\n")


@pytest.mark.parametrize("netlist, says", [
    (".subckt bobtau_ring VDD VSS OUT EN\n.ends\n", "has the ports VDD VSS OUT EN, the model VDD VSS EN OUT"),
    (".subckt bobtau_ring VDD VSS EN\n.ends\n", "has the ports VDD VSS EN, the model VDD VSS EN OUT"),
    (".subckt other VDD VSS EN OUT\n.ends\n", "holds 0 .subckt bobtau_ring, not one"),
    (".subckt bobtau_ring VDD VSS EN OUT\n.ends\n.subckt bobtau_ring VDD VSS EN OUT\n.ends\n", "holds 2 .subckt bobtau_ring, not one"),
], ids=["swapped", "short", "none", "two"])
def test_the_bench_refuses_a_ring_with_other_ports(netlist, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.same_ports(netlist)
