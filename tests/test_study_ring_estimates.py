import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parents[1] / "doc/studies/ring_estimates"
spec = importlib.util.spec_from_file_location("analyse", HERE / "analyse.py")
analyse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(analyse)
decks = sys.modules["decks"]

SIGMA, FREQ = 4.0e7, 20.0e6
PHASE = 0.3


def growing_sine(half_cycles, equilibrium=0.9, start_v=1e-8, sigma=SIGMA, freq=FREQ):
    """A node about its equilibrium, growing as exp(sigma t), with exactly half_cycles whole half
    cycles between zero crossings; 200 samples a period, not in step with the period."""
    omega = 2 * math.pi * freq
    end = (PHASE + math.pi * (half_cycles + 0.5)) / omega
    t = np.arange(0.0, end, 1 / (197.3 * freq))
    return t, equilibrium + start_v * np.exp(sigma * t) * np.sin(omega * t - PHASE)


def test_envelope_of_a_growing_sine():
    t, v = growing_sine(12)
    found = analyse.envelope(t, v, 0.9)
    assert found["growth_per_s"] == pytest.approx(SIGMA, rel=1e-3)
    assert found["freq_hz"] == pytest.approx(FREQ, rel=1e-3)
    assert found["peaks"] == 12 - analyse.SKIP_PEAKS


def test_envelope_of_a_slowly_growing_sine():
    sigma = 0.05 * 2 * math.pi * FREQ
    t, v = growing_sine(60, start_v=1e-7, sigma=sigma)
    found = analyse.envelope(t, v, 0.9)
    assert found["growth_per_s"] == pytest.approx(sigma, rel=1e-3)
    assert found["freq_hz"] == pytest.approx(FREQ, rel=1e-3)


@pytest.mark.parametrize("half_cycles, passes", [(analyse.SKIP_PEAKS + analyse.MIN_PEAKS, True),
                                                 (analyse.SKIP_PEAKS + analyse.MIN_PEAKS - 1, False)])
def test_envelope_needs_its_peaks(half_cycles, passes):
    t, v = growing_sine(half_cycles, sigma=3 * FREQ)
    if passes:
        assert analyse.envelope(t, v, 0.9)["peaks"] == analyse.MIN_PEAKS
    else:
        with pytest.raises(analyse.MeasureError, match="peaks"):
            analyse.envelope(t, v, 0.9)


def test_envelope_needs_its_growth():
    t, v = growing_sine(12)
    growth = analyse.envelope(t, v, 0.9)["peak_growth"]
    analyse.envelope(t, v, 0.9, min_growth=growth * 0.999)
    with pytest.raises(analyse.MeasureError, match="grow"):
        analyse.envelope(t, v, 0.9, min_growth=growth * 1.001)


@pytest.mark.parametrize("largest_v, passes", [(0.0199, True), (0.0201, False)])
def test_envelope_stays_linear(largest_v, passes):
    t, v = growing_sine(12)
    v = 0.9 + (v - 0.9) * largest_v / np.max(np.abs(v - 0.9))
    if passes:
        analyse.envelope(t, v, 0.9)
    else:
        with pytest.raises(analyse.MeasureError, match="strays"):
            analyse.envelope(t, v, 0.9)


def square_ish(periods, freq=FREQ, low=0.1, high=1.3, shift=0.0):
    t = np.arange(0.0, (periods + 0.5) / freq, 1 / (197.3 * freq))
    middle, half = (high + low) / 2, (high - low) / 2
    return t, middle + half * np.tanh(4 * np.sin(2 * math.pi * freq * t - shift)) / math.tanh(4)


def test_steady_frequency_swing_and_current():
    t, n3 = square_ish(20)
    _, n1 = square_ish(20, low=0.2, high=1.4, shift=2.1)
    _, n2 = square_ish(20, low=0.05, high=1.2, shift=4.2)
    idd = 40e-6 + 10e-6 * np.sin(2 * math.pi * FREQ * t + 1.0)
    found = analyse.steady(t, [n1, n2, n3], idd, 0.9)
    assert found["freq_hz"] == pytest.approx(FREQ, rel=1e-4)
    assert np.array(found["swing_v"]) == pytest.approx(np.array([[0.2, 1.4], [0.05, 1.2], [0.1, 1.3]]), abs=1e-3)
    assert found["idd_a"] == pytest.approx(40e-6, rel=1e-4)
    assert found["periods"] == 10


