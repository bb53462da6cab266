import json
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

from bobtau import design
from bobtau.layout import devices, layers

ROOT = pathlib.Path(__file__).resolve().parents[1]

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


# the pfet in its n-well

def pfet_gates(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    terminals, _ = devices.pfet_row(cell, [devices.NfetSize(*size) for size in sizes])

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    pdiff = region(layers.DIFF) & region(layers.PSDM) & region(layers.NWELL)
    return list((region(layers.POLY) & pdiff).each()), terminals, region


@pytest.mark.parametrize("size", SIZES, ids=[f"w{w}_l{l}_nf{nf}" for w, l, nf in SIZES])
def test_pfet_fingers_are_drawn_as_asked(size):
    w_um, l_um, nf = size
    found, terminals, _ = pfet_gates([size])
    assert len(found) == nf
    for gate in found:
        assert gate.is_box() and gate.bbox().width() == round(l_um * 1000) and gate.bbox().height() == round(w_um / nf * 1000)
    assert set(terminals[0].shapes) == {"D", "G", "S"}


def test_a_row_of_pfets_shares_one_well_and_one_tap():
    sizes = [(4.0, 0.15, 1), (0.84, 0.15, 1), (1.26, 1.0, 1), (3.0, 0.5, 3)]
    found, terminals, region = pfet_gates(sizes)
    assert len(found) == sum(nf for _, _, nf in sizes) and len(terminals) == len(sizes)
    assert region(layers.NWELL).count() == 1 and region(layers.TAP).count() == 1 and region(layers.PSDM).count() == 1
    tap = region(layers.TAP) & region(layers.NSDM)
    assert (tap - region(layers.NWELL).sized(-round(0.18 * 1000))).is_empty()
    assert (region(layers.NSDM) & region(layers.PSDM)).is_empty()
    # every source bar reaches the tap's li
    tap_li = region(layers.LI).interacting(region(layers.LICON) & tap)
    assert tap_li.count() == 1 and all(tap_li.interacting(db.Region(one.first("S", layers.LI))).count() == 1 for one in terminals)


def test_a_row_of_the_ring_pfets_passes_drc_and_lvs():
    """The pfet sizes of designs/ring.yaml in one row, each D and G labelled, the sources and the well on S."""
    ring = design.load(ROOT / "designs/ring.yaml")
    parts = ring.periphery
    sizes = [parts["enable"]["inverter"]["pfet"], parts["enable"]["header"], parts["start"]["pull_up"],
             parts["buffer"]["first"]["pfet"], parts["buffer"]["gate"]["pfet"], parts["buffer"]["last"]["pfet"]]
    folder = ROOT / "build/test_pfet_row"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "gds").mkdir(parents=True)
    (folder / "cells").mkdir()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pfet_row")
    placed, _ = devices.pfet_row(cell, sizes)
    cards = []
    for k, (terminals, size) in enumerate(zip(placed, sizes)):
        devices.label(cell, layers.MET1, terminals.first("D"), f"D{k}")
        devices.label(cell, layers.MET1, terminals.first("G"), f"G{k}")
        cards.append(f"XM{k} D{k} G{k} S S sky130_fd_pr__pfet_01v8 W={size.w_um:g} L={size.l_um:g} nf={size.nf}")
    devices.label(cell, layers.MET1, placed[0].first("S"), "S")
    devices.rect(cell, layers.PR_BOUNDARY, cell.bbox())
    layout.write(str(folder / "gds/pfet_row.gds"))
    ports = " ".join(f"D{k} G{k}" for k in range(len(sizes))) + " S"
    (folder / "cells/pfet_row.spice").write_text("\n".join([f".subckt pfet_row {ports}", *cards, ".ends", ""]))
    relative = folder.relative_to(ROOT)
    (folder / "row.toml").write_text(f'kind = "analog"\nkit = "sky130"\nname = "pfet_row"\n[library]\ncells = ["pfet_row"]\n'
                                     f'layout = "{relative}/gds/{{cell}}.gds"\nschematic = "{relative}/cells/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "run", str(relative / "row.toml"), "--only", "drc,lvs", "--out", str(relative / "signoff")],
                                       cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    report = json.loads((folder / "signoff/report.json").read_text())
    assert report["checks"]["drc"]["status"] == "pass" and report["checks"]["lvs"]["status"] == "pass"
