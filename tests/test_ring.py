import json
import math
import pathlib
import re

import numpy as np
import pytest
import yaml

from bobtau import cli, design, large_signal, launch, ring, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
REFUSED = yaml.safe_load((CASES / "ring_refused.yaml").read_text())
POINT = ring.Point("tt", 27.0, 1.8)


def one_pole(gain, tau, r=50e3, gds=0.0, cgg=0.0, cdd=0.0):
    """A stage of gain gm (R || 1/gds) and pole 1/tau at its output node, no gate-drain coupling."""
    conductance = 1 / r + gds
    c_total = tau * conductance
    return ring.StageFigures(gm=gain * conductance, gds=gds, cgg=cgg, cgd=0.0, cdg=0.0, cdd=cdd, r_ohm=r,
                             c_ext=c_total - cgg - cdd, v_out=0.9)


def hand_root(gain, omega_p, n):
    return complex(omega_p * (gain * math.cos(math.pi / n) - 1), omega_p * gain * math.sin(math.pi / n))


# the small-signal estimates on given figures

@pytest.mark.parametrize("n", [3, 5])
def test_identical_one_pole_stages_give_the_hand_root(n):
    tau, gain = 20e-9, 4.0
    stages = [one_pole(gain, tau)] * n
    expected = hand_root(gain, 1 / tau, n)
    for name, roots in (("chain", ring.chain_roots(stages)), ("nodal", ring.nodal_roots(stages)),
                        ("circulant", ring.circulant_roots(stages[0], n))):
        found = ring.start_root(roots)
        assert abs(found - expected) < 1e-9 * abs(expected), name


def test_three_stages_need_a_gain_of_two():
    tau = 20e-9
    scale, edge = ring.critical_scale([one_pole(5.0, tau)] * 3)
    assert scale * 5.0 == pytest.approx(2.0, rel=1e-9)
    assert edge.imag == pytest.approx(math.sqrt(3) / tau, rel=1e-9)
    assert ring.start_root(ring.nodal_roots([one_pole(2.001, tau)] * 3)).real > 0
    assert ring.start_root(ring.nodal_roots([one_pole(1.999, tau)] * 3)).real < 0
    with pytest.raises(ring.DoesNotStart, match="does not start at tt, 27 C, 1.8 V"):
        ring.estimates([one_pole(1.999, tau)] * 3, POINT)


def test_chain_and_nodal_agree_with_gds_and_no_gate_drain_coupling():
    """Design review U3: RS = R || 1/gds of the stage before."""
    stages = [one_pole(6.0, 18e-9, r=77e3, gds=1.3e-6, cgg=3.2e-15, cdd=0.4e-15),
              one_pole(5.5, 25e-9, r=60e3, gds=2.0e-6, cgg=2.0e-15, cdd=0.3e-15),
              one_pole(7.0, 15e-9, r=90e3, gds=0.9e-6, cgg=4.0e-15, cdd=0.5e-15)]
    chain, nodal = ring.start_root(ring.chain_roots(stages)), ring.start_root(ring.nodal_roots(stages))
    assert abs(chain - nodal) < 1e-9 * abs(nodal)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)], ids=["large_last", "large_first", "large_middle"])
def test_unequal_stages_of_the_review(order):
    """Design review U4: the MiM x4 ring as one-pole stages of 17.7, 17.7 and 69.9 ns, gain 7.01."""
    given = [one_pole(7.01, 17.7e-9), one_pole(7.01, 17.7e-9), one_pole(7.01, 69.9e-9)]
    stages = [given[k] for k in order]
    found = ring.estimates(stages, POINT)
    print(f"\n{order}: {found['nodal']['freq_hz'] / 1e6:.3f} MHz, {found['nodal']['growth_per_s']:.4g} /s, "
          f"critical gain {found['start_margin']['critical_gain']:.4f}")
    for model in ("chain", "nodal"):
        assert found[model]["freq_hz"] == pytest.approx(34.4e6, rel=0.01)
        assert found[model]["growth_per_s"] == pytest.approx(8.3e7, rel=0.01)
    assert found["start_margin"]["critical_gain"] == pytest.approx(2.31, rel=0.01)
    # the circulant form with the first stage's values is what the review found wrong
    wrong = ring.start_root(ring.circulant_roots(stages[0], 3))
    assert abs(wrong.imag / (2 * math.pi) - 34.4e6) > 0.1 * 34.4e6


