import dataclasses
import math
import pathlib

import numpy as np
import pytest
from scipy import interpolate

from bobtau import design, large_signal, launch, ring, sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
AXIS = launch.TABLE_AXIS


def smooth_table(seed):
    rng = np.random.default_rng(seed)
    vg, vd = np.meshgrid(AXIS, AXIS, indexing="ij")
    current = 1e-5 * np.maximum(vg - 0.4, 0) ** 2 * np.tanh(3 * vd) + 1e-7 * rng.normal() * vg * vd
    gate = 1e-15 * (2 * vg + 0.1 * vg * vd + 0.05 * rng.normal() * vd**2)
    drain = -1e-15 * (0.5 * vg + 0.05 * vd**2 + 0.02 * rng.normal() * vg**3)
    return current, gate, drain


# the tables as cell polynomials

def test_the_surfaces_are_the_tables_splines():
    tables = [smooth_table(1), smooth_table(2)]
    surfaces = large_signal.Surfaces(tables)
    rng = np.random.default_rng(3)
    vg, vd = rng.uniform(AXIS[0], AXIS[-1], (200, 3)), rng.uniform(AXIS[0], AXIS[-1], (200, 3))
    vg[0], vd[0] = AXIS[[0, 27, 55]], AXIS[[55, 3, 0]]
    index = rng.integers(0, 2, (200, 3))
    value, by_gate, by_drain = surfaces.evaluate(index, vg, vd)
    for t, table in enumerate(tables):
        chosen = index == t
        for q, values in enumerate(table):
            spline = interpolate.RectBivariateSpline(AXIS, AXIS, values)
            scale = np.abs(values).max()
            assert np.abs(value[..., q][chosen] - spline.ev(vg[chosen], vd[chosen])).max() < 1e-12 * scale
            assert np.abs(by_gate[..., q][chosen] - spline.ev(vg[chosen], vd[chosen], dx=1)).max() < 1e-11 * scale
            assert np.abs(by_drain[..., q][chosen] - spline.ev(vg[chosen], vd[chosen], dy=1)).max() < 1e-11 * scale


def test_past_the_axis_the_current_holds_and_the_charge_goes_on_along_its_slope():
    surfaces = large_signal.Surfaces([smooth_table(1)])
    edge = np.array([[0.9, AXIS[-1]]])
    past = np.array([[0.9, AXIS[-1] + 0.05]])
    gate = np.full((1, 2), 1.2)
    at_edge, gate_edge, drain_edge = surfaces.evaluate(np.zeros((1, 2), int), gate, edge)
    at_past, _, drain_past = surfaces.evaluate(np.zeros((1, 2), int), gate, past)
    assert at_past[0, 1, 0] == at_edge[0, 1, 0] and drain_past[0, 1, 0] == 0.0 and drain_edge[0, 1, 0] != 0.0
    assert at_past[0, 1, 1:] == pytest.approx(at_edge[0, 1, 1:] + 0.05 * drain_edge[0, 1, 1:], rel=1e-12)
    assert np.array_equal(at_past[0, 0], at_edge[0, 0])


def figures_at(v_out=0.86):
    return [ring.StageFigures(gm=1e-4, gds=1e-6, cgg=3.2e-15, cgd=0.24e-15, cdg=1.15e-15, cdd=0.39e-15, r_ohm=77e3,
                              c_ext=250e-15, v_out=v_out)] * 3


def test_the_charge_matrix_at_the_operating_point_is_the_nodal_capacitance_matrix():
    """The linear charge gives each device its terminal capacitances at the operating point, each coupling in its own direction."""
    table = smooth_table(1)
    figures = figures_at()
    batch = large_signal.Batch([{"figures": figures, "tables": [table] * 3, "vdd_v": 1.8}])
    _, _, dq, _ = batch.evaluate(np.full((1, 3), 0.86), np.zeros((1, 1)))
    _, c = ring.nodal_matrices(figures)
    assert dq[0] == pytest.approx(c, rel=1e-9, abs=1e-24)


# the Newton solve and its limits

def solved_from_far(limit):
    table = smooth_table(1)
    batch = large_signal.Batch([{"figures": figures_at(), "tables": [table] * 3, "vdd_v": 1.8}])
    weight = np.full((1, 1), 1e-10)
    start = np.array([[0.2, 1.5, 0.4]])
    target = batch.evaluate(start, weight)[0] - weight * batch.evaluate(start, weight)[1]
    return large_signal._solve(batch, np.array([[0.9, 0.9, 0.9]]), weight, target, limit), start


