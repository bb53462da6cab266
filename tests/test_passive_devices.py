import klayout.db as db
import pytest

from bobtau.layout import devices, layers
from bobtau.layout.rules import RES_XHIGH_PO_LICONS, RES_XHIGH_PO_WIDTHS_UM

RES_SIZES = [(w, l) for w in RES_XHIGH_PO_WIDTHS_UM for l in (0.51, 10.5)] + [(0.35, 50.0)]
MIM_SIZES = [(11.0, 11.0), (1.0, 1.0), (8.4, 3.1), (3.1, 8.4), (1.0, 20.0), (20.0, 1.0), (30.0, 30.0)]


KEPT = []  # a klayout cell lives only as long as its layout


def drawn(draw, size):
    layout = db.Layout()
    layout.dbu = 0.001
    KEPT.append(layout)
    cell = layout.create_cell("t")
    terminals = draw(cell, size)
    return cell, terminals


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


@pytest.mark.parametrize("size", RES_SIZES, ids=[f"w{w}_l{l}" for w, l in RES_SIZES])
def test_resistor_body_and_heads_are_drawn_as_asked(size):
    w_um, l_um = size
    cell, terminals = drawn(devices.res_in_guard_ring, devices.ResSize(w_um, l_um))
    body = list(region(cell, layers.POLY_RES).each())
    assert len(body) == 1 and body[0].is_box()
    assert (body[0].bbox().width(), body[0].bbox().height()) == (round(w_um * 1000), round(l_um * 1000))
    poly = region(cell, layers.POLY)
    assert poly.count() == 1 and poly.bbox().width() == round(w_um * 1000)

    # each head holds the rpm.1g to rpm.1k count of 0.19 x 2.0 um slots, none on the body
    slots = region(cell, layers.LICON) & poly
    assert slots.count() == 2 * RES_XHIGH_PO_LICONS[w_um]
    assert all((s.bbox().width(), s.bbox().height()) == (190, 2000) for s in slots.each())
    assert (slots & region(cell, layers.POLY_RES)).is_empty()
    assert set(terminals.shapes) == {"A", "B", "SUB"}


@pytest.mark.parametrize("w_um, urpm_nm", [(0.35, 1270), (0.69, 1270), (1.41, 1810), (2.85, 3250), (5.73, 6130)])
def test_urpm_is_as_narrow_as_the_rules_allow(w_um, urpm_nm):
    """rpm.3 around the poly, widened to urpm.1a where that is more, and no wider."""
    cell, _ = drawn(devices.res_in_guard_ring, devices.ResSize(w_um, 10.5))
    urpm, poly = region(cell, layers.URPM).bbox(), region(cell, layers.POLY).bbox()
    assert urpm.width() == urpm_nm and urpm.height() == poly.height() + 400
    assert urpm.center().x == poly.center().x


def test_resistor_terminals_lie_on_either_end():
    cell, terminals = drawn(devices.res_in_guard_ring, devices.ResSize(0.35, 10.5))
    body = region(cell, layers.POLY_RES).bbox()
    assert terminals.first("A").top < body.bottom and terminals.first("B").bottom > body.top


@pytest.mark.parametrize("size, says", [
    ((0.345, 10.5), "not a width the kit offers"),
    ((0.355, 10.5), "not a width the kit offers"),
    ((0.5, 10.5), "not a width the kit offers"),
    ((0.35, 0.505), "below the kit's 0.51 um"),
    ((0.35, 10.501), "not on the 5 nm grid"),
])
def test_resistor_sizes_the_kit_does_not_offer_are_refused(size, says):
    with pytest.raises(ValueError, match=says):
        devices.ResSize(*size).check()


def test_shortest_resistor_is_drawn():
    cell, _ = drawn(devices.res_in_guard_ring, devices.ResSize(0.35, 0.51))
    assert region(cell, layers.POLY_RES).bbox().height() == 510


@pytest.mark.parametrize("size", MIM_SIZES, ids=[f"w{w}_l{l}" for w, l in MIM_SIZES])
def test_mim_plate_sides_are_the_asked_ones(size):
    """signoff's lvs holds the MiM to its area only (signoff/pending, bobtau:lvs:mim_sides); this
    test holds each side: w along x, l along y, as Magic extracts them."""
    w_um, l_um = size
    cell, terminals = drawn(devices.mim_cell, devices.MimSize(w_um, l_um))
    capm = list(region(cell, layers.CAPM).each())
    assert len(capm) == 1 and capm[0].is_box()
    assert (capm[0].bbox().width(), capm[0].bbox().height()) == (round(w_um * 1000), round(l_um * 1000))
    # every via3 lies on capm but the one that takes the top plate down to the met3 island
    via3, capm_region = region(cell, layers.VIA3), region(cell, layers.CAPM)
    assert via3.inside(capm_region).count() == via3.count() - 1 > 0
    assert via3.outside(capm_region).inside(region(cell, layers.MET3).not_interacting(capm_region)).count() == 1
    assert set(terminals.shapes) == {"TOP", "BOT"}


def test_swapped_sides_are_another_drawing():
    """Two plates of one area are told apart by their sides."""
    one, _ = drawn(devices.mim_cell, devices.MimSize(8.4, 3.1))
    other, _ = drawn(devices.mim_cell, devices.MimSize(3.1, 8.4))
    first, second = region(one, layers.CAPM).bbox(), region(other, layers.CAPM).bbox()
    assert first.area() == second.area() and first.width() != second.width()


def test_via2_keeps_capm8_from_the_plate():
    cell, _ = drawn(devices.mim_cell, devices.MimSize(11.0, 11.0))
    via2, capm = region(cell, layers.VIA2), region(cell, layers.CAPM)
    assert via2.count() > 0 and via2.separation_check(capm, 140).is_empty()
    assert not via2.separation_check(capm, 145).is_empty()


@pytest.mark.parametrize("size, says", [
    ((0.995, 11.0), "below capm.1"),
    ((11.0, 0.995), "below capm.1"),
    ((1.0, 20.005), "longer than capm.6 allows"),
    ((20.005, 1.0), "longer than capm.6 allows"),
    ((11.001, 11.0), "not on the 5 nm grid"),
])
def test_mim_sizes_outside_the_rules_are_refused(size, says):
    with pytest.raises(ValueError, match=says):
        devices.MimSize(*size).check()


@pytest.mark.parametrize("size", [(1.0, 1.0), (1.0, 20.0), (20.0, 1.0)])
def test_mim_at_the_limits_is_drawn(size):
    cell, _ = drawn(devices.mim_cell, devices.MimSize(*size))
    capm = region(cell, layers.CAPM).bbox()
    assert (capm.width(), capm.height()) == (round(size[0] * 1000), round(size[1] * 1000))
    assert region(cell, layers.VIA3).count() > 0 and region(cell, layers.VIA2).count() > 0
