import dataclasses
import json
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest
import yaml

from bobtau import cli, design, kit, launch, ring, sizing, views
from bobtau.layout import arrays, cells, checks, layers
from bobtau.layout.devices import MimSize, ResSize

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
DEFAULT = design.load(ROOT / "designs/ring.yaml")


def with_stages(loaded, **change):
    """loaded with every stage's res and mim changed as given ({"res": {...}, "mim": {...}})."""
    def one(stage):
        return dataclasses.replace(stage, **{part: dataclasses.replace(getattr(stage, part), **values) for part, values in change.items()})
    return dataclasses.replace(loaded, stages=tuple(one(stage) for stage in loaded.stages))


def bigger_second(loaded):
    """Stage 2's MiM units at twice the side, as tests/faults/mim_x4.py writes it."""
    stage = loaded.stages[1]
    mim = dataclasses.replace(stage.mim, w_um=2 * stage.mim.w_um, l_um=2 * stage.mim.l_um)
    return dataclasses.replace(loaded, stages=(loaded.stages[0], dataclasses.replace(stage, mim=mim), *loaded.stages[2:]))


def written_file(tmp_path, data, name="ring.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def ring_data():
    data = yaml.safe_load((ROOT / "designs/ring.yaml").read_text())
    data.pop("sizing")
    return data


# the design file's counts

def test_a_file_without_the_counts_keeps_one_segment_and_one_unit(tmp_path):
    """Design review V1: res.l_um and mim.w_um, mim.l_um of an older file are its whole device."""
    older = design.load(CASES / "ring_first.yaml")
    assert all(stage.res.segments == 1 and stage.mim.units == 1 for stage in older.stages)
    data = yaml.safe_load((CASES / "ring_first.yaml").read_text())
    for stage in data["stages"]:
        stage["res"]["segments"] = 1
        stage["mim"]["units"] = 1
    assert design.load(written_file(tmp_path, data)).stages == older.stages


def test_the_default_design_has_two_segments_and_two_units():
    assert all(stage.res.segments == 2 and stage.mim.units == 2 for stage in DEFAULT.stages)


@pytest.mark.parametrize("part, key", [("res", "segments"), ("mim", "units")])
@pytest.mark.parametrize("value, says", [(0, "must be above zero"), (-2, "must be above zero"), (1.5, "is not a whole number"),
                                         ("two", "is not a finite number")])
def test_a_count_that_is_no_whole_number_above_zero_is_refused(tmp_path, part, key, value, says):
    data = ring_data()
    data["stages"][1][part][key] = value
    with pytest.raises(design.DesignError, match=f"stage 2: {part}.{key} = .* {says}") as refused:
        design.load(written_file(tmp_path, data))
    assert "\n" not in str(refused.value)


def test_ring_check_refuses_a_fractional_count_with_one_line(tmp_path, capsys):
    data = ring_data()
    data["stages"][0]["mim"]["units"] = 2.5
    path = written_file(tmp_path, data)
    assert cli.main(["ring", "--check", str(path), "--cache", str(tmp_path / "cache")]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err == f"bobtau: error: {path}: stage 1: mim.units = 2.5 is not a whole number\n"


def test_a_count_is_refused_where_the_cell_draws_one_device(tmp_path):
    data = yaml.safe_load((ROOT / "designs/res_xhp.yaml").read_text())
    data["res"]["segments"] = 2
    with pytest.raises(design.DesignError, match="res.segments is a key of a ring stage; this cell draws one device"):
        design.load(written_file(tmp_path, data, "res.yaml"))


# kit.py and the estimate's deck

def test_segments_add_in_series_and_units_in_parallel():
    one = kit.res_xhigh_po(0.35, 5.25, "ss", "high", 125.0)
    assert kit.res_xhigh_po(0.35, 5.25, "ss", "high", 125.0, segments=2) == pytest.approx(2 * one, rel=1e-12)
    assert kit.cap_mim_m3_1(2.2, 2.2, "low", units=2) == pytest.approx(2 * kit.cap_mim_m3_1(2.2, 2.2, "low"), rel=1e-12)


def test_two_segments_read_a_little_below_one_resistor_of_their_whole_length():
    """Section 5.1 of the plan: 0.3 % below at 0.35 x 10.5 um, since the body's length loss counts twice
    and so do the heads."""
    ratio = kit.res_xhigh_po(0.35, 5.25, segments=2) / kit.res_xhigh_po(0.35, 10.5) - 1
    assert -0.004 < ratio < -0.002


@pytest.mark.parametrize("value", [0, -1, 1.5, "2", True, float("nan")])
def test_the_kit_refuses_a_count_that_is_no_whole_number_of_one_or_more(value):
    with pytest.raises(kit.KitError, match="is not a whole number of 1 or more"):
        kit.res_xhigh_po(0.35, 5.25, segments=value)
    with pytest.raises(kit.KitError, match="is not a whole number of 1 or more"):
        kit.cap_mim_m3_1(2.2, 2.2, units=value)


def test_the_estimate_deck_holds_every_segment_and_unit():
    deck = "\n".join(launch.core_deck(DEFAULT, ring.Point("tt", 27.0, 1.8)))
    for k in (1, 2, 3):
        assert f"xr{k}_1 r{k} s{k}_1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=" in deck
        assert f"xr{k}_2 s{k}_1 n{k} 0 sky130_fd_pr__res_xhigh_po w=0.35 l=" in deck
        assert f"xc{k}_1 n{k} 0 sky130_fd_pr__cap_mim_m3_1" in deck and f"xc{k}_2 n{k} 0 sky130_fd_pr__cap_mim_m3_1" in deck
        assert f"xc{k}_3 " not in deck and f"xr{k}_3 " not in deck


# netlists

def test_the_ring_netlist_holds_the_segments_units_and_dummies():
    cards = design.subcircuit(DEFAULT).splitlines()
    stage = DEFAULT.stages[0]
    size = f"w={stage.res.w_um:g} l={stage.res.l_um:g}"
    assert f"XR1_1 r1 s1_1 VSS sky130_fd_pr__res_xhigh_po {size}" in cards
    assert f"XR1_2 s1_1 n1 VSS sky130_fd_pr__res_xhigh_po {size}" in cards
    assert [card for card in cards if card.startswith("XRD")] == [f"XRD{end} VSS VSS VSS sky130_fd_pr__res_xhigh_po {size}" for end in (1, 2)]
    assert len([card for card in cards if card.startswith("XC3_")]) == 2 and not any(" m=" in card for card in cards)


def test_one_segment_and_one_unit_keep_the_older_netlist():
    older = with_stages(DEFAULT, res={"segments": 1, "l_um": 10.5}, mim={"units": 1})
    cards = design.subcircuit(older).splitlines()
    assert "XR2 r2 n2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.5" in cards
    assert any(card.startswith("XC2 n2 VSS ") for card in cards)
    assert not any(card.startswith(("XRD", "XR2_", "XC2_")) for card in cards)


def test_the_array_netlists_name_their_ports_in_order():
    texts = design.array_subcircuits(DEFAULT)
    assert ".subckt bobtau_res_array R1 N1 R2 N2 R3 N3 VSS" in texts["bobtau_res_array"].splitlines()
    assert ".subckt bobtau_mim_array N1 N2 N3 VSS" in texts["bobtau_mim_array"].splitlines()
    assert texts["bobtau_mim_array"].count("sky130_fd_pr__cap_mim_m3_1") == 6
    assert texts["bobtau_res_array"].count("sky130_fd_pr__res_xhigh_po") == 8


# the sizing's counts

def test_the_sizing_splits_each_load_into_segments_on_the_grid():
    layout = sizing.make_ring(3, sizing.NFETS[5], 10.5, 2.2, 1.8, 0.0, segments=2, units=2)
    assert layout.stages[0].res == ResSize(0.35, 5.25, 2) and layout.stages[0].mim == MimSize(2.2, 2.2, 2)
    assert sizing.segment_length(10.505, 2) == 5.25 and sizing.segment_length(7.0, 4) == 1.75
    # a segment below the kit's 0.51 um is not tried
    assert sizing.Request(3, 20e6, 1.8).lengths((3.5, 1.05, 1.0, 0.35)) == [3.5, 1.05]
    assert sizing.Request(3, 20e6, 1.8, segments=1).lengths((1.05, 0.51, 0.505)) == [1.05, 0.51]


@pytest.mark.parametrize("option", ["segments", "units"])
@pytest.mark.parametrize("value", [0, -2, 1.5])
def test_the_sizing_refuses_a_count_that_is_no_whole_number_above_zero(option, value):
    with pytest.raises(sizing.SizingError, match=f"--{option} must be a whole number, 1 or more"):
        sizing.Request(3, 20e6, 1.8, **{option: value}).check()


def test_bobtau_ring_refuses_a_fractional_segment_count(capsys):
    assert cli.main(["ring", "--stages", "3", "--target", "20MHz", "--vdd", "1.8", "--segments", "1.5"]) == 2
    assert capsys.readouterr().err == "bobtau: error: --segments: '1.5' is not a whole number\n"


# the arrays

def test_the_mirrored_order():
    assert arrays.mirrored(3, 2) == [1, 2, 3, 3, 2, 1]
    assert arrays.mirrored(3, 4) == [1, 2, 3, 3, 2, 1, 1, 2, 3, 3, 2, 1]
    assert arrays.mirrored(5, 1) == [1, 2, 3, 4, 5]


def test_the_joins_of_one_side_nest():
    assert arrays._levels([(2, 3), (1, 4), (0, 5)]) == {(2, 3): 0, (1, 4): 1, (0, 5): 2}
    assert arrays._levels([(0, 5), (6, 11), (1, 4)]) == {(1, 4): 0, (0, 5): 1, (6, 11): 0}


@pytest.mark.parametrize("change, says", [
    ({"res": {"segments": 1}}, "1 segment a stage can't be common-centroid"),
    ({"res": {"segments": 3}}, "3 segments a stage can't be common-centroid"),
    ({"mim": {"units": 1}}, "1 unit a stage can't be common-centroid"),
    ({"mim": {"units": 3}}, "3 units a stage can't be common-centroid"),
], ids=["one_segment", "odd_segments", "one_unit", "odd_units"])
def test_an_array_that_cannot_be_common_centroid_is_refused(change, says):
    with pytest.raises(arrays.ArrayError, match=says):
        cells.draw_arrays(with_stages(DEFAULT, **change), "res", "mim")


def test_unequal_counts_between_stages_are_refused():
    stage = DEFAULT.stages[2]
    uneven = dataclasses.replace(DEFAULT, stages=(*DEFAULT.stages[:2], dataclasses.replace(stage, res=dataclasses.replace(stage.res, segments=4))))
    with pytest.raises(arrays.ArrayError, match=r"every stage needs the same number of segments for one array, not \[2, 4\]"):
        cells.draw_arrays(uneven, "res", "mim")


def drawn(tmp_path, loaded, kind):
    name = {"res": "bobtau_res_array", "mim": "bobtau_mim_array"}[kind]
    layout = cells.draw_arrays(loaded, "bobtau_res_array", "bobtau_mim_array")[name]
    return layout, layout.cell(name)


def saved(tmp_path, layout, name="array.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def sizes(loaded, kind):
    return [getattr(stage, kind) for stage in loaded.stages]


@pytest.mark.parametrize("kind", ["res", "mim"])
@pytest.mark.parametrize("which", ["default", "mim_x4", "four"])
def test_drawn_arrays_are_common_centroid(tmp_path, kind, which):
    loaded = {"default": DEFAULT, "mim_x4": bigger_second(DEFAULT),
              "four": with_stages(DEFAULT, res={"segments": 4}, mim={"units": 4})}[which]
    layout, _ = drawn(tmp_path, loaded, kind)
    assert checks.common_centroid(saved(tmp_path, layout), sizes(loaded, kind), kind) == []


def test_the_mim_x4_units_against_the_default_sizes_fail(tmp_path):
    """The check measures each unit's sides against the design file, not against its neighbours."""
    layout, _ = drawn(tmp_path, bigger_second(DEFAULT), "mim")
    findings = checks.common_centroid(saved(tmp_path, layout), sizes(DEFAULT, "mim"), "mim")
    side = DEFAULT.stages[1].mim.w_um
    assert len(findings) == 2 and all(finding.startswith("stage 2: the unit at ")
                                      and finding.endswith(f"is {2 * side:g} x {2 * side:g} um, not {side:g} x {side:g} um") for finding in findings)


def shapes_in(cell, layer, box):
    index = cell.layout().layer(*layer)
    return [shape for shape in cell.shapes(index).each() if box.contains(shape.bbox().center())]


def test_a_unit_moved_by_one_pitch_fails(tmp_path):
    """Stage 3's lower unit (the lower row's rightmost), its via3s and met4 plate, one column pitch further
    right and still joined by met4. Its stage's centroid moves by half a pitch, and so does the
    array's centre, so stages 1 and 2 are the ones found off it."""
    layout, cell = drawn(tmp_path, DEFAULT, "mim")
    capm_index = layout.layer(*layers.CAPM)
    units = sorted((shape.bbox() for shape in cell.shapes(capm_index).each()), key=lambda box: (box.bottom, box.left))
    lower = [box for box in units if box.bottom == units[0].bottom]
    moved, neighbour = lower[-1], lower[-2]
    pitch = moved.left - neighbour.left
    for layer in (layers.CAPM, layers.VIA3, layers.MET4):
        for shape in shapes_in(cell, layer, moved):
            if shape.bbox().inside(moved):
                shape.transform(db.Trans(pitch, 0))
    plate = moved.enlarged(-200, -200)
    cell.shapes(layout.layer(*layers.MET4)).insert(db.Box(plate.left, plate.bottom, plate.right + pitch, plate.top))
    findings = checks.common_centroid(saved(tmp_path, layout), sizes(DEFAULT, "mim"), "mim")
    assert [finding.split(":")[0] for finding in findings] == ["stage 1", "stage 2"]
    # half a pitch along x, to the nm that the centre is rounded to; along y the units' odd side in
    # nm leaves the centre half a nm off, within the grid step
    offsets = [float(re.search(r"lies ([-+][\d.]+), ", finding)[1]) for finding in findings]
    assert all(abs(offset + pitch / 2) <= 1 for offset in offsets), findings


def test_a_segment_one_grid_step_short_fails(tmp_path):
    layout, cell = drawn(tmp_path, DEFAULT, "res")
    marker = layout.layer(*layers.POLY_RES)
    bodies = sorted((shape for shape in cell.shapes(marker).each()), key=lambda shape: shape.bbox().left)
    body = bodies[3].bbox()
    bodies[3].box = db.Box(body.left, body.bottom, body.right, body.top - 5)
    findings = checks.common_centroid(saved(tmp_path, layout), sizes(DEFAULT, "res"), "res")
    stage = DEFAULT.stages[2].res
    assert any(finding.startswith("stage 3: the segment at") and finding.endswith(f"is 0.35 x {stage.l_um - 0.005:g} um, not 0.35 x {stage.l_um:g} um")
               for finding in findings), findings


@pytest.mark.parametrize("kind, port", [("res", "R2"), ("res", "VSS"), ("mim", "N2")])
def test_a_missing_label_fails(tmp_path, kind, port):
    layout, cell = drawn(tmp_path, DEFAULT, kind)
    for metal in (layers.MET1, layers.MET2):
        index = layout.layer(*layers.LABEL_OF[metal])
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text_string == port:
                cell.shapes(index).erase(shape)
    findings = checks.common_centroid(saved(tmp_path, layout), sizes(DEFAULT, kind), kind)
    assert f"no net is labelled {port}" in findings


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_row_end_that_is_no_dummy_on_vss_fails(tmp_path, end):
    """The li joining a dummy's heads to the ring, taken away at one end and then the other."""
    layout, cell = drawn(tmp_path, DEFAULT, "res")
    index = layout.layer(*layers.LI)
    boxes = [shape for shape in cell.shapes(index).each() if shape.is_box()]
    edge = min(shape.bbox().left for shape in boxes) if end == "left" else max(shape.bbox().right for shape in boxes)
    for shape in [shape for shape in boxes if (shape.bbox().left if end == "left" else shape.bbox().right) == edge]:
        cell.shapes(index).erase(shape)
    findings = checks.common_centroid(saved(tmp_path, layout), sizes(DEFAULT, "res"), "res")
    assert any(finding.startswith(f"the row's {end} end at") and finding.endswith("is no dummy with both heads on VSS") for finding in findings)
    other = "right" if end == "left" else "left"
    assert not any(finding.startswith(f"the row's {other} end") for finding in findings)


def test_a_garbled_or_missing_gds_cannot_be_checked(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(checks.CentroidError, match="not a readable GDS file"):
        checks.common_centroid(garbled, sizes(DEFAULT, "res"), "res")
    with pytest.raises(checks.CentroidError, match="no such GDS file"):
        checks.common_centroid(tmp_path / "none.gds", sizes(DEFAULT, "mim"), "mim")
    with pytest.raises(checks.CentroidError, match="neither res nor mim"):
        checks.common_centroid(garbled, sizes(DEFAULT, "mim"), "nokind")


def test_an_array_without_devices_cannot_be_checked(tmp_path):
    layout, cell = drawn(tmp_path, DEFAULT, "mim")
    cell.shapes(layout.layer(*layers.CAPM)).clear()
    with pytest.raises(checks.CentroidError, match="no capm in the cell"):
        checks.common_centroid(saved(tmp_path, layout), sizes(DEFAULT, "mim"), "mim")


def test_layout_refuses_an_array_that_fails_its_check(tmp_path, monkeypatch):
    """bobtau layout runs the check on each array it draws and writes nothing when one fails."""
    monkeypatch.setattr(arrays, "mirrored", lambda n, blocks: list(range(1, n + 1)) * blocks)
    with pytest.raises(views.ViewError, match="bobtau_res_array: the drawing fails the common-centroid check"):
        views.write_views([ROOT / "designs/ring.yaml"], tmp_path / "out")
    assert not (tmp_path / "out").exists()


# the MiM x4 design through signoff's drc and lvs (design review R4 and V2)

def test_the_mim_x4_design_passes_drc_and_lvs():
    """Stage 2's units at twice the side grow the rows, and every island must stay off the bottom
    plate. The design alone is laid out into a folder of its own and judged through
    signoff/design.toml, which holds the ring and its two arrays."""
    folder = ROOT / "build/test_arrays_mim_x4"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    data = yaml.safe_load((ROOT / "designs/ring.yaml").read_text())
    mim = data["stages"][1]["mim"]
    data["stages"][1]["mim"] = dict(mim, w_um=2 * mim["w_um"], l_um=2 * mim["l_um"])
    (folder / "ring.yaml").write_text(yaml.safe_dump(data, sort_keys=False))
    relative = folder.relative_to(ROOT)
    subprocess.run([str(ROOT / ".venv/bin/bobtau"), "layout", str(relative / "ring.yaml"), "-o", str(relative)],
                   cwd=ROOT, check=True, capture_output=True)
    run = subprocess.run(["signoff", "run", "signoff/design.toml", "-D", f"build={relative}", "--only", "drc,lvs",
                          "--out", str(relative / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    report = json.loads((folder / "signoff/report.json").read_text())
    for check in ("drc", "lvs"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        assert items["bobtau_mim_array"] == items["bobtau_ring"] == "pass", (check, items)
        assert report["checks"][check]["status"] == "pass", check


@pytest.mark.parametrize("offset, found", [(5, False), (-5, False), (6, True), (-6, True)])
def test_a_centroid_within_one_grid_step_of_the_centre_holds(offset, found):
    """Stage 2's two boxes straddle the centre, shifted by offset nm; one grid step is 5 nm."""
    frame = [db.Box(0, 0, 1000, 1000), db.Box(9000, 9000, 10000, 10000)]
    stage = [db.Box(4000 + offset, 4000, 4500 + offset, 4500), db.Box(5500 + offset, 5500, 6000 + offset, 6000)]
    findings = []
    checks._centroids({1: frame, 2: stage}, frame + stage, findings)
    assert bool(findings) == found and all(finding.startswith("stage 2:") for finding in findings)
