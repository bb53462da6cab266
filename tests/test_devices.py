import klayout.db as db
import pytest

from bobtau.layout import devices, layers

SIZES = [(0.42, 0.15, 1), (1.0, 0.5, 1), (2.0, 0.5, 2), (3.0, 0.15, 3), (5.0, 1.0, 4)]


def gates(size):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    terminals = devices.nfet_in_guard_ring(cell, devices.NfetSize(*size))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF)))
    return list((poly & diff).each()), terminals


# signoff's lvs merges parallel fingers before it compares W and L, so these counts stand in
# for the finger check (bobtau:lvs:nf on the pending list)
@pytest.mark.parametrize("size", SIZES, ids=[f"w{w}_l{l}_nf{nf}" for w, l, nf in SIZES])
def test_fingers_are_drawn_as_asked(size):
    w_um, l_um, nf = size
    found, terminals = gates(size)
    assert len(found) == nf
    for gate in found:
        box = gate.bbox()
        assert gate.is_box()
        assert box.width() == round(l_um * 1000)  # gate length runs along x
        assert box.height() == round(w_um / nf * 1000)
    assert set(terminals.shapes) == {"D", "G", "S"}


def test_one_finger_more_is_another_device():
    """The count itself is compared, not only the total width."""
    two, _ = gates((2.0, 0.5, 2))
    one, _ = gates((2.0, 0.5, 1))
    assert len(two) != len(one) and sum(g.area() for g in two) == sum(g.area() for g in one)


@pytest.mark.parametrize("size, says", [
    ((0.415, 0.5, 1), "below the kit's 0.42 um"),
    ((1.0, 0.145, 1), "below the kit's 0.15 um"),
    ((1.0, 0.5, 0), "whole number of fingers"),
    ((1.0, 0.5, 1.5), "whole number of fingers"),
    ((1.0, 0.151, 1), "not on the 5 nm grid"),
])
def test_sizes_the_kit_does_not_offer_are_refused(size, says):
    with pytest.raises(ValueError, match=says):
        devices.NfetSize(*size).check()