@pytest.mark.parametrize("periods, passes", [(10, True), (9, False)])
def test_steady_needs_its_whole_periods(periods, passes):
    # the wave starts at its middle, rising, so n and a half periods hold n + 1 rising crossings of 0.9 V
    t, n3 = square_ish(periods)
    idd = np.full_like(t, 40e-6)
    if passes:
        assert analyse.steady(t, [n3, n3, n3], idd, 0.9)["periods_in_run"] == 10
    else:
        with pytest.raises(analyse.MeasureError, match="whole periods"):
            analyse.steady(t, [n3, n3, n3], idd, 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_growing_pair_takes_the_greatest_real_part(order):
    poles = [(-4.7e14, 4.5e9), (-4.7e14, -4.5e9), (3e8, 0.0), (1e8, 3e8), (1e8, -3e8), (2e8, 1e8), (2e8, -1e8),
             (-1e7, 5e8), (-1e7, -5e8)][::order]
    sigma, freq = analyse.growing_pair(poles)
    assert sigma == 2e8 and freq == pytest.approx(1e8 / (2 * math.pi))


def test_no_growing_pair_fails():
    with pytest.raises(analyse.MeasureError):
        analyse.growing_pair([(-1e8, 3e8), (-1e8, -3e8), (5e7, 0.0)])


def test_values_poles_and_waves_are_read(tmp_path):
    (tmp_path / "op.txt").write_text("v_n1 = 8.5848018102e-01\nidd_a = 3.6777469830e-05\n")
    assert analyse.read_values(tmp_path / "op.txt", ["v_n1", "idd_a"]) == {"v_n1": 0.85848018102, "idd_a": 3.677746983e-05}
    (tmp_path / "poles.txt").write_text("pole(1) = -4.7e+14,4.5e+09\npole(2) = 1.4e+08,-3.39e+08\n")
    assert analyse.read_poles(tmp_path / "poles.txt") == [(-4.7e14, 4.5e9), (1.4e8, -3.39e8)]
    (tmp_path / "wave.txt").write_text(" time v(n1)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    t, wave = analyse.read_wave(tmp_path / "wave.txt", ["v(n1)"])
    assert list(t) == [0, 1e-9, 2e-9] and list(wave["v(n1)"]) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", ["", "v_n1 = \n", "v_n1 = 0.8x\n", "v_n1 = 0.8\nv_n1 = 0.8\n", "v_n2 = 0.8\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(analyse.MeasureError):
        analyse.read_values(tmp_path / "op.txt", ["v_n1"])


@pytest.mark.parametrize("text", ["", "pole(1) = -1e8\n", "pole(2) = -1e8,0\n", "pole(1) = -1e8,0\npole(3) = -2e8,0\n",
                                  "pole(1) = nan,0\n"])
def test_garbled_poles_fail(tmp_path, text):
    (tmp_path / "poles.txt").write_text(text)
    with pytest.raises(analyse.MeasureError):
        analyse.read_poles(tmp_path / "poles.txt")


@pytest.mark.parametrize("text", ["", " time v(n2)\n 0 1\n 1 1\n 2 1\n", " time v(n1)\n 0 1\n 1 x\n 2 1\n",
                                  " time v(n1)\n 0 1\n 1 1\n", " time v(n1)\n 0 1\n 2 1\n 1 1\n",
                                  " time v(n1)\n 0 1\n 1 nan\n 2 1\n", " time v(n1)\n 0 1\n 1 1 1\n 2 1\n"])
def test_garbled_waves_fail(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(analyse.MeasureError):
        analyse.read_wave(tmp_path / "wave.txt", ["v(n1)"])


def test_missing_files_fail(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        analyse.read_values(tmp_path / "op.txt", ["v_n1"])
    monkeypatch.setattr(analyse, "HERE", tmp_path)
    with pytest.raises(FileNotFoundError):
        analyse.main()
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs/run.txt").write_text("".join(f"{name} = x\n" for name in
                                                   ("date", "command", "commit", "tree", "ngspice", "seconds")))
    with pytest.raises(analyse.MeasureError, match="ring_first_tt"):
        analyse.main()
    assert not (tmp_path / "ngspice.json").exists()


def test_the_decks_are_what_decks_py_writes():
    for sizing, point in decks.RUNS:
        assert (HERE / f"{sizing}_{point}.sp").read_text() == decks.deck(sizing, point), f"{sizing}_{point}.sp"


compare_spec = importlib.util.spec_from_file_location("compare", HERE / "compare.py")
compare = importlib.util.module_from_spec(compare_spec)
compare_spec.loader.exec_module(compare)


@pytest.mark.parametrize("estimate, measured, error", [(110.0, 100.0, 10.0), (90.0, 100.0, -10.0), (100.0, 110.0, -100 / 11)])
def test_compare_signs_an_error_against_the_measured_figure(estimate, measured, error):
    assert compare.error_pct(estimate, measured) == pytest.approx(error)


def test_compare_refuses_a_zero_measured_figure():
    with pytest.raises(compare.CompareError, match="no measured figure"):
        compare.error_pct(1.0, 0.0)


@pytest.mark.parametrize("text, says", [
    ("", "can't read"), ("[]", "holds no records"), ('[{"sizing": "ring_first"}]', "has no point"),
    ('[{"sizing": "ring_first", "point": {"corner": "nokit"}, "pz": {}, "steady": {}, "op": {}}]', "unknown point 'nokit'"),
], ids=["empty", "no_records", "no_point", "unknown_point"])
def test_compare_refuses_a_garbled_record_file(tmp_path, text, says):
    (tmp_path / "ngspice.json").write_text(text)
    with pytest.raises(compare.CompareError, match=says):
        compare.records(tmp_path / "ngspice.json")


def test_compare_refuses_a_missing_record_file(tmp_path):
    with pytest.raises(compare.CompareError, match="can't read"):
        compare.records(tmp_path / "ngspice.json")
