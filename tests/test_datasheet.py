import hashlib
import json
import pathlib
import shutil

import klayout.db as db
import pytest

from bobtau import cli, design
from bobtau.views import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/signoff_run"
WRITE = ["datasheet", "run", "-o", "doc/datasheet.md"]
CHECK = ["datasheet", "run", "--check", "doc/datasheet.md"]
PLOTS = ["duty.png", "freq_corners.png", "freq_mismatch.png", "idd_active.png", "layout.png", "start.png"]


def project(folder):
    """The fixture's run in folder/run, the configuration, and the two build files that its report.json names."""
    shutil.copytree(FIXTURE, folder / "run", ignore=shutil.ignore_patterns("README.md", ".gitignore"))
    (folder / "signoff").mkdir()
    for name in ("ring.toml", "ring.limits.toml", "ring.cells.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff")
    (folder / "build/cells").mkdir(parents=True)
    (folder / "build/cells/bobtau_ring.spice").write_text(design.subcircuit(design.load(ROOT / "designs/ring.yaml")))

    # a few boxes on met1 stand in for the drawing
    layout = db.Layout()
    top = layout.create_cell("bobtau_ring")
    for k in range(3):
        top.shapes(layout.layer(68, 20)).insert(db.Box(k * 4000, 0, k * 4000 + 3000, 12000))
    (folder / "build/gds").mkdir()
    layout.write(str(folder / "build/gds/bobtau_ring.gds"))

    report = json.loads((folder / "run/report.json").read_text())
    for name in ("build/cells/bobtau_ring.spice", "build/gds/bobtau_ring.gds"):
        report["inputs"][name] = hashlib.sha256((folder / name).read_bytes()).hexdigest()
    (folder / "run/report.json").write_text(json.dumps(report, indent=1))
    (folder / "doc").mkdir()
    return folder


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = project(tmp_path_factory.mktemp("written"))
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        assert cli.main(WRITE) == 0
    return folder


@pytest.fixture
def sheet(written, tmp_path, monkeypatch):
    folder = tmp_path / "project"
    shutil.copytree(written, folder)
    monkeypatch.chdir(folder)
    return folder


@pytest.fixture
def fresh(tmp_path, monkeypatch):
    monkeypatch.chdir(project(tmp_path))
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def drop(path, part):
    lines = [line for line in path.read_text().splitlines() if part not in line]
    path.write_text("\n".join(lines) + "\n")


def set_cell(folder, name, column, text):
    """Replace one cell of the written datasheet's specification table."""
    path = folder / "doc/datasheet.md"
    lines = path.read_text().splitlines()
    header = next(line for line in lines if line.startswith("| Row | Name |")).strip("|").split("|")
    index = [cell.strip() for cell in header].index(column)
    for k, line in enumerate(lines):
        cells = line.strip("|").split("|")
        if len(cells) == len(header) and cells[1].strip() == name:
            cells[index] = f" {text} "
            lines[k] = "|" + "|".join(cells) + "|"
    path.write_text("\n".join(lines) + "\n")


def inputs(folder, change):
    """Change the inputs that the run's report.json names."""
    report = json.loads((folder / "run/report.json").read_text())
    change(report["inputs"])
    (folder / "run/report.json").write_text(json.dumps(report))


def test_the_committed_netlist_beside_the_built_one_is_not_taken(fresh):
    """A whole run also reads the committed cells/bobtau_ring.spice, for its rebuilt check."""
    report = json.loads((fresh / "run/report.json").read_text())
    assert "cells/bobtau_ring.spice" in report["inputs"] and "build/cells/bobtau_ring.spice" in report["inputs"]
    assert cli.main(WRITE) == 0
    assert "schematic netlist build/cells/bobtau_ring.spice that the run read" in (fresh / "doc/datasheet.md").read_text()


def one_error(capsys):
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("bobtau: error: ") and err.count("\n") == 1, err
    return err


