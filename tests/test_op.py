import json
import math
import pathlib

import pytest
import yaml

from bobtau import cli, op, spice
from test_kit import printed

CASES = yaml.safe_load(pathlib.Path(__file__).with_name("cases").joinpath("op_refused.yaml").read_text())
BASE = CASES["base"]
NFET = op.Request(**BASE)
PFET = op.Request(**{**BASE, "device": "pfet_01v8"})


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    cache = tmp_path_factory.mktemp("op_cache")
    nfet, nfet_launches, _ = op.operating_points(NFET, [27, 125], cache=cache)
    pfet, pfet_launches, _ = op.operating_points(PFET, [27], cache=cache)
    return {"cache": cache, "nfet": nfet, "pfet": pfet, "launches": (nfet_launches, pfet_launches)}


# the AC run of the definition, written apart from bobtau op's deck: separate instances, no alter, 100 kHz,
# and gm and gds also as DC differences

def reference_deck(points):
    omega = 2 * math.pi * 1e5
    lines = ["* terminal figures of nfet_01v8 and pfet_01v8 at their bias, one instance a measurement",
             *spice.models("ss")]
    prints = []
    for name, request, point in points:
        vgs, vds = point["vgs"], point["vds"]
        size = f"w={request.w} l={request.l} nf={request.nf}"
        cases = {"bias": (vgs, vds, 0, 0), "g_up": (vgs + 1e-3, vds, 0, 0), "g_down": (vgs - 1e-3, vds, 0, 0),
                 "d_up": (vgs, vds + 1e-2, 0, 0), "d_down": (vgs, vds - 1e-2, 0, 0),
                 "gate_ac": (vgs, vds, 1, 0), "drain_ac": (vgs, vds, 0, 1)}
        for case, (gate, drain, gate_ac, drain_ac) in cases.items():
            tag = f"{name}_{case}"
            lines += [f"vg_{tag} g_{tag} 0 dc {gate:.9g} ac {gate_ac}", f"vd_{tag} d_{tag} 0 dc {drain:.9g} ac {drain_ac}",
                      f"x_{tag} d_{tag} g_{tag} 0 0 {request.model} {size}"]
        prints.append(name)
    lines += [".control", "option temp=27", "op"]
    for name in prints:
        for case in ("bias", "g_up", "g_down", "d_up", "d_down"):
            lines += [f"let {name}_{case}_id = -i(vd_{name}_{case})", f"print {name}_{case}_id"]
    # the BSIM4 instance's own figures of the nfet, which leave the overlap out
    for figure in ("cgd", "cgs", "cdb"):
        lines += [f"let n_instance_{figure} = @m.x_n_bias.msky130_fd_pr__nfet_01v8[{figure}]", f"print n_instance_{figure}"]
    lines += ["ac lin 1 1e5 1e5"]
    for name in prints:
        lines += [f"let {name}_cgg = imag(-i(vg_{name}_gate_ac))/{omega:.12g}", f"print {name}_cgg",
                  f"let {name}_cgd = imag(i(vg_{name}_drain_ac))/{omega:.12g}", f"print {name}_cgd",
                  f"let {name}_cdd = imag(-i(vd_{name}_drain_ac))/{omega:.12g}", f"print {name}_cdd"]
    return "\n".join(lines + [".endc", ".end"])


