import json
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from bobtau import design
from bobtau.layout import cells, checks, layers, ring

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT = design.load(ROOT / "designs/ring.yaml")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout = cells.draw(DEFAULT)
    path = tmp_path_factory.mktemp("ring") / "bobtau_ring.gds"
    layout.write(str(path))
    return layout, path


def test_the_ring_passes_the_guard_ring_check(drawn):
    _, path = drawn
    assert checks.check(path, "VSS", "bobtau_ring") == []


def test_the_ports_are_labelled_on_metal_at_the_edge(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    edge = top.bbox()
    found = {}
    for metal in (layers.MET1, layers.MET2):
        for shape in top.shapes(layout.layer(*layers.LABEL_OF[metal])).each():
            found[shape.text_string] = shape.text.trans.disp
    assert set(found) == {"VDD", "VSS", "EN", "OUT"}
    assert found["VDD"].y > edge.top - 1000 and found["VSS"].y < edge.bottom + 1000
    assert found["EN"].x < edge.left + 1000 and found["OUT"].x > edge.right - 1000


def test_every_device_of_the_schematic_is_placed_once():
    layout = db.Layout()
    placed = ring.ring_cell(layout.create_cell("bobtau_ring"), DEFAULT)["devices"]
    cards = [line.split()[0] for line in design.subcircuit(DEFAULT).splitlines() if line.startswith("XM")]
    assert sorted(placed) == sorted(cards)


def test_the_same_design_gives_the_same_ring():
    first, second = cells.draw(DEFAULT), cells.draw(DEFAULT)
    for layer in (layers.MET1, layers.VIA, layers.MET2):
        assert [s.box for s in first.top_cell().each_shape(first.layer(*layer))] == [s.box for s in second.top_cell().each_shape(second.layer(*layer))]


def test_a_ring_file_without_its_circuit_is_refused():
    loaded = design.load(ROOT / "tests/cases/ring_first.yaml")
    layout = db.Layout()
    with pytest.raises(ring.RingLayoutError, match="no enable, start and buffer"):
        ring.ring_cell(layout.create_cell("bobtau_ring"), loaded)


def test_an_nfet_whose_channel_leads_nowhere_near_the_ring_fails(tmp_path):
    """In a row of two, the second's source is left off the ring and joins no other nfet; the
    ring's own NAND stack passes above through its series nfet's channel."""
    from bobtau.layout import devices

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    size = devices.NfetSize(0.84, 0.15, 1)
    placed, vss = devices.nfet_row(cell, [size, size], [True, False])
    devices.label(cell, layers.MET1, vss, "VSS")
    path = tmp_path / "row.gds"
    layout.write(str(path))
    findings = checks.check(path, "VSS")
    assert len(findings) == 1 and "through a stack's series node" in findings[0]


@pytest.mark.parametrize("flip", [False, True])
def test_the_ring_is_reached_through_a_series_node_only(flip):
    """A NAND stack: VSS - x2 - b2. x2 joins only the two channels, so the upper device is tied; b2
    also reaches a gate, so a device from b2 to n1 is not, in either order of its terminals."""
    def pair(a, b):
        return (b, a) if flip else (a, b)

    channels = [pair("VSS", "x2"), pair("x2", "b2"), pair("b2", "n1")]
    tied = checks.stack_nets({"VSS"}, channels, outside={"b2", "n1"})
    assert tied == {"VSS", "x2"}
    assert checks.stack_nets({"VSS"}, channels, outside={"n1"}) == {"VSS", "x2", "b2"}


def test_the_ring_and_the_stage_route_in_the_first_pass():
    """doc/ring.md and doc/stage.md: the negotiation is not needed for either cell."""
    from bobtau.layout import route

    found = []
    original = route.route

    def watched(*args, **kwargs):
        stats = {}
        shapes = original(*args, **kwargs, stats=stats)
        found.append(stats)
        return shapes

    route.route = watched
    try:
        cells.draw(DEFAULT)
        cells.draw(design.load(ROOT / "designs/cs_stage.yaml"))
    finally:
        route.route = original
    assert [stats["passes"] for stats in found] == [1, 1] and all(stats["ripups"] == 0 for stats in found)


# rings of other stage counts

FIVE = ROOT / "tests/cases/ring_five.yaml"
SEVEN = ROOT / "tests/cases/ring_seven.yaml"


def test_the_routing_order_follows_the_stage_count():
    assert ring.net_order(3) == ("n2", "n1", "n3", "ENB", "EN", "b1", "b2", "x2", "OUT", "r1", "r2", "r3", "VSS", "VDD")
    five = ring.net_order(5)
    assert five[:5] == ("n2", "n1", "n3", "n4", "n5") and five[-7:] == ("r1", "r2", "r3", "r4", "r5", "VSS", "VDD")
    assert len(set(ring.net_order(7))) == len(ring.net_order(7)) == 7 + 6 + 7 + 2


@pytest.mark.parametrize("track, shift", [(1000, 0), (1125, 0), (995, 5), (1126, 460 - 126), (540, 0), (539, 1)])
def test_the_mim_array_moves_west_to_the_nearest_track(track, shift):
    """A pad window of [1000, 1125] nm: a track at either end needs no shift, one just past an end
    needs the least shift that brings the next track in, on the 5 nm grid."""
    def lands(moved):
        return any(1000 - moved <= track + k * 460 <= 1125 - moved for k in range(-3, 4))

    moved = ring._west_to_track(1000, 1125, track)
    assert moved == -(-shift // 5) * 5 and moved % 5 == 0 and lands(moved)
    assert moved == 0 or not lands(moved - 5)


def test_the_five_stage_ring_is_walled_in_without_the_mim_array_shift(monkeypatch):
    """The MiM array placed where its width puts it, as before the shift: the router finds no free
    access node on the array's VSS strip."""
    from bobtau.layout import route

    monkeypatch.setattr(ring, "_west_to_track", lambda low, high, x0: 0)
    with pytest.raises(route.RouteError, match=r"^net VSS: pin \d+ \(met2 at .*has no free access node"):
        cells.draw(design.load(FIVE))


@pytest.mark.parametrize("units_left, room", [(1600, True), (1595, False)])
def test_a_strip_with_no_room_for_a_pad_is_refused(units_left, room):
    """Column N1 ends at 1000 nm and the strip spans 1400 to 1500 nm: a pad centre must lie at 1300 nm
    or more (N1 + m2.2 + half a pad) and at units_left - 300 nm or less. At 1600 one centre is left,
    at 1595 none."""
    from bobtau.layout import arrays, devices

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mim")
    devices.rect(cell, layers.CAPM, db.Box(units_left, 0, units_left + 1000, 1000))
    drawn = arrays.Drawn(ports={"N1": (layers.MET2, db.Box(680, 0, 1000, 1000)), "VSS": (layers.MET2, db.Box(1400, 0, 1500, 1000))})
    if room:
        assert ring._strip_window(cell, drawn) == (1300, 1300)
    else:
        with pytest.raises(ring.RingLayoutError, match="leaves no room for a pad between 1300 and 1295 nm"):
            ring._strip_window(cell, drawn)


@pytest.mark.parametrize("path, stages", [(FIVE, 5), (SEVEN, 7)])
def test_rings_of_more_stages_are_drawn_whole(path, stages, tmp_path):
    loaded = design.load(path)
    assert len(loaded.stages) == stages
    layout = cells.draw(loaded)
    gds = tmp_path / "bobtau_ring.gds"
    layout.write(str(gds))
    assert checks.check(gds, "VSS", "bobtau_ring") == []
    scratch = db.Layout()
    placed = ring.ring_cell(scratch.create_cell("bobtau_ring"), loaded)["devices"]
    cards = [line.split()[0] for line in design.subcircuit(loaded).splitlines() if line.startswith("XM")]
    assert sorted(placed) == sorted(cards) and len(cards) == 2 * stages + 11 + (stages - 1) // 2
    labels = {shape.text_string for metal in (layers.MET1, layers.MET2)
              for shape in layout.top_cell().shapes(layout.layer(*layers.LABEL_OF[metal])).each()}
    assert labels == {"VDD", "VSS", "EN", "OUT"}


def test_a_five_stage_ring_laid_out_alone_passes_drc_lvs_and_pex():
    """`bobtau layout FILE -o DIR` and then signoff/design.toml on DIR, which holds only the ring and
    its two arrays: drc, lvs and pex pass on each of the three cells, and lef on the ring."""
    folder = ROOT / "build/test_ring_five"
    shutil.rmtree(folder, ignore_errors=True)
    relative = folder.relative_to(ROOT)
    subprocess.run([str(ROOT / ".venv/bin/bobtau"), "layout", str(FIVE.relative_to(ROOT)), "-o", str(relative)],
                   cwd=ROOT, check=True, capture_output=True)
    drawn = sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())
    cells_drawn = ["bobtau_mim_array", "bobtau_res_array", "bobtau_ring"]
    assert drawn == sorted([f"cells/{cell}.spice" for cell in cells_drawn] + [f"gds/{cell}.gds" for cell in cells_drawn]
                           + ["lef/bobtau_ring.lef", "xschem/bobtau_ring.sym"])
    run = subprocess.run(["signoff", "run", "signoff/design.toml", "-D", f"build={relative}", "--only", "drc,lvs,pex,lef",
                          "--out", str(relative / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    report = json.loads((folder / "signoff/report.json").read_text())
    for check in ("drc", "lvs", "pex"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        assert all(items[cell] == "pass" for cell in cells_drawn), (check, items)
        assert report["checks"][check]["status"] == "pass", check
    assert {item["name"]: item["status"] for item in report["checks"]["lef"]["items"]} == \
        {"bobtau_ring/cover": "pass", "bobtau_ring/pins": "pass", "bobtau_ring/size": "pass"}
