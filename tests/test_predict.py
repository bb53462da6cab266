import importlib.util
import pathlib
import sys

import pytest

from bobtau import design

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("predict", ROOT / "benches/predict.py")
predict = importlib.util.module_from_spec(spec)
spec.loader.exec_module(predict)

LOG = "predict: something ngspice said\nf_pred_mhz = 18.32\nf_sim_mhz = 18.207\nerr_pct = 0.61871\n"


@pytest.mark.parametrize("parts, name", [(("tt", "typ", "typ"), "tt"), (("ss", "low", "high"), "ss_rlow_chigh"),
                                         (("ff", "high", "low"), "ff_rhigh_clow"), (("sf", "typ", "typ"), "sf")])
def test_each_corner_of_the_specification_has_bobtaus_name(parts, name):
    assert predict.corner_name(*parts) == name


@pytest.mark.parametrize("parts", [("ss", "typ", "typ"), ("nokit", "low", "low"), ("ff", "low", "")])
def test_a_corner_without_a_name_fails(parts):
    with pytest.raises(predict.BenchError, match="has no"):
        predict.corner_name(*parts)


def test_the_error_is_against_the_extracted_transient():
    assert predict.error_pct(18.32, 18.207) == pytest.approx(100 * 0.113 / 18.207)
    assert predict.error_pct(18.207, 18.32) == pytest.approx(100 * 0.113 / 18.32)


@pytest.mark.parametrize("predicted, simulated", [(0.0, 18.2), (18.2, 0.0), (float("nan"), 18.2), (18.2, float("inf")), (-1.0, 18.2)])
def test_an_error_of_no_frequency_fails(predicted, simulated):
    with pytest.raises(predict.BenchError, match="both must be frequencies above zero"):
        predict.error_pct(predicted, simulated)


def test_the_figures_are_read_from_a_run(tmp_path):
    rows, _ = predict.summary(runs(tmp_path, {"tt": LOG}))
    assert rows == {"tt": {"f_pred_mhz": 18.32, "f_sim_mhz": 18.207, "err_pct": 0.61871}}


@pytest.mark.parametrize("log, says", [
    (LOG.replace("err_pct = 0.61871\n", ""), "0 lines err_pct = number, not one"),
    (LOG + "err_pct = 0.7\n", "2 lines err_pct = number, not one"),
    (LOG.replace("18.207", "18.2O7"), "f_sim_mhz = '18.2O7' is not a number"),
    (LOG.replace("0.61871", "nan"), "err_pct = 'nan' is not a number"),
    ("", "0 lines f_pred_mhz = number, not one"),
    (None, "command.log: no such file"),
], ids=["missing", "doubled", "garbled", "nan", "empty", "no_log"])
def test_a_missing_or_garbled_figure_fails(tmp_path, log, says):
    with pytest.raises(predict.BenchError, match=says) as failure:
        predict.summary(runs(tmp_path, {"tt": LOG, "fs": log}))
    assert "fs/command.log" in str(failure.value)


@pytest.mark.parametrize("errors", [{"tt": 0.6, "fs": 0.75}, {"fs": 0.75, "tt": 0.6}])
def test_the_greatest_error_is_taken_in_either_order(errors):
    assert predict.worst(errors) == ("fs", 0.75)


def test_no_error_is_no_pass():
    with pytest.raises(predict.BenchError, match="no corner's error to judge"):
        predict.worst({})


def runs(tmp_path, logs):
    """A spec/predict folder of a corner folder each, with its command.log where the text is not None."""
    for corner, log in logs.items():
        (tmp_path / corner).mkdir()
        if log is not None:
            (tmp_path / corner / "command.log").write_text(log)
    return tmp_path


def test_the_summary_gives_each_corner_and_the_greatest(tmp_path):
    folder = runs(tmp_path, {"tt": LOG, "fs": LOG.replace("0.61871", "0.74557")})
    rows, worst = predict.summary(folder)
    assert sorted(rows) == ["fs", "tt"] and worst == ("fs", 0.74557)


@pytest.mark.parametrize("logs, says", [({}, "no predict runs"), ({"tt": LOG, "fs": LOG.replace("err_pct", "error")}, "fs/command.log: 0 lines err_pct")],
                         ids=["none", "garbled"])
def test_a_summary_of_a_missing_or_garbled_run_fails(tmp_path, logs, says):
    with pytest.raises(predict.BenchError, match=says):
        predict.summary(runs(tmp_path, logs))


def test_the_design_as_drawn_takes_the_netlists_wiring_apart_from_its_couplings():
    """tests/cases/wiring_ring.spice: n1 5.5 fF to ground and 2 fF to n2, n2 5 fF, n3 6.7 fF."""
    loaded = design.load(ROOT / "designs/ring.yaml")
    drawn = predict.as_drawn(loaded, (ROOT / "tests/cases/wiring_ring.spice").read_text(), "wiring_ring.spice")
    assert [stage.wiring_ff for stage in drawn.stages] == pytest.approx([5.5, 5.0, 6.7])
    assert drawn.couplings_ff == (((0, 1), pytest.approx(2.0)), ((0, 2), 0.0), ((1, 2), 0.0))
    assert [stage.mim for stage in drawn.stages] == [stage.mim for stage in loaded.stages]
    assert drawn.periphery == loaded.periphery


def test_the_bench_refuses_a_run_without_its_design_file(capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["predict.py"])
    assert predict.main() == 1
    assert capsys.readouterr().err == "predict: give the ring's design file, as designs/ring.yaml\n"


def test_a_summary_of_no_folder_fails(tmp_path):
    with pytest.raises(predict.BenchError, match="absent: no predict runs"):
        predict.summary(tmp_path / "absent")