def test_op_figures_equal_the_ac_run_of_their_definition(measured, tmp_path):
    """nfet and pfet at ss, 27 C, W 2 um, L 0.15 um, 25 uA, |VDS| 0.9 V: every figure within 2 %."""
    assert measured["launches"] == (1, 1)
    devices = [("n", NFET, measured["nfet"][27.0]), ("p", PFET, measured["pfet"][27.0])]
    names = [f"{name}_{case}_id" for name, _, _ in devices for case in ("bias", "g_up", "g_down", "d_up", "d_down")]
    names += [f"{name}_{c}" for name, _, _ in devices for c in ("cgg", "cgd", "cdd")]
    names += [f"n_instance_{figure}" for figure in ("cgd", "cgs", "cdb")]
    read = printed(spice.run(reference_deck(devices), tmp_path), names)

    print(f"\n{'figure':8} {'bobtau op':>14} {'reference':>14} {'error %':>9}")
    for name, request, point in devices:
        reference = {
            "id": read[f"{name}_bias_id"] * op.POLARITY[request.device],
            "gm": (read[f"{name}_g_up_id"] - read[f"{name}_g_down_id"]) / 2e-3,
            "gds": (read[f"{name}_d_up_id"] - read[f"{name}_d_down_id"]) / 2e-2,
            "cgs": read[f"{name}_cgg"] - read[f"{name}_cgd"],
            "cgd": read[f"{name}_cgd"],
            "cdb": read[f"{name}_cdd"] - read[f"{name}_cgd"],
        }
        ours = {**point, "id": point["id"] * op.POLARITY[request.device]}
        print(f"{request.model}, VGS {point['vgs']:.6g} V, VDS {point['vds']:.6g} V")
        for figure, value in reference.items():
            error = (ours[figure] / value - 1) * 100
            print(f"{figure:8} {ours[figure]:14.6e} {value:14.6e} {error:9.1e}")
            assert abs(error) < 2, f"{request.model} {figure}: {ours[figure]:.6g} against {value:.6g}"
        assert reference["id"] == pytest.approx(request.id, rel=1e-3)
        assert point["vgs"] * op.POLARITY[request.device] > 0 and point["vds"] * op.POLARITY[request.device] > 0

    # the record of design review R3: the instance's Cgd is a few aF where the terminals see about 0.5 fF
    nfet = measured["nfet"][27.0]
    print(f"nfet instance values: cgd {read['n_instance_cgd']:.4g} F, cgs {read['n_instance_cgs']:.4g} F, "
          f"cdb {read['n_instance_cdb']:.4g} F; terminals: Cgd {nfet['cgd']:.4g} F, Cgs {nfet['cgs']:.4g} F, Cdb {nfet['cdb']:.4g} F")
    assert abs(read["n_instance_cgd"]) < 0.02 * nfet["cgd"]
    assert read["n_instance_cgs"] < 0 < nfet["cgs"]


def test_several_temperatures_in_one_launch(measured):
    cold, hot = measured["nfet"][27.0], measured["nfet"][125.0]
    assert cold["id"] == pytest.approx(hot["id"], rel=1e-3)
    # the same current needs a lower gm/ID when hot: mobility falls
    assert hot["gm"] < cold["gm"]


def test_a_second_call_is_served_from_the_cache(measured):
    points, launches, folder = op.operating_points(NFET, [125, 27], cache=measured["cache"])
    assert launches == 0 and folder is None
    assert points[27.0] == measured["nfet"][27.0] and list(points) == [125.0, 27.0]


def test_a_damaged_cache_entry_is_not_used(measured, tmp_path):
    source = measured["cache"] / f"{op._key(NFET, 27.0)}.json"
    stored = json.loads(source.read_text())
    assert op.cached(NFET, 27.0, measured["cache"]) == stored["point"]
    for damage in ("{", json.dumps({**stored, "temp": 26.0}), json.dumps({**stored, "point": {**stored["point"], "gm": "x"}}),
                   json.dumps({**stored, "request": {**stored["request"], "w": 3.0}})):
        (tmp_path / source.name).write_text(damage)
        assert op.cached(NFET, 27.0, tmp_path) is None


@pytest.mark.parametrize("case", CASES["refused"], ids=[case["says"] for case in CASES["refused"]])
def test_a_bad_request_is_refused_before_any_launch(tmp_path, case):
    before = spice.launches
    with pytest.raises(op.OpError) as error:
        op.operating_points(op.Request(**{**BASE, **case["change"]}), [27], cache=tmp_path)
    assert case["says"] in str(error.value) and "\n" not in str(error.value)
    assert spice.launches == before
    assert not list(tmp_path.rglob("*.json"))


@pytest.mark.parametrize("change", CASES["accepted"], ids=[str(change) for change in CASES["accepted"]])
def test_a_request_just_inside_each_limit_passes_the_check(change):
    op.check(op.Request(**{**BASE, **change}))


