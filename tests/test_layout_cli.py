import pathlib
import shutil
import subprocess
import sys

import pytest
import yaml

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFUSED = yaml.safe_load((ROOT / "tests/cases/layout_refused.yaml").read_text())


def bobtau(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "bobtau.cli", *map(str, args)], cwd=cwd, capture_output=True, text=True)


def test_draws_the_default_cell(tmp_path):
    run = bobtau("layout", "designs/nfet_gr.yaml", "-o", tmp_path / "out")
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "out/gds/bobtau_nfet_gr.gds").stat().st_size > 1000
    netlist = (tmp_path / "out/cells/bobtau_nfet_gr.spice").read_text()
    assert "XM1 D G S S sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2" in netlist
    assert netlist.startswith("* bobtau_nfet_gr: schematic netlist written by `bobtau layout` from designs/nfet_gr.yaml")
    assert sorted(p.name for p in (tmp_path / "out").rglob("*") if p.is_file()) == ["bobtau_nfet_gr.gds", "bobtau_nfet_gr.spice"]


def test_same_design_same_bytes(tmp_path):
    for folder in ("a", "b"):
        assert bobtau("layout", "designs/nfet_gr.yaml", "-o", tmp_path / folder).returncode == 0
    assert (tmp_path / "a/gds/bobtau_nfet_gr.gds").read_bytes() == (tmp_path / "b/gds/bobtau_nfet_gr.gds").read_bytes()


def test_committed_netlists_are_the_written_ones(tmp_path):
    designs = sorted(p.relative_to(ROOT) for p in (ROOT / "designs").glob("*.yaml"))
    run = bobtau("layout", *designs, "-o", tmp_path)
    assert run.returncode == 0
    assert not any("designs/ring.yaml:" in line for line in run.stdout.splitlines())
    written = sorted(p.name for p in (tmp_path / "cells").iterdir())
    # the ring file also gives its two arrays
    assert written == sorted(p.name for p in (ROOT / "cells").glob("*.spice")) and len(written) == len(designs) + 2
    assert (tmp_path / "gds/bobtau_ring.gds").is_file()
    assert (tmp_path / "gds/bobtau_res_array.gds").is_file() and (tmp_path / "gds/bobtau_mim_array.gds").is_file()
    for name in written:
        assert (tmp_path / "cells" / name).read_text() == (ROOT / "cells" / name).read_text(), name


@pytest.mark.parametrize("design, card", [
    ("res_xhp", "XR1 A B SUB sky130_fd_pr__res_xhigh_po w=0.35 l=10.5"),
    ("mim", "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11"),
])
def test_passive_cells_are_written(tmp_path, design, card):
    run = bobtau("layout", f"designs/{design}.yaml", "-o", tmp_path)
    assert run.returncode == 0, run.stderr
    cell = f"bobtau_{design}"
    assert (tmp_path / f"gds/{cell}.gds").stat().st_size > 1000
    netlist = (tmp_path / f"cells/{cell}.spice").read_text()
    assert card in netlist.splitlines() and f".subckt {cell} " in netlist


def case_text(case):
    """A refusal case's design file text, from its text or from a committed file and its changes."""
    if "text" in case:
        return case["text"]
    data = yaml.safe_load((ROOT / case["base"]).read_text())
    for path, value in case["change"].items():
        *parents, last = [int(key) if key.isdigit() else key for key in path.split(".")]
        held = data
        for key in parents:
            held = held[key]
        if value is None:
            del held[last]
        else:
            held[last] = value
    return yaml.safe_dump(data, sort_keys=False)


@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_refused_with_one_line(tmp_path, case):
    design = ROOT / case["file"] if "file" in case else tmp_path / "design.yaml"
    if not case.get("missing") and "file" not in case:
        design.write_text(case_text(case))
    out = tmp_path / "out"
    run = bobtau("layout", design, "-o", out)
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and case["says"] in lines[0], run.stderr
    assert lines[0].startswith(f"bobtau: error: {design}: ")
    assert "Traceback" not in run.stderr and run.stdout == ""
    assert not out.exists(), "a refused design wrote into the build folder"


