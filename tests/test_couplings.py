import pathlib

import numpy as np
import pytest

import test_large_signal
import test_wiring
from bobtau import cli, design, large_signal, launch, ring, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]


def ring_file(tmp_path, couplings):
    """designs/ring.yaml with couplings_ff as given, or none."""
    return test_wiring.ring_file(tmp_path, [stage.wiring_ff for stage in design.load(ROOT / "designs/ring.yaml").stages], couplings)


def test_a_file_without_couplings_reads_as_before(tmp_path):
    assert design.load(ring_file(tmp_path, None)).couplings_ff == ()


def test_a_pair_in_either_order_gives_one_figure(tmp_path):
    forward = design.load(ring_file(tmp_path, {"n1-n2": 3.2, "n2-n3": 2.5, "n1-n3": 1.0})).couplings_ff
    backward = design.load(ring_file(tmp_path, {"n2-n1": 3.2, "n3-n2": 2.5, "n3-n1": 1.0})).couplings_ff
    assert forward == backward == (((0, 1), 3.2), ((0, 2), 1.0), ((1, 2), 2.5))


def test_a_coupling_of_zero_is_taken(tmp_path):
    assert design.load(ring_file(tmp_path, {"n1-n2": 0})).couplings_ff == (((0, 1), 0.0),)


@pytest.mark.parametrize("couplings, says", [
    ({"n1-n2": 3.2, "n2-n1": 3.2}, "couplings_ff: n1-n2 is given twice"),
    ({"n1-n4": 1.0}, "couplings_ff: n1-n4 names a node beyond n3"),
    ({"n0-n1": 1.0}, "couplings_ff: n0-n1 names a node beyond n3"),
    ({"n2-n2": 1.0}, "couplings_ff: n2-n2 couples a node to itself"),
    ({"n1 n2": 1.0}, "couplings_ff: 'n1 n2' is not a pair of ring nodes, as n1-n2"),
    ({"n1-n2": -1e-9}, "couplings_ff: n1-n2 = -1e-09 is not a capacitance of zero or more"),
    ({"n1-n2": "3.2q"}, "couplings_ff: n1-n2 = '3.2q' is not a capacitance of zero or more"),
    ({"n1-n2": float("nan")}, "couplings_ff: n1-n2 = nan is not a capacitance of zero or more"),
    ({"n1-n2": True}, "couplings_ff: n1-n2 = True is not a capacitance of zero or more"),
    ([3.2, 2.5], "couplings_ff is a mapping of node pairs to capacitances, as n1-n2: 3.2"),
], ids=["both_orders", "beyond", "zero_node", "itself", "garbled_key", "negative", "garbled_value", "nan", "boolean", "list"])
def test_a_garbled_coupling_is_refused_in_one_line(tmp_path, couplings, says):
    with pytest.raises(design.DesignError, match="^.*" + says.replace("(", r"\(").replace(")", r"\)").replace(".", r"\.") + "$") as failure:
        design.load(ring_file(tmp_path, couplings))
    assert "\n" not in str(failure.value)


# the couplings and the periphery in the models

def stages(couplings=(), periphery=()):
    """Three equal stages, with couplings by node index and a periphery table on node 2 (index 1)."""
    n = 3
    matrix = [[0.0] * n for _ in range(n)]
    for (j, k), farads in couplings:
        matrix[j][k] = matrix[k][j] = farads
    found = []
    for k in range(n):
        table = periphery if k == 1 else ()
        found.append(ring.StageFigures(gm=1e-4, gds=1e-6, cgg=3.2e-15, cgd=0.24e-15, cdg=1.15e-15, cdd=0.39e-15, r_ohm=77e3,
                                       c_ext=25e-15, v_out=0.86, c_periphery=float(np.interp(0.86, AXIS, table)) if len(table) == AXIS.size else 0.0,
                                       periphery_c=tuple(table), couplings=tuple(matrix[k]) if couplings else ()))
    return found


AXIS = launch.TABLE_AXIS
# a buffer's gate: flat, a spike at its threshold, flat again
PERIPHERY = tuple(14e-15 + 18e-15 * np.exp(-((AXIS - 0.78) / 0.05) ** 2) + 2e-15 * (AXIS > 1.0))


def test_a_coupling_is_a_capacitor_between_its_two_nodes():
    _, plain = ring.nodal_matrices(stages())
    _, coupled = ring.nodal_matrices(stages([((0, 1), 4e-15), ((0, 2), 1e-15)]))
    added = coupled - plain
    assert added == pytest.approx(np.array([[5e-15, -4e-15, -1e-15], [-4e-15, 4e-15, 0], [-1e-15, 0, 1e-15]]), rel=1e-9, abs=1e-27)