@pytest.mark.parametrize("current, says", [(1e-2, "can't carry"), (1e-15, "already carries")], ids=["too_much", "under_leakage"])
def test_a_current_out_of_reach_is_refused_and_nothing_cached(tmp_path, current, says):
    with pytest.raises(op.OpError) as error:
        op.operating_points(op.Request(**{**BASE, "id": current}), [27], cache=tmp_path)
    assert says in str(error.value) and "\n" not in str(error.value)
    assert not list(tmp_path.iterdir())


def test_kit_limits_are_read_from_its_bins():
    assert [round(value, 3) for value in op.limits("nfet_01v8", "tt")[::2]] == [0.15, 0.42]
    assert [round(value, 3) for value in op.limits("pfet_01v8", "ss")[::2]] == [0.15, 0.42]


def fake_library(tmp_path, monkeypatch, bins):
    models = tmp_path / "models.spice"
    models.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\nMsky130 d g s b nshort_model l=1 w=1\n"
                      + "".join(f".model nshort_model.{i} nmos\n+ {card}\n" for i, card in enumerate(bins)) + ".ends\n")
    monkeypatch.setattr(spice, "models", lambda corner: [f".include {models}"])


def test_limits_take_the_least_and_greatest_bin_in_either_order(tmp_path, monkeypatch):
    small = "lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-6"
    large = "lmin = 1e-6 lmax = 2e-5 wmin = 1e-6 wmax = 1e-4"
    for bins in ([small, large], [large, small]):
        fake_library(tmp_path, monkeypatch, bins)
        assert op.limits("nfet_01v8", "tt") == pytest.approx((0.15, 20.0, 0.42, 100.0))


@pytest.mark.parametrize("bins, says", [(["lmin = 1.5e-7 lmax = 1e-6 wmax = 1e-6"], "has no wmin"), ([], "no model bins")])
def test_a_garbled_model_library_fails(tmp_path, monkeypatch, bins, says):
    fake_library(tmp_path, monkeypatch, bins)
    with pytest.raises(op.OpError, match=says):
        op.limits("nfet_01v8", "tt")


def log_block(temp, **figures):
    return "".join(f"{name} = {value:.10e}\n" for name, value in {"temp_now": temp, **figures}.items())


GOOD = dict(id_low=1e-12, id_high=1e-3, vgs_found=0.8, id_op=2.5e-5, gm_ac=3e-4, cgg_ac=2.4e-15, gds_ac=1.4e-5, cgd_ac=4.7e-16, cdd_ac=8e-16)


def test_parse_reads_a_block_a_temperature():
    points = op.parse(log_block(27, **GOOD) + log_block(125, **GOOD), NFET, [27.0, 125.0])
    assert points[27.0]["cgs"] == pytest.approx(2.4e-15 - 4.7e-16) and points[125.0]["cdb"] == pytest.approx(8e-16 - 4.7e-16)


@pytest.mark.parametrize("text, says", [
    (log_block(27, **GOOD), "1 temperature blocks for 2"),
    (log_block(27, **{k: v for k, v in GOOD.items() if k != "cgd_ac"}) * 2, "printed no cgd_ac"),
    (log_block(27, **GOOD) + log_block(100, **GOOD), "reads temperature 100"),
    ("", "0 temperature blocks"),
], ids=["block_missing", "vector_missing", "wrong_temperature", "empty"])
def test_parse_fails_on_a_garbled_log(text, says):
    with pytest.raises(op.OpError, match=says):
        op.parse(text, NFET, [27.0, 125.0])


