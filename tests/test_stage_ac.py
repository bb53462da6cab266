import importlib.util
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from bobtau import design, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stage_ac", ROOT / "benches/stage_ac.py")
stage_ac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_ac)

CASES = ROOT / "tests/cases"
WRONG = ("miller", "dominant", "flipped_cgd", "no_gds")
# wrong models that the printed figures can't tell from the exact one at tt
LISTED_MISSES = {"no_gds"}


@pytest.fixture(scope="module")
def record():
    data = json.loads((CASES / "stage_ac_tt.json").read_text())
    for key in ("h_bare", "h_ring"):
        data[key] = [complex(*pair) for pair in data[key]]
    return data


def test_exact_model_holds_every_figure(record):
    found = stage_ac.figures(record)
    print("\n" + "\n".join(f"{name} = {value:.6g}" for name, value in found.items()))
    assert all(found[name] < 10 for name in found if name.endswith("err_pct"))
    assert found["p1_err_pct"] < 1


@pytest.mark.parametrize("model", WRONG)
def test_a_wrong_model_misses_a_printed_figure(record, model):
    """Design review T3: with the bare gate, p1 alone passes every one of these within 10 %."""
    found = stage_ac.figures(record, model)
    errors = {name: value for name, value in found.items() if name.endswith("err_pct")}
    print(f"\n{model}: " + ", ".join(f"{name} {value:.2f} %" for name, value in errors.items()))
    if model in LISTED_MISSES:
        # a listed miss (signoff/pending, bobtau:stage_ac:no_gds): this model passes every figure
        assert max(errors.values()) < 10
    else:
        assert max(errors.values()) > 10


def test_fitted_p1_against_a_hand_calculation(record):
    """1/(2 pi R_eff C_out) at the operating point, R_eff = R || 1/gds, C_out all that OUT sees."""
    point, coupling = record["op"], record["parts"]["coupling"]
    r_eff = 1 / (1 / record["r_load"] + point["gds"])
    c_out = record["c_mim"] + coupling["OUT-VSS"] + coupling["OUT-VDD"] + coupling["IN-OUT"] + point["cdb"] + point["cgd"]
    hand = 1 / (2 * math.pi * r_eff * c_out)
    fitted = stage_ac.figures(record)["p1_fit_mhz"] * 1e6
    print(f"\nhand p1 {hand / 1e6:.4f} MHz (R_eff {r_eff:.1f} ohm, C_out {c_out * 1e15:.2f} fF), fitted {fitted / 1e6:.4f} MHz")
    assert fitted == pytest.approx(hand, rel=0.03)


def test_stage_parts_of_a_two_finger_stage():
    parts = stage_ac.stage_parts((CASES / "stage_two_fingers.spice").read_text())
    # the drain is the side on OUT, whichever terminal Magic wrote it on
    assert parts["nfet"] == {"w": 2.0, "l": 0.5, "nf": 2, "ad": 0.28, "as_": 0.56, "pd": 2.56, "ps": 5.12}
    assert parts["res"] == {"w": 0.35, "l": 10.5} and parts["mim"] == {"w": 11.0, "l": 11.0}
    assert parts["coupling"]["IN-OUT"] == pytest.approx(2.2692e-16) and parts["coupling"]["OUT-VSS"] == pytest.approx(1.73193e-14)


def test_stage_parts_of_a_two_finger_schematic(tmp_path):
    """The schematic that bobtau layout writes for two fingers: one card with W the total and nf=2, handed to bobtau op as such."""
    path = tmp_path / "two_fingers.yaml"
    path.write_text((ROOT / "designs/cs_stage.yaml").read_text().replace("nfet: {w_um: 1, l_um: 0.5, nf: 1}", "nfet: {w_um: 2, l_um: 0.5, nf: 2}"))
    netlist = design.subcircuit(design.load(path))
    assert "W=2 L=0.5 nf=2" in netlist
    parts = stage_ac.stage_parts(netlist)
    assert parts["nfet"] == {"w": 2.0, "l": 0.5, "nf": 2, "ad": 0.0, "as_": 0.0, "pd": 0.0, "ps": 0.0}
    assert parts["coupling"] == {}
    request = stage_ac.op_request(parts, "tt", {"vout_op": 0.86, "id_op": 1.2e-5}, 1.8)
    assert (request.w, request.l, request.nf, request.vds, request.id) == (2.0, 0.5, 2, 0.86, 1.2e-5)