@pytest.mark.parametrize("gains, stage", [((4.0, 3.0, 5.0), 2), ((5.0, 3.0, 4.0), 2), ((3.0, 4.0, 5.0), 1), ((5.0, 4.0, 3.0), 3)])
def test_the_least_gain_stage_is_found(gains, stage):
    found = ring.estimates([one_pole(gain, 20e-9) for gain in gains], POINT)
    assert found["start_margin"]["stage"] == stage and found["start_margin"]["least_gain"] == pytest.approx(3.0)


def test_the_margin_is_the_scale_that_reaches_the_edge():
    found = ring.estimates([one_pole(3.0, 20e-9), one_pole(4.0, 20e-9), one_pole(5.0, 20e-9)], POINT)
    margin = found["start_margin"]
    assert margin["critical_gain"] == pytest.approx(found["describing"]["gm_scale"] * 3.0)
    # the critical gains of a stage against the others: (3, 4, 5) scaled by k has a product 60 k^3 = 8
    assert found["describing"]["gm_scale"] == pytest.approx((8 / 60) ** (1 / 3), rel=1e-9)


@pytest.mark.parametrize("n", [1, 2, 4])
def test_rings_that_are_no_rings_are_refused(n):
    with pytest.raises(ring.RingError, match="needs an odd number, 3 or more"):
        ring.estimates([one_pole(4.0, 20e-9)] * n, POINT)


def test_start_root_takes_the_greatest_real_part_in_either_order():
    a, b = complex(1e8, 2e8), complex(2e8, 1e8)
    assert ring.start_root([a, a.conjugate(), b, b.conjugate()]) == b
    assert ring.start_root([b.conjugate(), b, a, a.conjugate()]) == b
    assert ring.start_root([complex(3e8, 0), complex(-1e7, 0)]) is None


@pytest.mark.parametrize("name, parts", [("tt", ("tt", "typ", "typ")), ("sf", ("sf", "typ", "typ")),
                                         ("ss_rlow_chigh", ("ss", "low", "high")), ("ff_rhigh_clow", ("ff", "high", "low"))])
def test_corner_names(name, parts):
    assert ring.corner_parts(name) == parts


@pytest.mark.parametrize("name", ["nokit", "sf_rlow_clow", "TT", "ss_rlow", "", None])
def test_unknown_corners_are_refused(name):
    with pytest.raises(ring.RingError, match="unknown corner"):
        ring.Point(name, 27.0, 1.8)


@pytest.mark.parametrize("temp, vdd, says", [(-273.15, 1.8, "above absolute zero"), (float("nan"), 1.8, "finite temperature"),
                                             (27.0, 0.0, "above zero"), (27.0, 1.99, "rated for"), (27.0, float("inf"), "finite supply")])
def test_points_off_the_device_are_refused(temp, vdd, says):
    with pytest.raises(ring.RingError, match=says):
        ring.Point("tt", temp, vdd)


# the launch's outputs

def test_printed_figures_missing_twice_or_garbled_fail():
    loaded = design.load(CASES / "ring_first.yaml")
    good = "\n".join(f"{name} = 1.0e-06" for name in
                     ["idd"] + [f"{kind}{k}" for kind in ("vn", "ir", "it") for k in (1, 2, 3)]
                     + [f"y{a}{b}{k}_{part}" for k in (1, 2, 3) for a in "gd" for b in "gd" for part in ("re", "im")])
    assert len(launch.parse(good, loaded)) == 1 + 9 + 24
    with pytest.raises(ring.RingError, match="printed no ydd3_im"):
        launch.parse(good.replace("ydd3_im = 1.0e-06", ""), loaded)
    with pytest.raises(ring.RingError, match="printed idd twice"):
        launch.parse(good + "\nidd = 2.0e-06", loaded)
    with pytest.raises(ring.RingError, match="printed no vn2"):
        launch.parse(good.replace("vn2 = 1.0e-06", "vn2 = 1.0e-06x"), loaded)