def test_writes_the_datasheet_and_its_plots(written):
    text = (written / "doc/datasheet.md").read_text()
    assert text.splitlines()[0] == "<!-- written by `bobtau datasheet run -o doc/datasheet.md`; do not edit, regenerate -->"
    assert sorted(path.name for path in (written / "doc").iterdir()) == ["datasheet", "datasheet.md"]
    assert sorted(path.name for path in (written / "doc/datasheet").iterdir()) == PLOTS
    for name in PLOTS:
        assert (written / "doc/datasheet" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"](datasheet/{name})" in text
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## Pins", "## Specification", "## Plots", "## Area and layout", "## Verilog-A model", "## Run"]
    assert "| 3 | 5 × 6 | 2 | 0.35 × 3.5 | 2 | 4.03 × 4.03 |" in text
    assert "| Commit | no git checkout |" in text and "| signoff version | 1.6c |" in text


def test_rows_from_the_fixture():
    run = datasheet.load(FIXTURE, ROOT)
    rows = {row.name: row for row in datasheet.rows(run)}
    corners = rows["freq_corners"]
    assert (corners.least, corners.tt, corners.greatest) == (14.4686, 18.8026, 24.2743)
    # signoff's worst is the low end, but the high end has the smaller margin: (36 - 24.2743) / 36
    assert corners.worst == 14.4686 and corners.margin == pytest.approx(32.571389)
    # the duty misses at both ends, the low end the more: (39.5633 - 45) / 45
    assert rows["duty"].margin == pytest.approx((39.5633 - 45) / 45 * 100)
    assert rows["area"].tt is None and rows["freq_mismatch"].tt is None and rows["stage_p1"].tt == 0.0808457
    assert all(getattr(rows["jitter"], key) is None for key in ("least", "tt", "worst", "margin"))
    # the predict bench's error at the 11 corners, against a lone max of 15 %
    prediction = rows["prediction"]
    assert (prediction.least, prediction.tt, prediction.greatest) == (0.297758, 0.404844, 0.49217)
    assert prediction.margin == pytest.approx((15 - 0.49217) / 15 * 100)


@pytest.mark.parametrize("numbers, minimum, maximum, margin", [
    ([12, 15], 10, None, 20.0),      # least 12 over a min of 10
    ([8, 15], 10, None, -20.0),      # least 8 under it
    ([100, 120], None, 150, 20.0),   # greatest 120 under a max of 150
    ([100, 180], None, 150, -20.0),  # greatest 180 over it
    ([18, 23], 16, 24, 4.1667),      # (18 - 16) / 16 = 12.5 %, (24 - 23) / 24 = 4.17 %
    ([-8, -5], -10, None, 20.0),     # (-8 + 10) / 10
    ([3, 5], None, None, None),
])
def test_margin_in_both_orders(numbers, minimum, maximum, margin):
    for order in (numbers, numbers[::-1]):
        least, greatest, found = datasheet.pick(order, minimum, maximum)
        assert (least, greatest) == (min(numbers), max(numbers))
        assert found == (None if margin is None else pytest.approx(margin, abs=1e-4))


def test_written_then_checked_agrees(sheet, capsys):
    assert cli.main(CHECK) == 0
    assert capsys.readouterr().out == "bobtau datasheet: the 18 rows and 9 fit points of doc/datasheet.md agree with the run in run\n"


@pytest.mark.parametrize("factor, code", [(1.006, 1), (0.994, 1), (1.004, 0), (0.996, 0)])
@pytest.mark.parametrize("column", ["Least", "tt", "Greatest", "Worst"])
def test_a_figure_more_than_half_a_percent_off_fails(sheet, capsys, factor, code, column):
    start = next(row for row in datasheet.rows(datasheet.load("run", ".")) if row.name == "start")
    set_cell(sheet, "start", column, datasheet.digits(getattr(start, column.lower()) * factor))
    assert cli.main(CHECK) == code
    out = capsys.readouterr().out.splitlines()
    if code:
        assert len(out) == 1 and out[0].startswith(f"bobtau datasheet: start {column}: ") and out[0].endswith(" in run")


@pytest.mark.parametrize("margin, code", [("+66.1", 1), ("+64.9", 1), ("+65.9", 0), ("+65.1", 0)])
def test_a_margin_more_than_half_a_point_off_fails(sheet, capsys, margin, code):
    # start's margin is (300 - 103.492) / 300 = 65.503 %
    set_cell(sheet, "start", "Margin (%)", margin)
    assert cli.main(CHECK) == code
    if code:
        assert capsys.readouterr().out == f"bobtau datasheet: start Margin (%): {margin} in doc/datasheet.md, +65.5 in run\n"


@pytest.mark.parametrize("name, column, text, says", [
    ("jitter", "Least", "3.2", "jitter Least: 3.2 in doc/datasheet.md, empty in run"),
    ("freq_tt", "tt", "", "freq_tt tt: empty in doc/datasheet.md, 18.803 in run"),
])
def test_a_figure_on_one_side_only_fails(sheet, capsys, name, column, text, says):
    set_cell(sheet, name, column, text)
    assert cli.main(CHECK) == 1
    assert capsys.readouterr().out == f"bobtau datasheet: {says}\n"


def test_a_measured_row_missing_from_the_datasheet_fails(sheet, capsys):
    drop(sheet / "doc/datasheet.md", "| idd_active |")
    assert cli.main(CHECK) == 1
    assert capsys.readouterr().out == "bobtau datasheet: idd_active: missing from doc/datasheet.md, measured by run\n"


@pytest.mark.parametrize("change, says", [
    (lambda folder: edit(folder / "doc/datasheet.md", "| idd_active |", "| idd_sleep |"), "row idd_sleep is not in the run run"),
    (lambda folder: edit(folder / "doc/datasheet.md", "## Specification", "## Figures"), "no table under a heading '## Specification'"),
    (lambda folder: edit(folder / "doc/datasheet.md", "| 18.803 |", "| 18.8x |"), "freq_tt Least '18.8x' is not a number"),
    (lambda folder: edit(folder / "run/spec/table.md", "| Layout area |", "| Area |"), "row 'Area' is not in signoff/ring.toml"),
    (lambda folder: edit(folder / "run/spec/table.md", "| at most 300 |", "| at most 250 |"), "start has the limit 'at most 250'"),
], ids=["row_the_run_lacks", "no_table", "garbled_figure", "row_the_limits_lack", "other_limit"])
def test_check_refuses_in_one_line(sheet, capsys, change, says):
    change(sheet)
    assert cli.main(CHECK) == 2
    assert says in one_error(capsys)


@pytest.mark.parametrize("change, says", [
    (lambda folder: (folder / "run/spec/values.csv").unlink(), "run/spec/values.csv: no such file"),
    (lambda folder: (folder / "run/report.json").unlink(), "run/report.json: no such file"),
    (lambda folder: shutil.rmtree(folder / "run"), "run: no such signoff run folder"),
    (lambda folder: edit(folder / "run/spec/values.csv", "18.8026,MHz,layout", "18.8026,MHz"), "line 2: 4 fields, not 5"),
    (lambda folder: edit(folder / "run/spec/values.csv", "18.8026,MHz,layout", "18.8O26,MHz,layout"), "line 2: the value '18.8O26' is not a number"),
    (lambda folder: drop(folder / "run/spec/values.csv", "freq_corners,sf cload=5e-14 temp=27 vdd=1.98,"),
     "no freq_corners value at sf temp=27 vdd=1.98"),
    (lambda folder: edit(folder / "run/spec/tran/tt_cload_5e-14_sample_7/command.log", "freq_mhz", "freq"), "0 lines freq_mhz = number, not one"),
    (lambda folder: edit(folder / "build/cells/bobtau_ring.spice", "W=5 L=6", "W=5 L=7"), "has changed since the run"),
    (lambda folder: (folder / "build/gds/bobtau_ring.gds").unlink(), "build/gds/bobtau_ring.gds: no such file"),
    (lambda folder: inputs(folder, lambda names: names.pop("build/gds/bobtau_ring.gds")), "0 inputs are a gds/bobtau_ring.gds, not one"),
    (lambda folder: inputs(folder, lambda names: names.update({"other/gds/bobtau_ring.gds": "0" * 64})),
     "2 inputs are a gds/bobtau_ring.gds, not one"),
    (lambda folder: inputs(folder, lambda names: names.pop("build/cells/bobtau_ring.spice")), "the run read no build/cells/bobtau_ring.spice"),
], ids=["no_values", "no_report", "no_run", "short_line", "garbled_value", "missing_point", "garbled_sample", "netlist_changed", "no_gds",
        "no_gds_input", "two_gds_inputs", "no_netlist_input"])
def test_write_refuses_in_one_line_and_writes_nothing(fresh, capsys, change, says):
    change(fresh)
    assert cli.main(WRITE) == 2
    assert says in one_error(capsys)
    assert list((fresh / "doc").iterdir()) == []


def test_write_refuses_without_the_kit(fresh, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(WRITE) == 2
    assert "PDK_ROOT is not set" in one_error(capsys)
    assert list((fresh / "doc").iterdir()) == []


def test_one_of_write_and_check(sheet, capsys):
    assert cli.main(["datasheet", "run"]) == 2
    assert cli.main([*WRITE, "--check", "doc/datasheet.md"]) == 2
    assert capsys.readouterr().err == "bobtau: error: give one of -o FILE and --check FILE\n" * 2


def test_a_failed_rewrite_leaves_the_old_datasheet(sheet, capsys):
    before = {path: path.read_bytes() for path in (sheet / "doc").rglob("*") if path.is_file()}
    layout = db.Layout()
    layout.create_cell("bobtau_ring")
    layout.write(str(sheet / "build/gds/bobtau_ring.gds"))
    report = json.loads((sheet / "run/report.json").read_text())
    report["inputs"]["build/gds/bobtau_ring.gds"] = hashlib.sha256((sheet / "build/gds/bobtau_ring.gds").read_bytes()).hexdigest()
    (sheet / "run/report.json").write_text(json.dumps(report))
    assert cli.main(WRITE) == 2
    assert "build/gds/bobtau_ring.gds: the layout is empty" in one_error(capsys)
    assert {path: path.read_bytes() for path in (sheet / "doc").rglob("*") if path.is_file()} == before
    assert sorted(path.name for path in (sheet / "doc").iterdir()) == ["datasheet", "datasheet.md"]


# the Verilog-A model's section

def set_fit(folder, temp, vdd, column, text):
    """Replace one cell of the written datasheet's fit points."""
    path = folder / "doc/datasheet.md"
    lines = path.read_text().splitlines()
    index = datasheet.FIT_COLUMNS.index(column)
    for k, line in enumerate(lines):
        cells = line.strip("|").split("|")
        if len(cells) == len(datasheet.FIT_COLUMNS) and cells[0].strip() == temp and cells[1].strip() == vdd:
            cells[index] = f" {text} "
            lines[k] = "|" + "|".join(cells) + "|"
            break
    else:
        raise AssertionError(f"no fit point {temp} {vdd}")
    path.write_text("\n".join(lines) + "\n")


def test_the_model_section_holds_the_fit_points_and_the_parameters(written):
    text = (written / "doc/datasheet.md").read_text()
    points = datasheet.parse_fit_points(text, "doc/datasheet.md")
    assert [(point["temp"], point["vdd"]) for point in points] == [(t, v) for t in (-40, 27, 125) for v in (1.62, 1.8, 1.98)]
    assert points[4] == {"temp": 27, "vdd": 1.8, "freq_mhz": 18.803, "first_edge_ns": 24.596, "start_ns": 78.734, "idd_ua": 59.698,
                         "duty_pct": 51.541}
    assert "models/bobtau_ring.va is a behavioural model of bobtau_ring" in text
    for prefix in ("freq", "first", "start", "idd", "duty"):
        assert f" | {prefix} | " in text
    assert "| idd_off | 1.34367 nA | supply current with EN low |" in text


@pytest.mark.parametrize("factor, code", [(1.006, 1), (0.994, 1), (1.004, 0), (0.996, 0)])
@pytest.mark.parametrize("column", ["First edge (ns)", "Current (µA)"])
def test_a_fit_point_more_than_half_a_percent_off_fails(sheet, capsys, factor, code, column):
    value = {"First edge (ns)": 28.449, "Current (µA)": 50.5}[column]
    set_fit(sheet, "27", "1.62", column, f"{value * factor:.6g}")
    assert cli.main(CHECK) == code
    out = capsys.readouterr().out.splitlines()
    if code:
        assert len(out) == 1 and out[0].startswith("bobtau datasheet: fit point 27 °C, 1.62 V ")


def test_a_fit_point_missing_from_the_datasheet_fails(sheet, capsys):
    drop(sheet / "doc/datasheet.md", "| 125 | 1.98 |")
    assert cli.main(CHECK) == 1
    assert capsys.readouterr().out == "bobtau datasheet: fit point 125 °C, 1.98 V: missing from doc/datasheet.md, measured by run\n"


def test_a_fit_point_that_the_run_lacks_fails(sheet, capsys):
    set_fit(sheet, "125", "1.98", "Supply (V)", "2.1")
    assert cli.main(CHECK) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == ["bobtau datasheet: fit point 125 °C, 1.98 V: missing from doc/datasheet.md, measured by run",
                   "bobtau datasheet: fit point 125 °C, 2.1 V: in doc/datasheet.md, not a fit point of run"]


@pytest.mark.parametrize("change, says", [
    (lambda folder: edit(folder / "doc/datasheet.md", "### Fit points", "### Points"), "no table under a heading '### Fit points'"),
    (lambda folder: set_fit(folder, "27", "1.8", "Start (ns)", "79.9O7"), "can't read the fit point"),
    (lambda folder: edit(folder / "doc/datasheet.md", "| Temperature (°C) |", "| Temp (°C) |"), "the fit points' header is not"),
    (lambda folder: set_fit(folder, "27", "1.98", "Supply (V)", "1.8"), "the fit point at 27 °C, 1.8 V is given twice"),
], ids=["no_heading", "garbled", "other_header", "twice"])
def test_check_refuses_garbled_fit_points_in_one_line(sheet, capsys, change, says):
    change(sheet)
    assert cli.main(CHECK) == 2
    assert says in one_error(capsys)


def test_the_rows_of_the_configuration_and_its_includes_are_read(fresh):
    run = datasheet.load("run", ".")
    names = [spec["name"] for spec in run.specs]
    # the locked rows first, then the configuration's own
    assert names[:2] == ["freq_tt", "freq_corners"] and names[-7:] == ["tran_first_edge_tt", "tran_start_tt", "tran_idd_tt",
                                                                      "model_freq_tt", "model_first_edge_tt", "model_start_tt",
                                                                      "model_idd_tt"]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("change, says", [
    (lambda folder: edit(folder / "signoff/ring.toml", 'include = ["signoff/ring.limits.toml"', 'include = ["signoff/ring.toml"'),
     "signoff/ring.toml: includes itself"),
    (lambda folder: edit(folder / "signoff/ring.toml", 'name = "model_idd_tt"', 'name = "model_start_tt"'),
     "spec row model_start_tt is given twice"),
    (lambda folder: (folder / "signoff/ring.cells.toml").unlink(), "signoff/ring.cells.toml: no such file"),
    (lambda folder: edit(folder / "signoff/ring.toml", "[vars]", "[vars"), "signoff/ring.toml: "),
], ids=["includes_itself", "row_twice", "include_missing", "garbled"])
def test_a_configuration_that_cannot_be_read_is_refused(fresh, capsys, change, says):
    change(fresh)
    assert cli.main(WRITE) == 2
    assert says in one_error(capsys)
    assert list((fresh / "doc").iterdir()) == []
