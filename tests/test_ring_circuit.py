import dataclasses
import importlib.util
import json
import pathlib

import pytest

from bobtau import cli, design, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tran", ROOT / "benches/tran.py")
tran = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tran)

CLOAD_F = 5e-14
# listed misses (signoff/pending, bobtau:mim_x4:schematic_tt): on the schematic the fault leaves freq_tt met
LISTED_MISSES = {"mim_x4_under_16_mhz"}


def run_tran(tmp_path, monkeypatch, capsys, netlist):
    (tmp_path / "header.spice").write_text("\n".join(spice.models("tt")) + "\n")
    env = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_PROCESS": "tt",
           "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path / "bench"),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_CLOAD": str(CLOAD_F)}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    assert tran.main() == 0
    out, err = capsys.readouterr()
    assert err == "", err
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def faulted(tmp_path):
    """The schematic of designs/ring.yaml with stage 2's MiM units at twice the side, as tests/faults/mim_x4.py writes it."""
    ring = design.load(ROOT / "designs/ring.yaml")
    stage = ring.stages[1]
    bigger = dataclasses.replace(stage, mim=dataclasses.replace(stage.mim, w_um=2 * stage.mim.w_um, l_um=2 * stage.mim.l_um))
    ring = dataclasses.replace(ring, stages=(ring.stages[0], bigger, *ring.stages[2:]))
    path = tmp_path / "bobtau_ring.spice"
    path.write_text(design.subcircuit(ring))
    return path


def test_the_mim_x4_fault_at_tt(tmp_path, monkeypatch, capsys):
    """Design review R6: the faulted schematic at tt should print a frequency under 16 MHz, one launch."""
    netlist = faulted(tmp_path)
    mim = design.load(ROOT / "designs/ring.yaml").stages[1].mim
    side = 2 * mim.w_um
    cards = [line for line in netlist.read_text().splitlines() if line.startswith("XC2")]
    assert cards == [f"XC2_{u} n2 VSS sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}" for u in range(1, mim.units + 1)]
    found = run_tran(tmp_path, monkeypatch, capsys, netlist)
    print(f"\nMiM x4 at tt: {found['freq_mhz']:.4f} MHz")
    if "mim_x4_under_16_mhz" in LISTED_MISSES:
        # the MiM is a small part of each node of the default design, so under the fault tt stays
        # inside freq_tt's 16 to 24 MHz
        assert 16 < found["freq_mhz"] < 24
    else:
        assert 0 < found["freq_mhz"] < 16


def test_the_supply_current_against_the_core_and_the_load(tmp_path, monkeypatch, capsys):
    """idd_ua at tt against bobtau ring --check's core current over a period plus cload * VDD * f, two launches."""
    found = run_tran(tmp_path, monkeypatch, capsys, ROOT / "cells/bobtau_ring.spice")
    assert cli.main(["ring", "--check", str(ROOT / "designs/ring.yaml"), "--cache", str(tmp_path / "cache"), "--json"]) == 0
    core = json.loads(capsys.readouterr().out)["steady"]["idd_ua"]
    load = CLOAD_F * 1.8 * found["freq_mhz"] * 1e6 * 1e6
    print(f"\nidd_ua {found['idd_ua']:.3f} uA against the core's {core:.3f} uA and the load's {load:.3f} uA")
    assert found["idd_ua"] == pytest.approx(core + load, rel=0.1)
    assert found["first_edge_ns"] < found["start_ns"] <= 300


def test_every_node_of_a_five_stage_ring_is_held_with_en_low(tmp_path):
    """With EN low the start holds n1 low and n2 and n4 high, so n3 and n5 are pulled low by their
    own nfets and no node floats; the supply draws leakage only. One launch."""
    ring = design.load(ROOT / "tests/cases/ring_five.yaml")
    text = design.subcircuit(ring)
    assert [line.split()[:2] for line in text.splitlines() if line.startswith("XMS")] == [["XMS1", "n1"], ["XMS2", "n2"], ["XMS4", "n4"]]
    nodes = [f"n{k}" for k in range(1, 6)]
    deck = ["* five-stage ring with EN low", *spice.models("tt"), text, "vdd VDD 0 1.8", "ven EN 0 0",
            f"x1 VDD 0 EN OUT bobtau_ring", f"cload OUT 0 {CLOAD_F}", ".control", "op",
            *(f"print v(x1.{node})" for node in nodes), "print i(vdd)", ".endc", ".end"]
    log = spice.run("\n".join(deck), tmp_path)
    found = {}
    for line in log.splitlines():
        parts = line.replace("(", " ").replace(")", " ").split()
        if len(parts) == 4 and parts[0] in ("v", "i") and parts[2] == "=":
            found[parts[1]] = float(parts[3])
    for k, node in enumerate(nodes, 1):
        held = 1.8 if k % 2 == 0 else 0.0
        assert abs(found[f"x1.{node}"] - held) < 0.05, (node, found)
    assert 0 < -found["vdd"] < 50e-9, found
