import importlib.util
import pathlib

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parents[1] / "doc/studies/decaying_ring"
spec = importlib.util.spec_from_file_location("analyse", HERE / "analyse.py")
analyse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(analyse)
VDD = analyse.VDD_V


def pulse(high_v, t_ns=np.linspace(0, 100, 10001)):
    """0 V, a trapezoid up to high_v from 20 to 30 ns, back down from 60 to 70 ns."""
    v = np.interp(t_ns, [0, 20, 30, 60, 70, 100], [0, 0, high_v, high_v, 0, 0])
    return t_ns, v


def test_full_swing_edge_is_found_at_its_half_supply_crossing():
    t, v = pulse(VDD)
    edges = analyse.full_swing_edges(t, v)
    assert [kind for _, kind in edges] == ["r", "f"]
    assert edges[0][0] == pytest.approx(25.0, abs=0.01) and edges[1][0] == pytest.approx(65.0, abs=0.01)


@pytest.mark.parametrize("fraction, count", [(0.899, 0), (0.901, 2)])
def test_an_edge_must_pass_ninety_percent_of_the_supply(fraction, count):
    """Just past the limit on each side: 89.9 % of VDD is no full-swing edge, 90.1 % is."""
    t, v = pulse(fraction * VDD)
    assert len(analyse.full_swing_edges(t, v)) == count


def test_an_edge_must_start_below_ten_percent():
    t, v = pulse(VDD)
    v = np.maximum(v, 0.101 * VDD)  # never below 10 %: the first rise is no full-swing edge
    assert [kind for _, kind in analyse.full_swing_edges(t, v)] == []


def test_node_periods_and_swing_of_a_decaying_sine():
    t = np.linspace(0, 1000, 100001)
    amplitude = 0.3 * 0.9 ** (t / 50.0)  # 20 MHz, 10 % less swing each period
    v = 1.0 + amplitude * np.sin(2 * np.pi * t / 50.0)
    periods = analyse.node_periods(t, v, 1.0)
    lengths = [end - start for start, end, _, _ in periods]
    assert lengths == pytest.approx([50.0] * len(lengths), abs=0.05)
    swings = np.array([high - low for _, _, low, high in periods])
    assert swings[1:] / swings[:-1] == pytest.approx(0.9, abs=0.01)


def test_growth_and_decay_are_told_apart_in_both_orders():
    t = np.linspace(0, 1000, 100001)
    for rate in (0.9, 1.1):
        v = 1.0 + 0.1 * rate ** (t / 50.0) * np.sin(2 * np.pi * t / 50.0)
        swings = [high - low for _, _, low, high in analyse.node_periods(t, v, 1.0)]
        assert (swings[-1] > swings[0]) == (rate > 1)


def test_missing_runs_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FileNotFoundError):
        analyse.main()


def test_garbled_operating_point_log_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "runs/op_gain").mkdir(parents=True)
    (tmp_path / "runs/op_gain/ngspice.log").write_text("design a: vstar_v = \n")
    with pytest.raises(AttributeError):
        analyse.main()


def test_garbled_wave_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "runs/op_gain").mkdir(parents=True)
    (tmp_path / "runs/op_gain/ngspice.log").write_text("".join(f"design {d}: vstar_v = 1.0\n" for d in "abc"))
    (tmp_path / "runs/lin").mkdir()
    (tmp_path / "runs/lin/wave.txt").write_text("0 1 2\nnot a number\n")
    with pytest.raises(ValueError):
        analyse.main()
