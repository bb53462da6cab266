import os
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

from bobtau.layout import devices, layers
from bobtau.views import lef

ROOT = pathlib.Path(__file__).resolve().parents[1]
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
READ = """read_lef {tech}
puts "---- cell"
read_lef {cell_lef}
set master [[ord::get_db] findMaster {cell}]
puts "size [$master getWidth] [$master getHeight]"
foreach term [$master getMTerms] {{ puts "pin [$term getName] [$term getSigType] [$term getIoType]" }}
"""


def block(boundary=db.Box(0, -15, 4000, 3000)):
    """A small block: a VDD rail with a route hanging from it, an EN pad, and li1 below."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("blk")
    devices.rect(cell, layers.MET1, db.Box(0, 2600, 4000, 3000))
    devices.rect(cell, layers.MET1, db.Box(1000, 1000, 1200, 2600))
    devices.rect(cell, layers.MET2, db.Box(0, 1000, 300, 1400))
    devices.rect(cell, layers.LI, db.Box(500, 500, 900, 800))
    devices.label(cell, layers.MET1, db.Box(0, 2600, 4000, 3000), "VDD")
    devices.label(cell, layers.MET2, db.Box(0, 1000, 300, 1400), "EN")
    devices.rect(cell, layers.PR_BOUNDARY, boundary)
    return layout, cell


def sections(text):
    pins = dict(re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text))
    obstruction = re.search(r"(?ms)^  OBS\n(.*?)^  END$", text)[1]
    return pins, obstruction


def test_abstract_of_a_small_block():
    _, cell = block()
    text = lef.abstract(cell, ["VDD", "EN"], "designs/blk.yaml")
    assert text.splitlines()[0] == "# blk: abstract written by `bobtau layout` from designs/blk.yaml; do not edit, regenerate"
    assert "  CLASS BLOCK ;" in text
    assert "  ORIGIN 0.000 0.015 ;" in text and "  SIZE 4.000 BY 3.015 ;" in text
    pins, obstruction = sections(text)
    assert list(pins) == ["VDD", "EN"]
    assert "DIRECTION INOUT ;" in pins["VDD"] and "USE POWER ;" in pins["VDD"]
    assert "DIRECTION INPUT ;" in pins["EN"] and "USE SIGNAL ;" in pins["EN"]
    assert "LAYER met1 ;\n        RECT 0.000 2.600 4.000 3.000 ;" in pins["VDD"]
    assert "LAYER met2 ;\n        RECT 0.000 1.000 0.300 1.400 ;" in pins["EN"]
    # the route below the rail is obstruction, the rail itself and the pad are pins
    assert obstruction.split("\n") == ["    LAYER li1 ;", "      RECT 0.500 0.500 0.900 0.800 ;",
                                       "    LAYER met1 ;", "      RECT 1.000 1.000 1.200 2.600 ;", ""]


def test_mim_top_plate_is_obstruction_on_met4():
    _, cell = block()
    devices.rect(cell, layers.CAPM, db.Box(2000, 500, 3000, 1500))
    devices.rect(cell, layers.MET4, db.Box(2100, 600, 2900, 1400))
    _, obstruction = sections(lef.abstract(cell, ["VDD", "EN"], "designs/blk.yaml"))
    assert "    LAYER met4 ;\n      RECT 2.000 0.500 3.000 1.500 ;" in obstruction


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.shapes(cell.layout().layer(*layers.MET1_LABEL)).insert(db.Text("OUT", db.Trans(100, 2700))),
     "label OUT on met1 is no port of VDD EN"),
    (lambda cell: cell.shapes(cell.layout().layer(*layers.MET2_LABEL)).insert(db.Text("EN", db.Trans(3000, 100))),
     "label EN on met2 has no pin shape under it"),
    (lambda cell: devices.rect(cell, layers.PR_BOUNDARY, db.Box(0, 0, 10, 10)), "2 boundary boxes"),
    (lambda cell: cell.shapes(cell.layout().layer(*layers.MET2)).insert(db.Polygon([db.Point(1000, 0), db.Point(2000, 0), db.Point(1000, 500)])),
     "met2 holds a shape that is not Manhattan"),
])
def test_abstract_refuses_a_drawing_it_cannot_describe(change, message):
    _, cell = block()
    change(cell)
    with pytest.raises(lef.LefError, match=message):
        lef.abstract(cell, ["VDD", "EN"], "designs/blk.yaml")


def test_abstract_refuses_a_port_without_a_label():
    _, cell = block()
    with pytest.raises(lef.LefError, match="port OUT has no labelled pin shape"):
        lef.abstract(cell, ["VDD", "EN", "OUT"], "designs/blk.yaml")


def boundary_nm(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    box = lef.boundary(layout.cell(cell))
    return round(box.width() * layout.dbu * 1000), round(box.height() * layout.dbu * 1000)


@pytest.mark.parametrize("cell, design, ports", [
    ("bobtau_ring", "designs/ring.yaml", [("VDD", "POWER", "INOUT"), ("VSS", "GROUND", "INOUT"), ("EN", "SIGNAL", "INPUT"),
                                          ("OUT", "SIGNAL", "OUTPUT")]),
    ("bobtau_cs_stage", "designs/cs_stage.yaml", [("IN", "SIGNAL", "INPUT"), ("OUT", "SIGNAL", "OUTPUT"), ("VDD", "POWER", "INOUT"),
                                                  ("VSS", "GROUND", "INOUT")]),
])
def test_openroad_reads_the_committed_abstract_beside_the_kit_technology(cell, design, ports, tmp_path):
    from bobtau import views

    drawn = views.build([design])
    gds = tmp_path / f"{cell}.gds"
    gds.write_bytes(drawn[pathlib.Path("gds") / f"{cell}.gds"])

    script = tmp_path / "read.tcl"
    script.write_text(READ.format(tech=pathlib.Path(os.environ["PDK_ROOT"], TECH_LEF), cell_lef=ROOT / "lef" / f"{cell}.lef", cell=cell))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = done.stdout + done.stderr
    after = printed.split("---- cell", 1)[1]
    assert not re.search(r"\[(WARNING|ERROR)", after), after
    assert "created 1 library cells" in after
    found = [tuple(line.split()[1:]) for line in after.splitlines() if line.startswith("pin ")]
    assert found == ports
    size = re.search(r"^size (\d+) (\d+)$", after, re.M)
    assert size, after
    assert (int(size[1]), int(size[2])) == boundary_nm(gds, cell)