def test_the_changed_cases_change_what_they_name():
    """Each base and change case differs from its base file, so a refusal can't come from the base itself."""
    for case in REFUSED:
        if "base" in case:
            assert yaml.safe_load(case_text(case)) != yaml.safe_load((ROOT / case["base"]).read_text()), case["name"]


def test_a_build_folder_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "out"
    out.write_text("not a folder\n")
    run = bobtau("layout", "designs/nfet_gr.yaml", "-o", out)
    assert run.returncode == 2 and run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"bobtau: error: cannot write into {out}: "), run.stderr
    assert out.read_text() == "not a folder\n"


def test_one_bad_file_among_good_ones_writes_nothing(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text(REFUSED[1]["text"])
    out = tmp_path / "out"
    run = bobtau("layout", "designs/nfet_gr.yaml", bad, "-o", out)
    assert run.returncode != 0 and len(run.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_an_existing_view_is_left_alone_when_refused(tmp_path):
    assert bobtau("layout", "designs/nfet_gr.yaml", "-o", tmp_path).returncode == 0
    before = (tmp_path / "cells/bobtau_nfet_gr.spice").read_bytes()
    other = tmp_path / "other.yaml"
    other.write_text((ROOT / "designs/nfet_gr.yaml").read_text().replace("w_um: 2.0", "w_um: 0.83"))
    assert bobtau("layout", other, "-o", tmp_path).returncode != 0
    assert (tmp_path / "cells/bobtau_nfet_gr.spice").read_bytes() == before
    assert sorted(p.name for p in tmp_path.rglob("*") if p.is_file() and p.parent != tmp_path) == ["bobtau_nfet_gr.gds", "bobtau_nfet_gr.spice"]


def test_two_files_drawing_one_cell_are_refused(tmp_path):
    run = bobtau("layout", "designs/nfet_gr.yaml", "designs/nfet_gr.yaml", "-o", tmp_path / "out")
    assert run.returncode != 0 and "is also drawn by" in run.stderr and not (tmp_path / "out").exists()


def test_unknown_command_is_one_line():
    run = bobtau("nokit")
    assert run.returncode != 0 and len(run.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("folder, says", [
    ("/tmp/anywhere", "not an absolute path"),
    ("../outside", "must lie inside the project"),
    (".", "must lie inside the project"),
    ("no_such_build_folder", "no such build folder"),
    ("tests/cases", "no gds/bobtau_ring.gds; bobtau signoff judges a ring file with cell: bobtau_ring"),
])
def test_signoff_refuses_folders_outside_the_project(folder, says):
    """Design review R7: fault copies and relative paths must not reach back into the user's folders."""
    run = bobtau("signoff", folder)
    assert run.returncode != 0 and says in run.stderr and len(run.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("view", ["cells/bobtau_mim_array.spice", "lef/bobtau_ring.lef"])
def test_signoff_refuses_a_folder_without_a_view_of_the_ring(view):
    """A folder with the ring but not its MiM array's netlist, or not its abstract, is refused before signoff starts."""
    folder = ROOT / "build/test_layout_cli_partial"
    shutil.rmtree(folder, ignore_errors=True)
    assert bobtau("layout", "designs/ring.yaml", "-o", folder.relative_to(ROOT)).returncode == 0
    (folder / view).unlink()
    run = bobtau("signoff", folder.relative_to(ROOT))
    shutil.rmtree(folder)
    assert run.returncode == 2 and run.stdout == ""
    assert run.stderr.strip().splitlines() == [f"bobtau: error: {folder.relative_to(ROOT)}: no {view}; bobtau signoff "
                                               f"judges a ring file with cell: bobtau_ring, laid out by `bobtau layout RING.yaml -o "
                                               f"{folder.relative_to(ROOT)}`"]