def table_rows(shift=0.0, still=False):
    axis = launch.TABLE_AXIS
    vg, vd = np.meshgrid(axis, axis, indexing="ij")
    current, charge = 1e-5 * vg**2 * np.tanh(vd), 1e-15 * (vg + 0.3 * vd)
    columns = []
    for g in range(axis.size):
        for values in (current, charge, 0.5 * charge):
            columns += [axis + shift, values[g] if not still else np.full(axis.size, values[g, 0])]
    return np.column_stack(columns)


def test_a_garbled_device_table_fails(tmp_path):
    axis = launch.TABLE_AXIS
    np.savetxt(tmp_path / "good.txt", table_rows())
    current, gate, _ = launch.read_table(tmp_path / "good.txt")
    assert current.shape == (axis.size, axis.size)
    # the vg index first, then vd
    assert current[40, 10] == pytest.approx(1e-5 * axis[40]**2 * math.tanh(axis[10]))
    assert gate[10, 40] == pytest.approx(1e-15 * (axis[10] + 0.3 * axis[40]))
    np.savetxt(tmp_path / "wide.txt", np.column_stack([table_rows(), table_rows()[:, :2]]))
    with pytest.raises(ring.RingError, match="columns"):
        launch.read_table(tmp_path / "wide.txt")
    np.savetxt(tmp_path / "short.txt", table_rows()[:-1])
    with pytest.raises(ring.RingError, match="rows"):
        launch.read_table(tmp_path / "short.txt")
    np.savetxt(tmp_path / "swept.txt", table_rows(shift=0.01))
    with pytest.raises(ring.RingError, match="does not sweep VD"):
        launch.read_table(tmp_path / "swept.txt")
    np.savetxt(tmp_path / "still.txt", table_rows(still=True))
    with pytest.raises(ring.RingError, match="stands still"):
        launch.read_table(tmp_path / "still.txt")
    with pytest.raises(ring.RingError, match="can't read"):
        launch.read_table(tmp_path / "missing.txt")


def square(f_hz, periods, low=0.1, high=1.3, decay=1.0):
    t = np.linspace(0, periods / f_hz, periods * large_signal.SAMPLES_PER_PERIOD + 1)
    envelope = decay ** (t * f_hz)
    wave = 0.7 + 0.6 * envelope * np.tanh(5 * np.sin(2 * np.pi * f_hz * t))
    return t, np.vstack([wave, np.roll(wave, 50), np.roll(wave, 100)])


def test_steady_figures_of_a_known_wave():
    t, v = square(20e6, 25)
    found = large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)
    assert found["freq_hz"] == pytest.approx(20e6, rel=1e-4)
    assert found["idd_a"] == pytest.approx(3 * (1.8 - 0.7) / 77e3, rel=1e-3)


@pytest.mark.parametrize("periods, sustains", [(large_signal.MEASURED_PERIODS + 6, True), (large_signal.MEASURED_PERIODS + 5, False)])
def test_too_few_periods_fail(periods, sustains):
    t, v = square(20e6, periods)
    if sustains:
        assert large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)["freq_hz"] == pytest.approx(20e6, rel=1e-4)
    else:
        with pytest.raises(ring.RingError, match="whole periods"):
            large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)


@pytest.mark.parametrize("swing, sustains", [(0.0101, True), (0.0099, False)])
def test_a_swing_under_ten_millivolts_is_no_oscillation(swing, sustains):
    """A settled ring crosses the middle of its rounding noise; the least swing is 10 mV."""
    t, v = square(20e6, 25)
    v = 0.9 + (v - 0.7) * swing / 1.2
    if sustains:
        assert large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)["freq_hz"] == pytest.approx(20e6, rel=1e-4)
    else:
        with pytest.raises(ring.DoesNotSustain, match="does not oscillate"):
            large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)


