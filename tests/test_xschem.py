import os
import pathlib
import re
import shutil
import subprocess

import pytest
import yaml

from bobtau import spice
from bobtau.views import symbol

ROOT = pathlib.Path(__file__).resolve().parents[1]
REFERENCE = yaml.safe_load((ROOT / "tests/cases/xschem_ring_tb.yaml").read_text())


def copy_project(folder):
    """The symbols, testbenches, xschemrc and committed netlists, as a user's checkout holds them."""
    for part in ("xschem", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def netlist(project, bench, out):
    """The deck xschem writes in batch mode for project/xschem/BENCH.sch, with an empty HOME."""
    home = out / "home"
    # xschem 3.4.7 can exit 1 without a netlist where HOME has no .xschem
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["xschem", "--rcfile", str(project / "xschem/xschemrc"), "-n", "-s", "-q", "-x", "-o", str(out),
                           "--tcl", "set undo_type memory", str(project / "xschem" / f"{bench}.sch")],
                          cwd=out, env={"PATH": os.environ["PATH"], "HOME": str(home), "PDK_ROOT": os.environ["PDK_ROOT"]},
                          capture_output=True, text=True, timeout=120)
    deck = out / f"{bench}.spice"
    assert done.returncode == 0, done.stdout + done.stderr
    assert deck.is_file(), f"xschem wrote no netlist: {done.stdout}{done.stderr}"
    return deck.read_text()


def instance(deck, cell):
    lines = [line.split() for line in deck.splitlines() if line.split() and line.split()[-1] == cell]
    assert len(lines) == 1, f"{len(lines)} instances of {cell} in the deck"
    return lines[0][1:-1]


def check_deck(deck, cell, nets, project):
    """The instance carries the nets in the cell's port order, the cell comes from its netlist, and no empty .subckt shadows it."""
    assert instance(deck, cell) == nets
    assert not re.search(rf"(?im)^\.subckt\s+{cell}\b", deck), "xschem wrote a .subckt of its own for the cell"
    includes = re.findall(r"(?im)^\.include\s+(\S+)", deck)
    assert includes == [str((project / "cells" / f"{cell}.spice").resolve())]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("user"))


def test_ring_testbench_netlists_and_runs_within_a_percent_of_tran(project, tmp_path):
    """xschem/bobtau_ring_tb.sch at tt against the figure of `signoff sim signoff/ring.toml tran --corner tt --schematic`."""
    deck = netlist(project, "bobtau_ring_tb", tmp_path)
    check_deck(deck, "bobtau_ring", ["VDD", "GND", "EN", "OUT"], project)

    log = spice.run(deck, tmp_path / "run")
    found = re.findall(r"^freq_mhz\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, "the testbench printed no freq_mhz"
    freq = float(found[0])
    assert abs(freq / REFERENCE["freq_mhz"] - 1) <= REFERENCE["tolerance"], \
        f"{freq} MHz against {REFERENCE['freq_mhz']} MHz from {REFERENCE['command']}"


def test_stage_testbench_netlists_with_the_ports_in_order(project, tmp_path):
    deck = netlist(project, "bobtau_cs_stage_tb", tmp_path)
    check_deck(deck, "bobtau_cs_stage", ["IN", "OUT", "VDD", "GND"], project)


def test_swapped_symbol_pins_fail_the_testbench_check(tmp_path):
    copy = copy_project(tmp_path / "user")
    patch = ROOT / "tests/faults/symbol_pins_swapped.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    deck = netlist(copy, "bobtau_ring_tb", tmp_path)
    with pytest.raises(AssertionError):
        check_deck(deck, "bobtau_ring", ["VDD", "GND", "EN", "OUT"], copy)
    assert instance(deck, "bobtau_ring") == ["VDD", "GND", "OUT", "EN"]


def pins(text):
    return [re.search(r"name=(\S+) dir=(\S+)}", line).groups() + tuple(float(word) for word in line.split()[2:6])
            for line in text.splitlines() if line.startswith("B 5 ")]


def test_symbol_pins_follow_the_port_order_and_sides():
    found = pins(symbol.symbol("bobtau_ring", ["VDD", "VSS", "EN", "OUT"], "designs/ring.yaml"))
    assert [(name, direction) for name, direction, *_ in found] == [("VDD", "inout"), ("VSS", "inout"), ("EN", "in"), ("OUT", "out")]
    centres = {name: ((x0 + x1) / 2, (y0 + y1) / 2) for name, _, x0, y0, x1, y1 in found}
    assert centres["VDD"][1] < -symbol.HALF_HEIGHT and centres["VSS"][1] > symbol.HALF_HEIGHT
    assert centres["EN"][0] < -symbol.HALF_WIDTH and centres["OUT"][0] > symbol.HALF_WIDTH

    stage = pins(symbol.symbol("bobtau_cs_stage", ["IN", "OUT", "VDD", "VSS"], "designs/cs_stage.yaml"))
    assert [name for name, *_ in stage] == ["IN", "OUT", "VDD", "VSS"]


def test_symbol_says_how_it_was_made_and_includes_its_netlist():
    text = symbol.symbol("bobtau_ring", ["VDD", "VSS", "EN", "OUT"], "designs/ring.yaml")
    assert text.splitlines()[1] == "* bobtau_ring: symbol written by `bobtau layout` from designs/ring.yaml; do not edit, regenerate"
    assert "type=subcircuit" in text and 'format="@name @pinlist @symname"' in text
    assert "/../cells/bobtau_ring.spice]" in text


@pytest.mark.parametrize("ports", [[], ["VDD", "VDD", "EN", "OUT"]])
def test_symbol_refuses_ports_that_are_not_one_name_each(ports):
    with pytest.raises(ValueError, match="not one name each"):
        symbol.symbol("bobtau_ring", ports, "designs/ring.yaml")