def test_the_bench_on_the_stage_schematic(tmp_path, monkeypatch, capsys):
    """cells/bobtau_cs_stage.spice at tt and 27 C: no diffusion and no wiring, one launch of the bench and one of bobtau op."""
    (tmp_path / "header.spice").write_text("\n".join(spice.models("tt")) + "\n")
    env = {"SIGNOFF_NETLIST": str(ROOT / "cells/bobtau_cs_stage.spice"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
           "SIGNOFF_DIR": str(tmp_path / "bench"), "SIGNOFF_CORNER": "tt"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    launched = spice.launches
    assert stage_ac.main() == 0
    out, err = capsys.readouterr()
    assert err == "" and spice.launches - launched == 2
    found = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    print("\n" + out)
    assert sorted(found) == sorted(f"{ring}p{k}_{what}" for ring in ("", "ring_") for k in (1, 2) for what in ("fit_mhz", "model_mhz", "err_pct"))
    assert 8 < found["p1_fit_mhz"] < 10 and max(value for name, value in found.items() if name.endswith("err_pct")) < 1
    record = json.loads((tmp_path / "bench/record.json").read_text())
    assert record["parts"]["nfet"] == {"w": 1.0, "l": 0.5, "nf": 1, "ad": 0.0, "as_": 0.0, "pd": 0.0, "ps": 0.0}


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(".subckt bobtau_cs_stage", ".subckt bobtau_other"), "no subcircuit bobtau_cs_stage"),
    (lambda text: text.replace("IN OUT VDD VSS\n", "OUT IN VDD VSS\n", 1), "not IN OUT VDD VSS"),
    (lambda text: text.replace("X1 OUT VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.5\n", ""), "0 resistors"),
    (lambda text: text.replace("X2 OUT VSS", "X2 OUT IN"), "not OUT VSS"),
    (lambda text: text.replace("X3 OUT IN VSS VSS", "X3 OUT VDD VSS VSS"), "not OUT IN VSS VSS"),
    (lambda text: text.replace("Cw0 IN OUT 2.2692e-16", "Cw0 IN OUT"), "can't read the capacitor"),
    (lambda text: text.replace("X3", "R9 OUT VSS 1k\nX3"), "an unexpected line"),
    (lambda text: text.replace("l=0.5\nCw0", "l=0.15\nCw0"), "lengths"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=1 l=0.5 m=2\nX1"), "can't take 'm=2'"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=1 l=0.5 nf=1.5\nX1"), "'nf=1.5' .* is not a whole number of fingers"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=1 l=0.5 nf=0\nX1"), "'nf=0' .* is not a whole number of fingers"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=1 l=0.5 nf=1 nf=1\nX1"), "can't take 'nf=1'"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=1 l=0.5 mult=2\nX1"), "can't take 'mult=2'"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=one l=0.5\nX1"), "can't read 'w=one'"),
    (lambda text: text.replace("w=1 l=0.5\nX1", "w=1 l=0.5\n+ m=2\nX1"), "a continuation line"),
    (lambda text: text.replace("_0p35 l=10.5", "_0p50 l=10.5"), "_0p50 is not a width the kit offers"),
    (lambda text: text.replace("_0p35 l=10.5", "_0p35 w=0.35 l=10.5"), "ngspice would ignore w="),
    (lambda text: text.replace("_0p35 l=10.5", " l=10.5"), "res_xhigh_po without w="),
    (lambda text: text.replace("_0p35 l=10.5", "_0p35"), "has no l"),
    (lambda text: text.replace("X1 OUT VDD VSS", "X1 OUT VDD IN"), "not between VDD and OUT over VSS"),
    (lambda text: text.replace("X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11", "X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=11"), "has no w"),
    (lambda text: text.replace("X2 OUT VSS", "V2 OUT VSS"), "an unexpected line"),
], ids=["no_subcircuit", "ports", "no_resistor", "mim_nets", "nfet_nets", "capacitor", "stray_resistor", "two_lengths",
        "multiplier", "half_finger", "no_finger", "fingers_twice", "mult", "garbled_width", "continuation", "width_not_offered", "w_on_fixed_width",
        "generic_without_w", "resistor_without_l", "resistor_nets", "mim_without_w", "stray_source"])