def stepped(ratio, f_hz=20e6, periods=25):
    """A steady wave whose last whole period has ratio times the swing of the periods before."""
    t = np.linspace(0, (periods + 0.25) / f_hz, int((periods + 0.25) * large_signal.SAMPLES_PER_PERIOD) + 1)
    amplitude = np.where((t >= (periods - 1) / f_hz) & (t <= periods / f_hz), ratio, 1.0)
    wave = 0.7 + 0.6 * amplitude * np.tanh(5 * np.sin(2 * np.pi * f_hz * t))
    return t, np.vstack([wave, wave, wave])


@pytest.mark.parametrize("ratio, sustains", [(0.951, True), (0.949, False)])
def test_a_decaying_swing_fails(ratio, sustains):
    """The last period's swing against the one five periods before: 0.95 is the limit."""
    t, v = stepped(ratio)
    if sustains:
        large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)
    else:
        with pytest.raises(ring.RingError, match="decays"):
            large_signal.measure_steady(t, v, np.full(3, 77e3), 1.8)


def printed_point(loaded, through=12.25e-6, copy=12.25e-6, v_out=0.8585):
    printed = {"idd": 3 * through}
    for k in (1, 2, 3):
        printed.update({f"vn{k}": v_out, f"ir{k}": through, f"it{k}": copy})
        for name, value in (("gg", (0.0, 3.2e-15)), ("gd", (0.0, -0.24e-15)), ("dg", (9.9e-5, -1.15e-15)), ("dd", (1.26e-6, 0.39e-15))):
            printed[f"y{name}{k}_re"], printed[f"y{name}{k}_im"] = value
    return printed


@pytest.mark.parametrize("share, passes", [(0.99e-4, True), (1.01e-4, False), (-1.01e-4, False)])
def test_the_copy_must_carry_its_stage_current(share, passes):
    loaded = design.load(CASES / "ring_first.yaml")
    r = launch.kit.res_xhigh_po(0.35, 10.5, "tt", "typ", 27.0)
    through = (1.8 - 0.8585) / r
    printed = printed_point(loaded, through=through, copy=through * (1 + share))
    if passes:
        assert len(launch.stage_figures(loaded, POINT, printed)) == 3
    else:
        with pytest.raises(ring.RingError, match="the nfet copy carries"):
            launch.stage_figures(loaded, POINT, printed)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_the_resistor_current_must_agree_with_kit_r(share, passes):
    loaded = design.load(CASES / "ring_first.yaml")
    r = launch.kit.res_xhigh_po(0.35, 10.5, "tt", "typ", 27.0)
    through = (1.8 - 0.8585) / r * (1 + share)
    printed = printed_point(loaded, through=through, copy=through)
    if passes:
        figures = launch.stage_figures(loaded, POINT, printed)
        assert figures[0].gm == 9.9e-5 and figures[0].cdg == pytest.approx(1.15e-15) and figures[0].cgd == pytest.approx(0.24e-15)
    else:
        with pytest.raises(ring.RingError, match="kit.py's R"):
            launch.stage_figures(loaded, POINT, printed)


@pytest.mark.parametrize("share, complex_root", [(2e-9, True), (0.5e-9, False)])
def test_a_root_is_complex_above_its_share_of_imaginary_part(share, complex_root):
    root = complex(1e8, 1e8 * share)
    found = ring.start_root([root, root.conjugate()])
    assert (found is not None) is complex_root


# the ring file

@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_a_bad_ring_file_is_refused_with_one_line(tmp_path, capsys, case):
    path = tmp_path / "ring.yaml"
    if not case.get("missing"):
        path.write_text(case["text"])
    cache = tmp_path / "cache"
    code = cli.main(["ring", "--check", str(path), "--cache", str(cache), *case.get("options", [])])
    out, err = capsys.readouterr()
    assert code == 2 and out == "" and len(err.splitlines()) == 1, err
    assert case["says"] in err
    assert not cache.exists()


