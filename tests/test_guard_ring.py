import klayout.db as db
import pytest

from bobtau import design
from bobtau.layout import cells, checks, devices, layers


def drawn():
    layout = cells.draw(design.load("designs/nfet_gr.yaml"))
    return layout, layout.top_cell()


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def replace(cell, layer, new):
    index = cell.layout().layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(new)


def ring_hole(cell):
    tap = next(region(cell, layers.TAP).merged().each())
    return next(checks._holes(tap)).bbox()


def written(tmp_path, layout, name="cell.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_drawn_cell_passes(tmp_path):
    layout, _ = drawn()
    assert checks.check(written(tmp_path, layout), "S") == []


def test_every_default_design_passes(tmp_path):
    """The check runs on each cell that make views draws from designs/."""
    import pathlib
    for path in sorted(pathlib.Path("designs").glob("*.yaml")):
        one = design.load(path)
        if one.kind.endswith("_gr"):
            layout = cells.draw(one)
            assert checks.check(written(tmp_path, layout, f"{one.cell}.gds"), one.ports[-1]) == [], path


@pytest.mark.parametrize("gap_nm", [5, 500])
def test_ring_with_a_gap_fails(tmp_path, gap_nm):
    """Just past the limit: a cut of one grid step (5 nm) opens the loop as surely as a wide one."""
    layout, cell = drawn()
    hole = ring_hole(cell)
    cut = db.Box(hole.right - 10, hole.center().y, hole.right + 2000, hole.center().y + gap_nm)
    replace(cell, layers.TAP, region(cell, layers.TAP) - db.Region(cut))
    findings = checks.check(written(tmp_path, layout), "S")
    assert len(findings) == 2 and all("no closed p-tap loop around it (the p-tap has no hole: a gap opens it)" in line for line in findings)


def test_missing_ring_fails(tmp_path):
    layout, cell = drawn()
    replace(cell, layers.TAP, db.Region())
    findings = checks.check(written(tmp_path, layout), "S")
    assert len(findings) == 2 and all("(no p-tap)" in line for line in findings)


def test_nfet_outside_the_ring_fails(tmp_path):
    layout, cell = drawn()
    left = cell.bbox().right + 2000
    devices.nfet(cell, devices.NfetSize(1.0, 0.5, 1), origin=(left, 0))
    findings = checks.check(written(tmp_path, layout), "S")
    gate_centre_um = (left + 280 + 250) / 1000  # one source column of 0.28 um, then half the 0.5 um gate
    assert findings == [f"nfet at ({gate_centre_um:.3f}, 0.500) um: no closed p-tap loop around it (the loops drawn lie elsewhere)"]


@pytest.mark.parametrize("short_nm, passes", [(0, True), (5, False)])
def test_diffusion_must_lie_wholly_in_the_loop(tmp_path, short_nm, passes):
    """Just past the limit: a loop whose hole ends 5 nm inside the diffusion's right edge does not
    guard it, though the gates lie inside; one whose hole ends at that edge does."""
    layout, cell = drawn()
    diff = region(cell, layers.DIFF).bbox()
    hole = ring_hole(cell)
    inner = db.Box(hole.left, hole.bottom, diff.right - short_nm, hole.top)
    frame = db.Region(inner.enlarged(410, 410)) - db.Region(inner)
    replace(cell, layers.TAP, frame)
    replace(cell, layers.PSDM, frame.sized(125))
    findings = checks.check(written(tmp_path, layout), "S")
    if passes:
        assert findings == []
    else:
        assert len(findings) == 2 and all("its diffusion reaches out of the loop" in line for line in findings)


def test_ring_on_another_net_fails(tmp_path):
    layout, cell = drawn()
    findings = checks.check(written(tmp_path, layout), "D")
    assert findings == [f"nfet at ({x:.3f}, 0.500) um: its guard ring is on S, not on D" for x in (0.530, 1.310)]


def cut_source_tie(cell):
    """Remove the li stub that ties the source bar to the ring (it crosses the hole's lowest 0.1 um)."""
    hole = ring_hole(cell)
    band = db.Box(hole.left, hole.bottom + 10, hole.right, hole.bottom + 100)
    replace(cell, layers.LI, region(cell, layers.LI) - db.Region(band))
    return hole


def test_ring_not_tied_to_the_source_fails(tmp_path):
    layout, cell = drawn()
    cut_source_tie(cell)
    findings = checks.check(written(tmp_path, layout), "S")
    assert len(findings) == 2 and all("not on S" in line for line in findings)


def test_ring_labelled_like_the_source_but_apart_fails(tmp_path):
    """Two pieces that carry the same name are not one net: the ring must be wired to the source."""
    layout, cell = drawn()
    hole = cut_source_tie(cell)
    on_ring_li = db.Point(hole.left - 205, hole.center().y)  # the middle of the ring's li, over its contacts
    cell.shapes(layout.layer(*layers.LI_LABEL)).insert(db.Text("S", db.Trans(on_ring_li)))
    findings = checks.check(written(tmp_path, layout), "S")
    assert len(findings) == 2 and all("neither its source nor its drain is connected" in line for line in findings)


def test_missing_file_cannot_be_checked(tmp_path):
    with pytest.raises(checks.GuardRingError, match="no such GDS file"):
        checks.check(tmp_path / "none.gds", "S")


def test_garbled_file_cannot_be_checked(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    with pytest.raises(checks.GuardRingError, match="not a readable GDS file"):
        checks.check(path, "S")


def test_a_cell_without_nfet_cannot_be_checked(tmp_path):
    layout, cell = drawn()
    replace(cell, layers.POLY, db.Region())
    with pytest.raises(checks.GuardRingError, match="holds no nfet"):
        checks.check(written(tmp_path, layout), "S")


def test_wrong_cell_name_cannot_be_checked(tmp_path):
    layout, _ = drawn()
    with pytest.raises(checks.GuardRingError, match="no cell nokit"):
        checks.check(written(tmp_path, layout), "S", "nokit")


def test_command_line_exit_codes(tmp_path):
    layout, cell = drawn()
    good = written(tmp_path, layout, "good.gds")
    assert checks.main([str(good), "S"]) == 0
    replace(cell, layers.TAP, db.Region())
    assert checks.main([str(written(tmp_path, layout, "bad.gds")), "S"]) == 1
    assert checks.main([str(tmp_path / "none.gds"), "S"]) == 2
    assert checks.main([]) == 2