def test_a_stage_the_bench_cannot_read_fails(change, says):
    with pytest.raises(stage_ac.BenchError, match=says):
        stage_ac.stage_parts(change((CASES / "stage_two_fingers.spice").read_text()))


def test_a_garbled_sweep_fails(tmp_path):
    good = np.array([[1e5, 1, 0, 1e5, 1, 0], [1e6, 1, 0, 1e6, 1, 0]])
    np.savetxt(tmp_path / "good.txt", good)
    frequency, bare, ring = stage_ac.read_sweep(tmp_path / "good.txt")
    assert list(frequency) == [1e5, 1e6] and list(ring) == [1, 1]
    for name, rows in (("columns", good[:, :4]), ("scales", np.array([[1e5, 1, 0, 2e5, 1, 0]]))):
        np.savetxt(tmp_path / f"{name}.txt", rows)
        with pytest.raises(stage_ac.BenchError, match="not two complex vectors"):
            stage_ac.read_sweep(tmp_path / f"{name}.txt")
    (tmp_path / "text.txt").write_text("frequency re im\n")
    with pytest.raises(stage_ac.BenchError, match="can't read the sweep"):
        stage_ac.read_sweep(tmp_path / "text.txt")
    with pytest.raises(stage_ac.BenchError, match="can't read the sweep"):
        stage_ac.read_sweep(tmp_path / "missing.txt")


def test_the_bench_outside_signoff_prints_nothing_and_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert stage_ac.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "not set" in err and len(err.splitlines()) == 1


LOG = "veq = 8.585340e-01\nvin_op = 8.585340e-01\nvout_op = 8.585362e-01\nid_op = 1.226457e-05\n"


@pytest.mark.parametrize("log, says", [
    (LOG.replace("vout_op = 8.585362e-01", "vout_op = 8.595350e-01"), "off equilibrium"),
    (LOG.replace("id_op = 1.226457e-05\n", ""), "of veq, vin_op, vout_op, id_op"),
    (LOG + "veq = 8.6e-01\n", "printed veq twice"),
    (LOG.replace("1.226457e-05", "nan"), "draws nan A"),
    (LOG.replace("1.226457e-05", "1.2e-05x"), "printed id_op = '1.2e-05x'"),
    ("", "printed none"),
], ids=["just_off_equilibrium", "missing", "twice", "no_current", "garbled", "empty"])
def test_a_bias_the_bench_cannot_use_fails(log, says):
    with pytest.raises(stage_ac.BenchError, match=says):
        stage_ac.read_bias(log)


def test_a_bias_just_inside_equilibrium_is_read():
    bias = stage_ac.read_bias(LOG.replace("vout_op = 8.585362e-01", "vout_op = 8.595330e-01"))
    assert bias["id_op"] == pytest.approx(1.226457e-05)


def test_a_fitted_pole_outside_the_sweep_fails(record):
    narrow = dict(record)
    keep = [k for k, f in enumerate(record["frequency_hz"]) if f <= 2e8]
    for key in ("frequency_hz", "h_bare", "h_ring"):
        narrow[key] = [record[key][k] for k in keep]
    with pytest.raises(stage_ac.BenchError, match="do not both lie in the sweep"):
        stage_ac.figures(narrow)


def test_the_bench_as_signoff_starts_it_refuses_a_missing_variable():
    """As a script from the project's root, where it imports benches/bench.py beside it."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/stage_ac.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == ("stage_ac: SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_PROCESS, SIGNOFF_RES, SIGNOFF_CAP, SIGNOFF_TEMP, SIGNOFF_VDD, "
                           "SIGNOFF_DIR not set: run it as signoff's command bench\n")