def test_a_kit_that_is_not_there_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code = cli.main(["ring", "--check", str(CASES / "ring_first.yaml"), "--cache", str(tmp_path / "cache")])
    out, err = capsys.readouterr()
    assert code == 2 and out == "" and len(err.splitlines()) == 1, err
    assert "nokit" in err


def test_the_study_sizings_are_ring_files():
    names = sorted(path.name for path in CASES.glob("ring_*.yaml") if path.name != "ring_refused.yaml")
    assert len(names) >= 10, names
    for name in names:
        loaded = design.load(CASES / name)
        assert loaded.kind == "ring" and len(loaded.stages) % 2 == 1 and len(loaded.stages) >= 3
    for name in ("first", "mim_x4", "long", "near_critical", "slow", "fast"):
        assert len(design.load(CASES / f"ring_{name}.yaml").stages) == 3, name


def test_layout_refuses_a_ring_of_one_segment_and_one_unit_a_stage(tmp_path, capsys):
    """A file written before the arrays keeps its one resistor and one MiM a stage, which can't be common-centroid."""
    code = cli.main(["layout", str(CASES / "ring_first.yaml"), "-o", str(tmp_path / "build")])
    out, err = capsys.readouterr()
    assert code == 2 and out == ""
    assert err == f"bobtau: error: {CASES / 'ring_first.yaml'}: 1 segment a stage can't be common-centroid; it takes an even number, 2 or more\n"
    assert not (tmp_path / "build").exists()


# against ngspice

@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("ring")


def pz_start_root(loaded, point, folder):
    """ngspice's .pz of the ring core, linearised at its operating point: the growing pair's upper pole."""
    text = "\n".join(launch.core_deck(loaded, point) + [".control", f"option temp={point.temp_c:g}", "pz n1 0 n1 0 cur pol",
                                                        "print all", ".endc", ".end"])
    log = spice.run(text, folder)
    poles = [complex(float(re_), float(im)) for re_, im in re.findall(r"^pole\(\d+\) = (\S+?),(\S+)$", log, re.M)]
    assert poles and any(pole != 0 for pole in poles), "ngspice's .pz gave no poles"
    return ring.start_root(poles)


def test_the_nodal_root_against_ngspice_pz(cache, tmp_path):
    """The second simulation: the nodal model's start-up root at the first sizing against .pz, within 2 %."""
    loaded = design.load(CASES / "ring_first.yaml")
    ((printed, _),), _ = launch.launch([(loaded, POINT)], cache)
    nodal = ring.start_root(ring.nodal_roots(launch.stage_figures(loaded, POINT, printed)))
    pz = pz_start_root(loaded, POINT, tmp_path / "pz")
    print(f"\nnodal {nodal.real:.5g} /s, {nodal.imag / 2 / math.pi / 1e6:.4f} MHz; "
          f".pz {pz.real:.5g} /s, {pz.imag / 2 / math.pi / 1e6:.4f} MHz")
    assert nodal.real == pytest.approx(pz.real, rel=0.02) and nodal.imag == pytest.approx(pz.imag, rel=0.02)


def test_check_prints_the_table_and_the_json(cache, capsys):
    path = str(CASES / "ring_first.yaml")
    assert cli.main(["ring", "--check", path, "--cache", str(cache)]) == 0
    table, _ = capsys.readouterr()
    with capsys.disabled():
        print("\n" + table)
    for words in ("start-up root, chain", "start-up root, nodal", "start-up root, circulant", "describing function",
                  "large-signal model", "start-up margin", "core supply current", "ngspice launches: 0"):
        assert words in table
    assert cli.main(["ring", "--check", path, "--cache", str(cache), "--json"]) == 0
    found = json.loads(capsys.readouterr()[0])
    assert found["point"] == {"corner": "tt", "temp_c": 27.0, "vdd_v": 1.8} and found["launches"] == 0
    for key in ("v_eq_v", "gm_s", "gds_s", "r_ohm", "c_node_f", "cgd_f", "cdg_f", "gain"):
        assert all(isinstance(stage[key], float) for stage in found["stages"]), key
    for key, fields in (("chain", ("growth_per_s", "freq_hz")), ("nodal", ("growth_per_s", "freq_hz")), ("describing", ("freq_hz",)),
                        ("steady", ("freq_hz", "method")), ("start_margin", ("least_gain", "critical_gain", "stage"))):
        assert set(fields) <= set(found[key]), key
    assert isinstance(found["idd_ua"], float)
    # the circulant cross-check of identical stages
    assert found["circulant"]["freq_hz"] == pytest.approx(found["nodal"]["freq_hz"], rel=1e-9)
    assert 10e6 < found["steady"]["freq_hz"] < 30e6