def test_newton_reaches_the_point_within_its_limit_and_not_one_iteration_short():
    (v, _, iterations), start = solved_from_far(large_signal.NEWTON_LIMIT)
    assert v == pytest.approx(start, abs=1e-5)
    needed = int(iterations[0])
    assert 1 < needed <= large_signal.NEWTON_LIMIT
    solved_from_far(needed)
    with pytest.raises(large_signal.NoConvergence, match=f"within {needed - 1} iterations"):
        solved_from_far(needed - 1)


def test_newton_stops_at_the_update_within_its_tolerance_and_not_one_just_over(monkeypatch):
    """The first update from the guess, taken as the tolerance: a hair above it stops after one iteration, a hair below does not."""
    monkeypatch.setattr(large_signal, "NEWTON_TOLERANCE_V", 1.0)
    (first, _, iterations), _ = solved_from_far(1)
    update = np.abs(first - 0.9).max()
    assert iterations[0] == 1 and 1e-3 < update < 1.0
    monkeypatch.setattr(large_signal, "NEWTON_TOLERANCE_V", update * (1 + 1e-9))
    assert solved_from_far(large_signal.NEWTON_LIMIT)[0][2][0] == 1
    monkeypatch.setattr(large_signal, "NEWTON_TOLERANCE_V", update * (1 - 1e-9))
    assert solved_from_far(large_signal.NEWTON_LIMIT)[0][2][0] > 1


# the batch against each ring alone, with ngspice's tables

@pytest.fixture(scope="module")
def launched(tmp_path_factory):
    """Four rings of unequal frequency at tt, from one launch."""
    point = ring.Point("tt", 27.0, 1.8)
    rings = [design.load(CASES / f"ring_{name}.yaml") for name in ("slow", "long", "first", "fast")]
    answers, launches = launch.launch([(loaded, point) for loaded in rings], tmp_path_factory.mktemp("large"))
    assert launches == 1
    items = []
    for loaded, (printed, tables) in zip(rings, answers):
        figures = launch.stage_figures(loaded, point, printed)
        guess = ring.estimates(figures, point)["describing"]["freq_hz"]
        items.append({"figures": figures, "tables": [tables[stage.nfet] for stage in loaded.stages], "vdd_v": 1.8,
                      "guess_hz": guess, "point": point})
    return items


def test_rings_stepped_together_give_each_ring_alone_in_either_order(launched):
    """ring_slow, ring_long, ring_first and ring_fast: slowest first and fastest first, against each alone."""
    alone = [large_signal.large_signal([item])[0] for item in launched]
    frequencies = [found["freq_hz"] for found in alone]
    assert frequencies == sorted(frequencies) and frequencies[-1] > 10 * frequencies[0]
    forward = large_signal.large_signal(launched)
    backward = large_signal.large_signal(launched[::-1])[::-1]
    for single, first, second in zip(alone, forward, backward):
        for key in ("freq_hz", "idd_a"):
            assert first[key] == pytest.approx(single[key], rel=1e-9) and second[key] == pytest.approx(single[key], rel=1e-9)
        assert first["periods_run"] == single["periods_run"] == second["periods_run"]


def test_a_ring_that_dies_is_marked_and_the_others_go_on(launched):
    """ring_first with a 10 kOhm load: a gain of about one a stage, so its swing dies from the defined start."""
    weak = dict(launched[2], figures=[dataclasses.replace(f, r_ohm=10e3) for f in launched[2]["figures"]])
    alone = large_signal.large_signal([launched[0], launched[3]])
    found = large_signal.large_signal([launched[0], weak, launched[3]])
    assert isinstance(found[1], ring.DoesNotSustain)
    assert found[0]["freq_hz"] == pytest.approx(alone[0]["freq_hz"], rel=1e-9)
    assert found[2]["freq_hz"] == pytest.approx(alone[1]["freq_hz"], rel=1e-9)


def test_a_newton_limit_too_small_fails_and_names_the_point(launched):
    with pytest.raises(ring.RingError, match="did not converge within 1 iterations at tt, 27 C, 1.8 V"):
        large_signal.large_signal(launched[:1], limit=1)


