import json
import pathlib

import pytest
import yaml

from bobtau import cli, design, wiring

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests/cases/wiring_ring.spice"
TEXT = NETLIST.read_text()
NODES = ["n1", "n2", "n3"]


def test_every_capacitor_on_a_node_counts_and_a_coupling_counts_on_both():
    found = wiring.node_wiring(TEXT, "bobtau_ring", NODES)
    assert found["n1"][0] == pytest.approx(7.5e-15) and found["n1"][1] == {"VSS": pytest.approx(5.5e-15), "n2": pytest.approx(2e-15)}
    assert found["n2"][0] == pytest.approx(7e-15) and found["n2"][1]["n1"] == pytest.approx(2e-15)
    assert found["n3"][0] == pytest.approx(6.7e-15)


@pytest.mark.parametrize("measured_ff, beyond", [(8.04 - 0.001, False), (8.04 + 0.001, True), (5.36 + 0.001, False), (5.36 - 0.001, True)])
def test_a_node_just_past_twenty_percent_either_way_is_beyond(measured_ff, beyond):
    rows = wiring.compare({"n1": (measured_ff * 1e-15, {})}, [6.7])
    assert rows[0][4] is beyond


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("Cw2 n2 VSS 4.5e-15", "Cw2 n2 VSS 4.5q"), r"line 8: can't read the value '4.5q' of Cw2"),
    (lambda text: text.replace("Cw2 n2 VSS 4.5e-15", "Cw2 n2 VSS"), r"line 8: a capacitor is NAME NODE NODE VALUE"),
    (lambda text: text.replace("Cw2 n2 VSS 4.5e-15", "Cw2 n2 VSS -4.5e-15"), r"is not a capacitance of zero or more"),
    (lambda text: text.replace("w=5 l=6\nX1", "w=5 l=6\n+ m=1\nX1"), r"line 4: can't read '\+ m=1'"),
    (lambda text: text.replace(".ends bobtau_ring", ""), r"subcircuit bobtau_ring has no .ends"),
    (lambda text: text.replace("bobtau_ring VDD", "other VDD"), r"0 subcircuits named bobtau_ring, not one"),
    (lambda text: text.replace("n3", "n4"), r"node n3 is not in subcircuit bobtau_ring"),
], ids=["garbled_value", "short_line", "negative", "continuation", "no_ends", "no_subcircuit", "missing_node"])
def test_a_netlist_that_cant_be_read_fails_in_one_line(change, says):
    with pytest.raises(wiring.WiringError, match=says) as failure:
        wiring.node_wiring(change(TEXT), "bobtau_ring", NODES)
    assert "\n" not in str(failure.value)


def ring_file(tmp_path, allowance, couplings=None):
    data = yaml.safe_load((ROOT / "designs/ring.yaml").read_text())
    for stage, figure in zip(data["stages"], allowance if isinstance(allowance, list) else [allowance] * 3):
        stage["wiring_ff"] = figure
    data.pop("couplings_ff", None)
    if couplings is not None:
        data["couplings_ff"] = couplings
    path = tmp_path / "ring.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def test_the_command_says_which_nodes_to_size_again(tmp_path, capsys):
    assert cli.main(["wiring", str(NETLIST), str(ring_file(tmp_path, 5.8))]) == 1
    out = capsys.readouterr().out
    assert ("n1, n2 differ from the file by more than 20%: size again with --wiring-ff 5.5,5,6.7 "
            "--couplings-ff n1-n2=2,n1-n3=0,n2-n3=0") in out


def test_the_command_passes_nodes_within_twenty_percent(tmp_path, capsys):
    assert cli.main(["wiring", str(NETLIST), str(ring_file(tmp_path, 7.0)), "--json"]) == 0
    found = json.loads(capsys.readouterr().out)
    assert found["beyond"] == [] and [node["extracted_ff"] for node in found["nodes"]] == pytest.approx([7.5, 7.0, 6.7])
    assert found["nodes"][0]["couplings_ff"] == {"VSS": pytest.approx(5.5), "n2": pytest.approx(2.0)}


@pytest.mark.parametrize("args, says", [
    (["wiring", "tests/cases/none.spice", "designs/ring.yaml"], "tests/cases/none.spice: no such netlist"),
    (["wiring", "tests/cases/wiring_ring.spice", "designs/mim.yaml"], "designs/mim.yaml: a mim design, not a ring file"),
])
def test_the_command_refuses_a_missing_or_wrong_file(args, says, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(args) == 2
    out, err = capsys.readouterr()
    assert out == "" and err == f"bobtau: error: {says} (kind: ring)\n" if "ring file" in says else err == f"bobtau: error: {says}\n"


def test_couplings_between_ring_nodes_are_read_apart_from_each_node():
    found = wiring.node_wiring(TEXT, "bobtau_ring", NODES)
    pairs = wiring.couplings(found, NODES)
    assert pairs == {(0, 1): pytest.approx(2e-15), (0, 2): 0.0, (1, 2): 0.0}
    apart = wiring.apart(found, pairs)
    assert [apart[node][0] for node in NODES] == pytest.approx([5.5e-15, 5e-15, 6.7e-15])
    assert apart["n2"][1] == {"VSS": pytest.approx(4.5e-15), "EN": pytest.approx(0.5e-15)}


def test_a_file_with_couplings_is_compared_without_them(tmp_path, capsys):
    path = ring_file(tmp_path, [5.5, 5.0, 6.7], {"n2-n1": 2.0})
    assert cli.main(["wiring", str(NETLIST), str(path), "--json"]) == 0
    found = json.loads(capsys.readouterr().out)
    assert found["couplings_apart"] is True and found["beyond"] == []
    assert [node["extracted_ff"] for node in found["nodes"]] == pytest.approx([5.5, 5.0, 6.7])
    assert found["ring_couplings_ff"] == {"n1-n2": pytest.approx(2.0), "n1-n3": 0.0, "n2-n3": 0.0}


@pytest.mark.parametrize("ratio, beyond", [(1.1999, False), (1.2001, True), (0.8001, False), (0.7999, True)])
def test_a_coupling_just_past_twenty_percent_either_way_is_beyond(tmp_path, capsys, ratio, beyond):
    """The netlist's n1-n2 is 2 fF; the file holds 2 / ratio, so that the netlist reads ratio - 1 off it."""
    path = ring_file(tmp_path, [5.5, 5.0, 6.7], {"n1-n2": 2.0 / ratio})
    assert cli.main(["wiring", str(NETLIST), str(path), "--json"]) == (1 if beyond else 0)
    assert json.loads(capsys.readouterr().out)["beyond"] == (["n1-n2"] if beyond else [])


def test_a_coupling_that_the_netlist_lacks_is_beyond(tmp_path, capsys):
    path = ring_file(tmp_path, [5.5, 5.0, 6.7], {"n1-n2": 2.0, "n1-n3": 0.5})
    assert cli.main(["wiring", str(NETLIST), str(path)]) == 1
    out = capsys.readouterr().out
    assert "n1-n3 differ from the file by more than 20%" in out
    assert "n1-n3  0.000 fF   0.5 fF" in out