def test_a_coupling_of_zero_gives_the_roots_without_one():
    assert ring.nodal_roots(stages([((0, 1), 0.0)])) == pytest.approx(ring.nodal_roots(stages()))


def test_the_chain_takes_a_coupling_between_a_stages_gate_and_drain_as_its_cgd():
    """In three stages every pair is a stage's gate and drain: n1-n2 is stage 2's, n3-n1 stage 1's."""
    plain = ring.chain_stages(stages())
    coupled = ring.chain_stages(stages([((0, 1), 4e-15), ((0, 2), 1e-15)]))
    assert [a.cgd - b.cgd for a, b in zip(coupled, plain)] == pytest.approx([1e-15, 4e-15, 0.0], abs=1e-30)
    assert [a.cgs for a in coupled] == pytest.approx([b.cgs for b in plain], rel=1e-12)


def test_the_charge_matrix_with_couplings_and_periphery_is_the_nodal_capacitance_matrix():
    table = test_large_signal.smooth_table(1)
    figures = stages([((0, 1), 4e-15), ((1, 2), 3e-15), ((0, 2), 1e-15)], PERIPHERY)
    batch = large_signal.Batch([{"figures": figures, "tables": [table] * 3, "vdd_v": 1.8}])
    _, _, dq, _ = batch.evaluate(np.full((1, 3), 0.86), np.zeros((1, 1)))
    _, c = ring.nodal_matrices(figures)
    assert dq[0] == pytest.approx(c, rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("volts", [AXIS[0] - 0.3, AXIS[0], 0.3, 0.78, 0.7801, 1.799, AXIS[-1], AXIS[-1] + 0.2])
def test_the_periphery_charge_grows_by_its_capacitance(volts):
    """Inside the axis and past either end, dq/dv is the capacitance that the batch gives."""
    batch = large_signal.Batch([{"figures": stages(periphery=PERIPHERY), "tables": [test_large_signal.smooth_table(1)] * 3, "vdd_v": 1.8}])
    step = 1e-6
    v = np.array([[0.0, volts, 0.0]])
    (q_low, _), (q_high, _) = batch.periphery_charge(v - step), batch.periphery_charge(v + step)
    _, capacitance = batch.periphery_charge(v)
    assert (q_high - q_low)[0, 1] / (2 * step) == pytest.approx(capacitance[0, 1], rel=1e-4)
    assert capacitance[0, 1] == pytest.approx(np.interp(volts, AXIS, PERIPHERY), rel=1e-12)
    assert capacitance[0, 0] == 0.0


def test_a_periphery_table_of_another_length_is_refused():
    figures = stages(periphery=PERIPHERY[:-1])
    with pytest.raises(ring.RingError, match="stage 2's periphery holds 55 capacitances, not one a point of the table axis"):
        large_signal.Batch([{"figures": figures, "tables": [test_large_signal.smooth_table(1)] * 3, "vdd_v": 1.8}])


def test_a_header_that_carries_no_current_is_refused():
    """With its node at the rail the stage carries nothing, so its header's resistance can't be read."""
    loaded = design.load(ROOT / "designs/ring.yaml")
    point = ring.Point("tt", 27.0, 1.8)
    printed = {"idd": 0.0}
    for k in (1, 2, 3):
        printed |= {f"vn{k}": 1.8, f"vr{k}": 1.8, f"ir{k}": 0.0, f"it{k}": 0.0}
    with pytest.raises(ring.RingError, match="stage 1: its header carries 0 A, so its channel's resistance can't be read"):
        launch.stage_figures(loaded, point, printed)


@pytest.mark.parametrize("given, says", [
    ("n1-n2", "--couplings-ff: 'n1-n2' is not a pair and its capacitance, as n1-n2=4.38"),
    ("n1-n2=4,n1-n2=3", "--couplings-ff: n1-n2 is given twice"),
    ("n1-n2=4,n2-n1=3", "--couplings-ff: n1-n2 is given twice"),
    ("n1-n5=4", "--couplings-ff: n1-n5 names a node beyond n3"),
    ("n1-n2=-1", "--couplings-ff: n1-n2 = -1.0 is not a capacitance of zero or more"),
    ("n1-n2=4.3q", "--couplings-ff n1-n2: can't read '4.3q' as a plain number"),
], ids=["no_value", "twice", "both_orders", "beyond", "negative", "garbled"])
def test_the_sizing_refuses_a_garbled_coupling_before_any_launch(tmp_path, capsys, given, says):
    before = spice.launches
    out = tmp_path / "ring.yaml"
    assert cli.main(["ring", "--stages", "3", "--target", "19MHz", "--vdd", "1.8", "--couplings-ff", given, "-o", str(out),
                     "--cache", str(tmp_path / "cache")]) == 2
    err = capsys.readouterr().err
    assert says in err and err.count("\n") == 1
    assert spice.launches == before and not out.exists()