@pytest.mark.parametrize("chunks, sustains", [(3, True), (2, False)])
def test_a_ring_goes_on_from_where_it_stopped_for_the_chunks_it_is_given(launched, monkeypatch, chunks, sustains):
    """A measurement that reads the first two runs of one ring as not sustained: three runs are enough, two are not."""
    measure, calls = large_signal.measure_steady, {"count": 0}

    def slow_to_settle(t, v, r, vdd, **options):
        if r[0] == launched[1]["figures"][0].r_ohm and calls["count"] < 2:
            calls["count"] += 1
            raise ring.DoesNotSustain("the swing in the large-signal model decays: the ring does not sustain in it")
        return measure(t, v, r, vdd, **options)

    monkeypatch.setattr(large_signal, "measure_steady", slow_to_settle)
    monkeypatch.setattr(large_signal, "STEADY_CHUNKS", chunks)
    found = large_signal.large_signal(launched[:2])
    assert found[0]["periods_run"] == large_signal.STEADY_PERIODS
    if sustains:
        assert found[1]["periods_run"] == 3 * large_signal.STEADY_PERIODS
    else:
        assert isinstance(found[1], ring.DoesNotSustain)


# the launch

def test_a_launch_takes_one_process_and_resistor_corner():
    loaded = design.load(CASES / "ring_first.yaml")
    launch.deck("ss_rlow_chigh", [(loaded, ring.Point("ss_rlow_clow", 27.0, 1.8))])
    with pytest.raises(ring.RingError, match="can't hold a point at ss_rhigh_clow"):
        launch.deck("ss_rlow_chigh", [(loaded, ring.Point("ss_rhigh_clow", 27.0, 1.8))])
    with pytest.raises(ring.RingError, match="can't hold a point at ff_rlow_clow"):
        launch.deck("ss_rlow_chigh", [(loaded, ring.Point("ff_rlow_clow", 27.0, 1.8))])


def test_the_capacitor_corner_moves_no_figure_and_seven_sizes_sweep_as_one(tmp_path):
    """The operating point and a table of ring_first at ss, R low, -40 C from two launches: one with the
    capacitors low and all seven of the sizing's nfets tabulated, one with the capacitors high and one nfet."""
    loaded = design.load(CASES / "ring_first.yaml")
    point = ring.Point("ss_rlow_clow", -40.0, 1.62)
    many, tables_many = launch._run("ss_rlow_clow", [(loaded, point)], [(size, -40.0) for size in sizing.NFETS], tmp_path)
    one, tables_one = launch._run("ss_rlow_chigh", [(loaded, point)], [(sizing.NFETS[0], -40.0)], tmp_path)
    assert many == one
    for a, b in zip(tables_many[(sizing.NFETS[0], -40.0)], tables_one[(sizing.NFETS[0], -40.0)]):
        assert np.abs(a - b).max() <= 1e-9 * np.abs(a).max()


def test_seven_stages_take_more_steps_a_period_and_converge_at_the_slow_end(tmp_path, monkeypatch):
    """A candidate of the seven-stage sizing's screen at its slow end, from one launch: at the three
    stages' 200 steps a period Newton's method runs past its limit, at 200 * 7 / 3 it converges."""
    loaded = design.load(CASES / "ring_seven_fast_edge.yaml")
    point = ring.Point("ss_rhigh_chigh", -40.0, 1.62)
    ((printed, tables),), launches = launch.launch([(loaded, point)], tmp_path)
    assert launches == 1 and large_signal.samples_per_period(3) == 200 and large_signal.samples_per_period(7) == 466
    figures = launch.stage_figures(loaded, point, printed)
    item = {"figures": figures, "tables": [tables[stage.nfet] for stage in loaded.stages], "vdd_v": 1.62,
            "guess_hz": ring.estimates(figures, point)["describing"]["freq_hz"], "point": point}
    found = large_signal.large_signal([item])[0]
    assert 10e6 < found["freq_hz"] < 12e6
    monkeypatch.setattr(large_signal, "samples_per_period", lambda n: 200)
    with pytest.raises(ring.RingError, match="did not converge within 8 iterations at ss_rhigh_chigh, -40 C, 1.62 V"):
        large_signal.large_signal([item])
