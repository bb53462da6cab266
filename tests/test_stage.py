import klayout.db as db
import pytest

from bobtau import design, views
from bobtau.layout import cells, checks, devices, layers
from bobtau.layout.rules import nm, um

KEPT = []


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    views.write_views(["designs/cs_stage.yaml"], folder)
    layout = db.Layout()
    layout.read(str(folder / "gds/bobtau_cs_stage.gds"))
    KEPT.append(layout)
    return folder / "gds/bobtau_cs_stage.gds", layout.cell("bobtau_cs_stage")


def test_stage_nfet_is_guarded_on_vss(stage):
    gds, _ = stage
    assert checks.check(str(gds), "VSS") == []


def test_stage_ports_are_labelled_once_each_on_met1(stage):
    _, cell = stage
    texts = [shape.text.string for shape in cell.shapes(cell.layout().layer(*layers.MET1_LABEL)).each() if shape.is_text()]
    assert sorted(texts) == ["IN", "OUT", "VDD", "VSS"]
    for layer in (layers.LI_LABEL, layers.MET2_LABEL, layers.MET3_LABEL, layers.MET4_LABEL):
        assert not list(cell.shapes(cell.layout().layer(*layer)).each())


def test_stage_schematic_holds_the_three_devices():
    text = design.subcircuit(design.load("designs/cs_stage.yaml"))
    assert ".subckt bobtau_cs_stage IN OUT VDD VSS" in text
    assert "XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1" in text
    assert "XR1 VDD OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.5" in text
    assert "XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11" in text


def test_stage_via1_cuts_are_the_routers(stage):
    """The primitives draw no via1, so each via1 of the stage is one the router drew at a turn."""
    _, cell = stage
    vias = [polygon.bbox() for polygon in region(cell, layers.VIA).each()]
    assert vias and all(box.width() == box.height() == nm("via.1a") for box in vias)
    assert (region(cell, layers.VIA).sized(nm("via.5a")) - region(cell, layers.MET1)).is_empty()
    assert (region(cell, layers.VIA).sized(nm("m2.5")) - region(cell, layers.MET2)).is_empty()


@pytest.mark.parametrize("cut", [layers.VIA, layers.VIA2, layers.VIA3], ids=["via1", "via2", "via3"])
def test_via_stacks_meet_their_rules(cut):
    layout = db.Layout()
    layout.dbu = 0.001
    KEPT.append(layout)
    cell = layout.create_cell("t")
    pads = devices.via(cell, cut, (1000, 1000))
    side, *_ = devices.via_pads(cut)
    size_rule, lower, lower_rules, upper, upper_rules, areas = devices.VIAS[cut]
    cuts = region(cell, cut)
    assert cuts.count() == 1 and cuts.bbox().width() == cuts.bbox().height() == nm(size_rule) == side
    # pads worked out apart from the table: cut plus twice the largest enclosure, grown to the least area
    assert (side, pads[lower].width(), pads[upper].width()) == {layers.VIA: (150, 320, 320), layers.VIA2: (200, 370, 490),
                                                                 layers.VIA3: (200, 490, 490)}[cut]
    for metal, rules, area in ((lower, lower_rules, areas[0]), (upper, upper_rules, areas[1])):
        enclosure = max(nm(rule) for rule in rules)
        assert (cuts.sized(enclosure) - region(cell, metal)).is_empty()
        assert region(cell, metal).area() >= um(area) * 1e6
        assert pads[metal] == region(cell, metal).bbox()


def test_a_via_off_the_grid_is_refused():
    layout = db.Layout()
    KEPT.append(layout)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        devices.via(layout.create_cell("t"), layers.VIA2, (1002, 1000))


def test_mim_top_plate_comes_down_to_met2_clear_of_the_bottom_plate():
    layout = db.Layout()
    layout.dbu = 0.001
    KEPT.append(layout)
    cell = layout.create_cell("t")
    terminals = devices.mim(cell, devices.MimSize(11.0, 11.0))
    capm, met3 = region(cell, layers.CAPM), region(cell, layers.MET3)
    plate = met3.interacting(capm)
    island = met3.not_interacting(capm)
    assert island.count() == 1
    # capm.2b from the bottom plate region (capm grown by 0.14 um) and capm.11 from capm itself
    assert island.separation_check(capm.sized(nm("capm.3")), nm("capm.2b")).is_empty()
    assert not island.separation_check(capm.sized(nm("capm.3")), nm("capm.2b") + 5).is_empty()
    assert island.separation_check(capm, nm("capm.11")).is_empty()
    # the island carries one via3 under the top plate's met4 and one via2 over the TOP pad
    top_pad = terminals.first("TOP", layers.MET2)
    assert region(cell, layers.VIA3).interacting(island).count() == 1
    assert region(cell, layers.VIA2).interacting(island).interacting(db.Region(top_pad)).count() == 1
    assert (region(cell, layers.VIA3).interacting(island) - region(cell, layers.MET4)).is_empty()
    assert not region(cell, layers.MET2).interacting(db.Region(top_pad)).interacting(region(cell, layers.MET2).interacting(db.Region(terminals.first("BOT", layers.MET2)))).count()
    assert plate.count() == 1