def test_command_prints_one_table_and_one_launch(capsys, tmp_path):
    code = cli.main(["op", "--dev", "pfet_01v8", "--w", "1", "--l", "0.5", "--id", "10u", "--corner", "tt",
                     "--cache", str(tmp_path), "--verbose"])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert err == "bobtau op: ngspice launches: 1\n"
    rows = {line.split()[0]: line for line in out.splitlines() if line.strip()}
    assert "pfet: VGS and VDS are taken from the source" in out
    assert rows["ID"].split()[1:] == ["-10", "uA"] and rows["VDS"].split()[1:] == ["-900", "mV"]
    for name in ("gm", "gds", "Cgs", "Cgd", "Cdb"):
        assert not rows[name].split()[1].startswith("-")

    code = cli.main(["op", "--dev", "pfet_01v8", "--w", "1", "--l", "0.5", "--id", "10u", "--corner", "tt",
                     "--cache", str(tmp_path), "--verbose", "--json"])
    out, err = capsys.readouterr()
    assert code == 0 and err == "bobtau op: ngspice launches: 0\n"
    point = json.loads(out)["points"][0]
    assert point["temp_c"] == 27.0 and point["id_a"] == pytest.approx(-10e-6, rel=1e-3)


@pytest.mark.parametrize("change, says", [
    (["--dev", "nokit_nfet"], "unknown device 'nokit_nfet'"),
    (["--corner", "nokit"], "process corner 'nokit'"),
    (["--w", "0.3"], "outside the kit's 0.42"),
    (["--w", "2u"], "--w: can't read '2u' as a plain number"),
    (["--nf", "1.5"], "--nf: '1.5' is not a whole number"),
    (["--id", "0"], "--id: '0' must be greater than zero"),
    (["--id", "25uV"], "--id: '25uV' is not in A"),
    (["--temp", "abc"], "--temp: can't read 'abc'"),
    (["--temp", "27,27"], "distinct"),
    (["--temp", "-273.15"], "above -273.15 C"),
    (["--vds", "-0.9"], "--vds: '-0.9' must be greater than zero"),
    (["--ad", "abc"], "--ad: can't read 'abc' as a plain number"),
    (["--as", "-0.1"], "--as must be a finite number of at least zero"),
    (["--pd", "2u"], "--pd: can't read '2u' as a plain number"),
], ids=lambda value: value if isinstance(value, str) else " ".join(value))
def test_command_refuses_bad_input_with_one_line(capsys, tmp_path, change, says):
    args = {"--dev": "nfet_01v8", "--w": "2", "--l": "0.15", "--id": "25u", "--corner": "ss", "--cache": str(tmp_path)}
    args.update(dict(zip(change[::2], change[1::2])))
    before = spice.launches
    code = cli.main(["op", *[word for pair in args.items() for word in pair]])
    out, err = capsys.readouterr()
    assert code == 2 and out == ""
    assert len(err.splitlines()) == 1 and says in err, err
    assert spice.launches == before and not list(tmp_path.rglob("*.json"))


def test_the_drain_and_source_diffusion_reach_the_device_card():
    plain = op.deck(NFET, [27.0])
    drawn = op.deck(op.Request(**{**BASE, "ad": 0.28, "as_": 0.14, "pd": 2.56, "ps": 1.28}), [27.0])
    card = next(line for line in drawn.split("\n") if line.startswith("xm "))
    assert card.endswith("nf=1 ad=0.28 as=0.14 pd=2.56 ps=1.28")
    assert next(line for line in plain.split("\n") if line.startswith("xm ")).endswith("nf=1")


def test_drawn_diffusion_adds_junction_capacitance(measured):
    """The drain's junction joins Cdb; the gate's figures stay as they were."""
    drawn = op.Request(**{**BASE, "ad": 0.5, "as_": 0.5, "pd": 3.0, "ps": 3.0})
    points, launches, _ = op.operating_points(drawn, [27], cache=measured["cache"])
    bare, junction = measured["nfet"][27.0], points[27.0]
    print(f"\nCdb {bare['cdb'] * 1e15:.3f} fF bare, {junction['cdb'] * 1e15:.3f} fF with ad 0.5 um2 and pd 3 um")
    assert launches == 1
    assert junction["cdb"] > bare["cdb"] + 0.2e-15
    assert junction["cgd"] == pytest.approx(bare["cgd"], rel=0.01) and junction["gm"] == pytest.approx(bare["gm"], rel=0.01)