def test_a_sizing_that_does_not_start_exits_non_zero(tmp_path, capsys):
    loaded = (CASES / "ring_first.yaml").read_text()
    path = tmp_path / "weak.yaml"
    path.write_text(loaded.replace("{w_um: 1, l_um: 0.5, nf: 1}", "{w_um: 0.42, l_um: 8, nf: 1}"))
    code = cli.main(["ring", "--check", str(path), "--cache", str(tmp_path / "cache")])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert f"{path} does not start at tt, 27 C, 1.8 V" in err


def numbers(item):
    if isinstance(item, dict):
        return [number for key in sorted(item) for number in numbers(item[key])]
    if isinstance(item, list):
        return [number for value in item for number in numbers(value)]
    return [item]


def test_a_file_written_before_the_counts_gives_the_same_estimate(cache, capsys):
    """Design review V1: ring_first.yaml has no res.segments or mim.units; its figures at bd63f0c, shares the launch below."""
    before = json.loads((CASES / "ring_first_estimate.json").read_text())
    before.pop("written_by")
    assert cli.main(["ring", "--check", str(CASES / "ring_first.yaml"), "--cache", str(cache), "--json"]) == 0
    now = json.loads(capsys.readouterr().out)
    now.pop("file"), now.pop("launches")
    assert sorted(now) == sorted(before)
    figures = [(a, b) for a, b in zip(numbers(now), numbers(before), strict=True) if not isinstance(b, str)]
    assert [a for a, _ in figures] == pytest.approx([b for _, b in figures], rel=1e-9)
    assert [a for a in numbers(now) if isinstance(a, str)] == [b for b in numbers(before) if isinstance(b, str)]


def test_the_large_signal_model_against_an_ngspice_transient(cache, tmp_path):
    """The second simulation of the steady figures: the first sizing at tt from the defined start, 60 periods."""
    loaded = design.load(CASES / "ring_first.yaml")
    found = ring.check(loaded, POINT, cache=cache)
    text = "\n".join(launch.core_deck(loaded, POINT) + [
        ".ic v(n1)=0 v(n2)=1.8 v(n3)=0", ".control", "option temp=27", "tran 0.25n 3000n 0 0.25n",
        "let idd = -i(vdd)", "wrdata wave.txt v(n3) idd", ".endc", ".end"])
    spice.run(text, tmp_path / "tran")
    wave = np.loadtxt(tmp_path / "tran/wave.txt")
    t, v, idd = wave[:, 0], wave[:, 1], wave[:, 3]
    rising = np.flatnonzero((v[:-1] < 0.9) & (v[1:] >= 0.9))
    crossings = t[rising] + (0.9 - v[rising]) / (v[rising + 1] - v[rising]) * (t[rising + 1] - t[rising])
    assert len(crossings) > 40
    start, end = crossings[-11], crossings[-1]
    frequency = 10 / (end - start)
    inside = (t >= start) & (t <= end)
    current = np.trapezoid(idd[inside], t[inside]) / (end - start)
    print(f"\nlarge-signal {found['steady']['freq_hz'] / 1e6:.4f} MHz, {found['steady']['idd_ua']:.3f} uA; "
          f"transient {frequency / 1e6:.4f} MHz, {current * 1e6:.3f} uA")
    assert found["steady"]["freq_hz"] == pytest.approx(frequency, rel=0.01)
    assert found["steady"]["idd_ua"] == pytest.approx(current * 1e6, rel=0.01)
