import dataclasses
import json
import math
import pathlib
import tomllib

import pytest
import yaml

from bobtau import cli, design, ring, sizing

ROOT = pathlib.Path(__file__).resolve().parents[1]

PROCESS = {"tt": 1.0, "ss": 1.2, "ff": 0.8, "sf": 1.0, "fs": 1.0}
PASSIVE = {"typ": 1.0, "low": 0.86, "high": 1.14}


class Fake(sizing.Model):
    """A stand-in for bobtau's estimate with simple closed forms, so the search runs without ngspice.

    The stage delay is 2.2 R C of its node plus an nfet share that grows with L squared and slows
    hot; the gain falls hot, slow and at a low resistor; transients read bias above the estimate.
    """

    def __init__(self, bias=0.0, gain=8.0, area_um2=None):
        self.bias, self.gain, self.area_um2 = bias, gain, area_um2
        self.launches, self.transients, self.calls = 0, [], []

    def _parts(self, layout, point):
        process, res, cap = ring.corner_parts(point.corner)
        stage = layout.stages[0]
        resistance = 2000 * stage.res.segments * stage.res.l_um / stage.res.w_um * PASSIVE[res] * (1 - 0.0017 * (point.temp_c - 27))
        node = 2e-15 * stage.mim.units * stage.mim.w_um * stage.mim.l_um * PASSIVE[cap] + 2e-15 * stage.nfet.w_um * stage.nfet.l_um + stage.wiring_ff * 1e-15
        share = 3e-10 * stage.nfet.l_um**2 * PROCESS[process] * (1 + 0.003 * (point.temp_c - 27))
        return resistance, node, share, process, res

    def steady(self, layout, point):
        self.calls.append(("steady", point.corner))
        resistance, node, share, process, _ = self._parts(layout, point)
        start = self.start(layout, point)
        frequency = math.sqrt(point.vdd_v / 1.8) / (len(layout.stages) * (2.2 * resistance * node / 3 + share))
        return {"freq_hz": frequency, "idd_a": len(layout.stages) * (point.vdd_v - 0.9) / resistance, **start}

    def start(self, layout, point):
        resistance, _, _, process, res = self._parts(layout, point)
        stage = layout.stages[0]
        gain = (self.gain * math.sqrt(stage.nfet.w_um / stage.nfet.l_um) * math.sqrt(resistance / 77e3) * point.vdd_v / 1.8
                / PROCESS[process] * (1 - 0.002 * (point.temp_c - 27)))
        if gain <= 2.0:
            raise ring.DoesNotStart(f"does not start at {str(point)}: no right-half-plane root with a non-zero imaginary part")
        return {"least_gain": gain, "critical_gain": 2.0, "stage": 1}

    def largest_side(self, n, nfet, res_l, units=1):
        limit = self.area_um2 if self.area_um2 is not None else sizing.AREA_MAX_UM2
        free = (limit / n - 200 - 2 * nfet.w_um * nfet.l_um - 0.35 * res_l * 10) / units
        return sizing.snap(math.sqrt(free) - 3) if free > 16 else None

    def transient(self, layout, point, guess_hz, name):
        self.launches += 1
        self.transients.append(name)
        return {"freq_hz": self.steady(layout, point)["freq_hz"] * (1 + self.bias), "idd_a": 0.0}


REQUEST = sizing.Request(3, 20e6, 1.8)


# the search's arithmetic

def test_the_specification_points_are_the_limits_file_corners():
    limits = tomllib.loads((ROOT / "signoff/ring.limits.toml").read_text())
    assert tuple(corner["name"] for corner in limits["corner"]) == sizing.SPEC_CORNERS
    freq = [row for row in limits["spec"] if row["name"] == "freq_corners"][0]
    assert tuple(freq["at"]["temp"]) == sizing.TEMPS_C and tuple(freq["at"]["vdd"]) == sizing.SUPPLIES_V
    assert (freq["min"] * 1e6, freq["max"] * 1e6) == sizing.WINDOW_HZ
    tt = [row for row in limits["spec"] if row["name"] == "freq_tt"][0]
    assert (tt["min"] * 1e6, tt["max"] * 1e6) == sizing.TT_HZ
    assert len(sizing.spec_points()) == 99
    for point in sizing.spec_points():
        ring.corner_parts(point.corner)


def test_the_side_is_found_on_a_curve():
    def frequency(side):
        return 2e9 / (side**2 + 5 * side + 40)

    side, found, tried = sizing.solve_side(frequency, 20e6, 1.0, 50.0, start=11.0)
    assert abs(found / 20e6 - 1) < sizing.SIDE_TOLERANCE and len(tried) <= sizing.SIDE_STEPS + 2
    assert frequency(side) == pytest.approx(20e6, rel=sizing.SIDE_TOLERANCE)


@pytest.mark.parametrize("target, bound", [(500e6, 1.0), (0.5e6, 50.0)], ids=["too_fast", "too_slow"])
def test_the_side_stops_at_its_bounds(target, bound):
    side, _, _ = sizing.solve_side(lambda side: 2e9 / (side**2 + 5 * side + 40), target, 1.0, 50.0, start=11.0)
    assert side == bound


@pytest.mark.parametrize("bias, count", [(0.0, 1), (0.004, 1), (0.03, 2), (-0.08, 2)])
def test_the_transient_secant_corrects_the_mim(bias, count):
    """A transient that reads bias above the estimate: within 0.5 % it is kept, otherwise the MiM is corrected."""
    model = Fake(bias=bias)
    chosen = sizing.choose([sizing.screen(model, REQUEST, sizing.NFETS[0], 10.5)], REQUEST)
    side, steps = sizing.correct(model, REQUEST, chosen)
    assert len(steps) == count <= sizing.TRANSIENTS and len(model.transients) == count
    assert abs(steps[-1]["transient_hz"] / 20e6 - 1) <= sizing.TRANSIENT_TOLERANCE
    assert side == steps[-1]["side_um"]


def test_targets_past_the_resistor_list_try_shorter_resistors():
    """Past the list's resistors the fastest nfet is tried down to one square, and the budget then decides."""
    with pytest.raises(sizing.SizingError, match="starts with margin draws more than --idd-max"):
        sizing.size(sizing.Request(3, 2.5e9, 1.8), Fake(gain=100.0))


def test_the_transient_secant_takes_three_at_most():
    class Curved(Fake):
        def transient(self, layout, point, guess_hz, name):
            super().transient(layout, point, guess_hz, name)
            # a transient that rises with the MiM, which no secant follows
            return {"freq_hz": self.steady(layout, point)["freq_hz"] * (1.3 + 0.02 * layout.stages[0].mim.w_um**2), "idd_a": 0.0}

    model = Curved()
    chosen = sizing.choose([sizing.screen(model, REQUEST, sizing.NFETS[0], 10.5)], REQUEST)
    side, steps = sizing.correct(model, REQUEST, chosen)
    assert len(steps) == len(model.transients) == sizing.TRANSIENTS
    assert side == min(steps, key=lambda step: abs(step["transient_hz"] / 20e6 - 1))["side_um"]


def test_a_transient_that_does_not_move_with_the_mim_fails():
    class Stubborn(Fake):
        def transient(self, layout, point, guess_hz, name):
            super().transient(layout, point, guess_hz, name)
            return {"freq_hz": 30e6, "idd_a": 0.0}

    model = Stubborn()
    chosen = sizing.choose([sizing.screen(model, REQUEST, sizing.NFETS[0], 10.5)], REQUEST)
    with pytest.raises(sizing.SizingError, match="does not move"):
        sizing.correct(model, REQUEST, chosen)
    assert len(model.transients) == 2


@pytest.mark.parametrize("extra_um2", [0.0, 150.0, 2500.0])
def test_the_largest_side_is_the_greatest_grid_side_within_the_area(monkeypatch, extra_um2):
    """A stage of (side + 9 um) by (side + 4 um) plus extra_um2: the side found keeps 3 stages within 0.01 mm2, and one grid step more does not."""
    def area(nfet, res_l, side):
        return (side + 9) * (side + 4) + extra_um2

    monkeypatch.setattr(sizing, "stage_area_um2", area)
    side = sizing.largest_side(3, sizing.NFETS[0], 10.5)
    assert 3 * area(None, None, side) <= sizing.AREA_MAX_UM2 < 3 * area(None, None, sizing.snap(side + sizing.SIDE_GRID_UM))


def test_no_side_fits_where_the_smallest_stage_is_too_large(monkeypatch):
    monkeypatch.setattr(sizing, "stage_area_um2", lambda nfet, res_l, side: 3400.0 + side)
    assert sizing.largest_side(3, sizing.NFETS[0], 10.5) is None
    monkeypatch.setattr(sizing, "stage_area_um2", lambda nfet, res_l, side: 3333.0 + 100 * (side - sizing.MIM_MIN_UM))
    assert sizing.largest_side(3, sizing.NFETS[0], 10.5) == sizing.MIM_MIN_UM


def test_a_stage_smaller_than_its_mim_fails(monkeypatch):
    monkeypatch.setattr(sizing, "stage_area_um2", lambda nfet, res_l, side: 10.0)
    with pytest.raises(sizing.SizingError, match="less area than the MiM itself"):
        sizing.largest_side(3, sizing.NFETS[0], 10.5)


@pytest.mark.parametrize("values, least, greatest", [({"a": 1.0, "b": 2.0, "c": 3.0}, "a", "c"), ({"c": 3.0, "b": 2.0, "a": 1.0}, "a", "c"),
                                                     ({"b": 2.0, "a": 1.0, "c": 3.0}, "a", "c"), ({"a": 2.0, "b": 2.0}, "a", "a")])
def test_extremes_in_any_order(values, least, greatest):
    assert sizing.extremes(values) == (least, greatest)


def test_extremes_of_nothing_fail():
    with pytest.raises(sizing.SizingError, match="no values"):
        sizing.extremes({})


@pytest.mark.parametrize("low, high, expected", [(10e6, 36e6, (0.0, 0.0)), (9.99e6, 36e6, (-0.001, 0.0)), (12e6, 36.036e6, (0.2, -0.001))])
def test_margins_just_past_each_end(low, high, expected):
    assert sizing.margins(low, high) == pytest.approx(expected)


def test_the_centred_frequency_balances_both_margins():
    tt, low, high = 20e6, 12e6, 34e6
    centre = sizing.centred(tt, [(low, 10e6)], [(high, 36e6)])
    below, above = sizing.margins(low * centre / tt, high * centre / tt)
    assert below == pytest.approx(above)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_centre_takes_the_tightest_limits_in_either_order(order):
    """The window's ends and the tt row: the tt row's upper limit binds here, whichever comes first."""
    lows = [[(16e6, 10e6), (20e6, 16e6)][k] for k in order]
    highs = [[(25e6, 36e6), (20.6e6, 24e6)][k] for k in order]
    centre = sizing.centred(20e6, lows, highs)
    scale = centre / 20e6
    tightest_low = min(value * scale / limit - 1 for value, limit in lows)
    tightest_high = min(1 - value * scale / limit for value, limit in highs)
    assert tightest_low == pytest.approx(tightest_high)
    assert tightest_low == pytest.approx(20e6 * scale / 16e6 - 1) and tightest_high == pytest.approx(1 - 20.6e6 * scale / 24e6)


def test_a_centre_without_limits_fails():
    with pytest.raises(sizing.SizingError, match="a lower and an upper limit"):
        sizing.centred(20e6, [], [(25e6, 36e6)])


def window_entries(order):
    entries = [{"point": "p1", "starts": True, "schematic_hz": 30e6, "extracted_hz": 28e6, "idd_a": 60e-6, "least_gain": 4.0, "critical_gain": 2.0, "stage": 1},
               {"point": "p2", "starts": True, "schematic_hz": 12e6, "extracted_hz": 11e6, "idd_a": 30e-6, "least_gain": 3.0, "critical_gain": 2.0, "stage": 2},
               {"point": "tt, 27 C, 1.8 V", "starts": True, "schematic_hz": 20e6, "extracted_hz": 19e6, "idd_a": 40e-6, "least_gain": 6.0,
                "critical_gain": 2.0, "stage": 3}]
    return [entries[k] for k in order]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_window_finds_its_points_in_any_order(order):
    summary = sizing.summarize(window_entries(order), REQUEST.idd_max_a, "tt, 27 C, 1.8 V")
    assert summary["schematic"]["least_at"] == "p2" and summary["schematic"]["greatest_at"] == "p1"
    assert summary["extracted"]["least_hz"] == 11e6 and summary["extracted"]["greatest_hz"] == 28e6
    assert summary["least_gain"]["point"] == "p2" and summary["least_gain"]["ratio"] == 1.5
    assert summary["greatest_current"]["point"] == "p1"
    assert summary["greatest_current"]["with_buffer_a"] == pytest.approx(60e-6 + sizing.BUFFER_ALLOWANCE_A)
    assert summary["misses"] == []


def test_the_window_says_what_misses():
    entries = window_entries((0, 1, 2))
    entries[1] = dict(entries[1], extracted_hz=9.9e6, least_gain=2.4)
    entries.append({"point": "p4", "starts": False, "reason": "does not start at p4"})
    summary = sizing.summarize(entries, 70e-6, "tt, 27 C, 1.8 V")
    assert summary["misses"] == [
        "does not start at p4",
        "extracted: the least frequency 9.9 MHz at p2 lies outside 10 to 36 MHz",
        "the start-up margin at p2 is 1.2, under 1.3",
        "75 uA at p1 with the buffer's allowance is over the budget of 70 uA"]


# the search on the stand-in

def test_the_search_picks_a_candidate_that_narrows_the_spread():
    model = Fake()
    layout, record = sizing.size(REQUEST, model)
    chosen = record["chosen"]
    first = [found for found in record["candidates"] if found["nfet"] == dataclasses.asdict(sizing.NFETS[0]) and found["reach"] == "ok"]
    picked = [found for found in record["candidates"] if found["nfet"] == chosen["nfet"] and found["load_l_um"] == chosen["load_l_um"]][0]
    assert picked["worst"] >= max(found["worst"] for found in first)
    assert picked["start_ratio"] >= sizing.START_MARGIN and picked["current_a"] <= sizing.IDD_MAX_A
    assert len(record["points"]) == 99 and record["transients"] == len(record["secant"]) + 3
    assert {entry["variant"] for entry in record["confirmed"]} == {"extracted", "schematic", "as_built"}


def test_a_budget_that_holds_at_tt_but_not_at_the_greatest_current_point_is_refused():
    model = Fake()
    layout = sizing.make_ring(3, sizing.NFETS[5], 10.5, 7.0, 1.8, 6.7)
    at_tt = model.steady(layout, REQUEST.tt)["idd_a"] + sizing.BUFFER_ALLOWANCE_A
    at_fast = model.steady(layout, sizing.FAST_POINT)["idd_a"] + sizing.BUFFER_ALLOWANCE_A
    assert at_tt < at_fast
    budget = (at_tt + at_fast) / 2
    request = sizing.Request(3, 20e6, 1.8, idd_max_a=budget)
    screened = [sizing.screen(model, request, sizing.NFETS[5], 10.5)]
    with pytest.raises(sizing.SizingError, match="starts with margin draws more than --idd-max"):
        sizing.choose(screened, request)


class WeakWhenShort(Fake):
    """The stand-in, which does not start with less than 2 um of load."""

    def start(self, layout, point):
        stage = layout.stages[0]
        if stage.res.segments * stage.res.l_um < 2.0:
            raise ring.DoesNotStart(f"does not start at {point}: too little gain")
        return super().start(layout, point)


@pytest.mark.parametrize("target, model, segments, says", [
    (10e9, Fake(gain=100.0), 1, r"even the shortest load tried, 1 x 0.35 x 1.05 um of res_xhigh_po, runs below it .* it needs a shorter "
                                r"resistor or a MiM below capm.1"),
    (10e9, Fake(gain=100.0), 2, r"even the shortest load tried, 2 x 0.35 x 0.525 um of res_xhigh_po, runs below it"),
    (10e9, WeakWhenShort(gain=100.0), 2, "down to 2.1 um of resistor, and a shorter resistor leaves too little gain to start at tt, 27 C, 1.8 V"),
    (2e5, Fake(), 2, "needs more than the specification's 10000 um2"),
    (20e6, Fake(area_um2=300.0), 2, "needs more than the specification's 10000 um2"),
], ids=["one_segment_at_its_least", "two_segments_at_their_least", "short_resistor_too_weak", "area_slow", "area_no_room"])
def test_unreachable_targets_are_refused(target, model, segments, says):
    with pytest.raises(sizing.SizingError, match=says):
        sizing.size(sizing.Request(3, target, 1.8, segments=segments), model)


class DiesWhenCold(Fake):
    """The large-signal model's swing dies at the slow end for the longest nfet only."""

    def steady(self, layout, point):
        if point == sizing.SLOW_POINT and layout.stages[0].nfet == sizing.NFETS[-1]:
            raise ring.DoesNotSustain("the swing in the large-signal model decays: the ring does not sustain in it")
        return super().steady(layout, point)


def test_a_candidate_that_does_not_sustain_is_passed_over():
    """One pair whose large-signal model dies is marked and the search goes on with the others."""
    model = DiesWhenCold()
    layout, record = sizing.size(REQUEST, model)
    dead = [found for found in record["candidates"] if found["nfet"] == dataclasses.asdict(sizing.NFETS[-1]) and found["reach"] == "start"]
    assert dead and all(found["why"] == "does not sustain" and found["point"] == str(sizing.SLOW_POINT) for found in dead)
    assert record["chosen"]["nfet"] != dataclasses.asdict(sizing.NFETS[-1])


def test_a_window_point_that_does_not_sustain_is_a_miss():
    class DiesAtOnePoint(Fake):
        def steady(self, layout, point):
            if point == ring.Point("fs", 125.0, 1.62):
                raise ring.DoesNotSustain("the swing in the large-signal model decays: the ring does not sustain in it")
            return super().steady(layout, point)

    layout = sizing.make_ring(3, sizing.NFETS[0], 10.5, 11.0, 1.8, 0.0)
    entry = sizing.window_point(DiesAtOnePoint(), layout, ring.Point("fs", 125.0, 1.62), 6.7)
    assert entry == {"point": "fs, 125 C, 1.62 V", "starts": False, "reason": "does not sustain at fs, 125 C, 1.62 V"}
    assert sizing.summarize(window_entries((0, 1, 2)) + [entry], REQUEST.idd_max_a, "tt, 27 C, 1.8 V")["misses"] == [entry["reason"]]


class WeakWhenHot(Fake):
    """Gain below the critical gain at the hot, slow, resistor-low, low-supply point only."""

    def start(self, layout, point):
        found = super().start(layout, point)
        if point == sizing.LEAST_GAIN_POINT:
            raise ring.DoesNotStart(f"does not start at {str(point)}: no right-half-plane root with a non-zero imaginary part")
        return found


def test_a_ring_too_weak_at_the_least_gain_point_does_not_start():
    """Design review R8: the margin is judged at the hot, slow, resistor-low point, not at the slow cold corner."""
    with pytest.raises(ring.DoesNotStart, match="does not start at ss_rlow_clow, 125 C, 1.62 V"):
        sizing.size(REQUEST, WeakWhenHot())


def test_the_command_exits_non_zero_where_the_ring_does_not_start(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizing, "Estimates", lambda **_: WeakWhenHot())
    out = tmp_path / "ring.yaml"
    code = cli.main(["ring", "--stages", "3", "--target", "20MHz", "--vdd", "1.8", "-o", str(out)])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == "" and not out.exists()
    assert "does not start at ss_rlow_clow, 125 C, 1.62 V" in captured.err


@pytest.mark.parametrize("request_, says", [
    (sizing.Request(2, 20e6, 1.8), "--stages 2 stages"), (sizing.Request(1, 20e6, 1.8), "--stages 1 stages"),
    (sizing.Request(3, -20e6, 1.8), "--target must be"), (sizing.Request(3, math.nan, 1.8), "--target must be"),
    (sizing.Request(3, 20e6, 2.5), "--vdd 2.5 V"), (sizing.Request(3, 20e6, 1.8, idd_max_a=10e-6), "leaves nothing"),
    (sizing.Request(3, 20e6, 1.8, wiring_ff=-1.0), "--wiring-ff"),
], ids=["two", "one", "negative", "nan", "vdd", "budget", "wiring"])
def test_requests_that_cannot_be_sized_are_refused(request_, says):
    with pytest.raises(sizing.SizingError, match=says):
        request_.check()


# the command

@pytest.fixture
def stand_in(monkeypatch):
    model = Fake()
    monkeypatch.setattr(sizing, "Estimates", lambda **_: model)
    return model


SIZE = ["--stages", "3", "--vdd", "1.8", "-o", "OUT"]


@pytest.mark.parametrize("words, says", [
    (SIZE + ["--target", "20MV"], "--target"), (SIZE + ["--target", "-20MHz"], "--target"), (SIZE + ["--target", "nan"], "--target"),
    (["--stages", "2", "--vdd", "1.8", "-o", "OUT", "--target", "20MHz"], "--stages 2 stages"),
    (["--stages", "3.5", "--vdd", "1.8", "-o", "OUT", "--target", "20MHz"], "not a whole number"),
    (SIZE + ["--target", "20MHz", "--corner", "ss"], "--corner goes with --check"),
    (["--check", "designs/ring.yaml", "--target", "20MHz", "-o", "OUT"], "give one of"), (["--vdd", "1.8", "-o", "OUT"], "give one of"),
    (["--target", "20MHz", "--vdd", "1.8", "-o", "OUT"], "--target needs --stages"),
], ids=["unit", "negative", "nan", "even", "fraction", "corner", "both", "neither", "no_stages"])
def test_garbled_sizing_commands_are_refused(tmp_path, capsys, stand_in, words, says):
    out = tmp_path / "ring.yaml"
    code = cli.main(["ring", *[str(out) if word == "OUT" else word for word in words]])
    captured = capsys.readouterr()
    assert code == 2 and captured.out == "" and len(captured.err.splitlines()) == 1, captured.err
    assert says in captured.err
    assert not out.exists() and stand_in.calls == []


def test_an_output_in_a_missing_folder_is_refused_before_the_sizing(tmp_path, capsys, stand_in):
    out = tmp_path / "nofolder/ring.yaml"
    code = cli.main(["ring", "--stages", "3", "--target", "20MHz", "--vdd", "1.8", "-o", str(out)])
    captured = capsys.readouterr()
    assert code == 2 and captured.out == "" and captured.err == f"bobtau: error: -o {out}: no folder {out.parent}\n"
    assert stand_in.calls == [] and not out.parent.exists()


def test_the_command_writes_a_file_that_reads_back(tmp_path, capsys, stand_in):
    out = tmp_path / "ring.yaml"
    code = cli.main(["ring", "--stages", "3", "--target", "20MHz", "--vdd", "1.8", "-o", str(out)])
    printed = capsys.readouterr().out
    assert code in (0, 3)
    for words in ("window over the specification's 99 points", "low margin", "transients at tt as built", "confirming transients",
                  "start-up margin", "wrote"):
        assert words in printed
    text = out.read_text()
    assert text.splitlines()[0] == f"# written by `bobtau ring --stages 3 --target 20MHz --vdd 1.8 -o {out}`; do not edit, regenerate"
    loaded = design.load(out)
    assert loaded.kind == "ring" and len(loaded.stages) == 3 and all(stage.wiring_ff == sizing.WIRING_FF for stage in loaded.stages)
    record = loaded.record
    assert record["target_hz"] == 20e6 and set(record["window"]) >= {"schematic", "extracted", "least_gain", "greatest_current", "misses"}
    assert stand_in.steady(loaded, REQUEST.tt)["freq_hz"] == pytest.approx(record["tt_as_built_hz"], rel=1e-5)


def test_a_missed_window_writes_the_file_and_says_so(tmp_path, capsys, monkeypatch):
    model = Fake()
    monkeypatch.setattr(sizing, "Estimates", lambda **_: model)
    out = tmp_path / "ring.yaml"
    code = cli.main(["ring", "--stages", "3", "--target", "34MHz", "--vdd", "1.8", "-o", str(out), "--json"])
    found = json.loads(capsys.readouterr().out)
    assert code == 3 and out.exists() and found["window"]["misses"]


# the default design, against bobtau's own estimate

@pytest.fixture(scope="module")
def default_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("default")


def test_the_default_design_reads_back_to_its_estimate(default_cache, capsys):
    """designs/ring.yaml at tt through --check (one launch) gives the tt frequency its sizing recorded."""
    path = ROOT / "designs/ring.yaml"
    assert path.read_text().splitlines()[0].startswith("# written by `bobtau ring --stages 3 --target ")
    loaded = design.load(path)
    assert cli.main(["ring", "--check", str(path), "--cache", str(default_cache), "--json"]) == 0
    found = json.loads(capsys.readouterr().out)
    assert found["launches"] == 1
    print(f"\nthe default design at tt: {found['steady']['freq_hz'] / 1e6:.4f} MHz, recorded {loaded.record['tt_as_built_hz'] / 1e6:.4f} MHz")
    assert found["steady"]["freq_hz"] == pytest.approx(loaded.record["tt_as_built_hz"], rel=1e-5)
    assert loaded.record["window"]["misses"] == []


def test_the_couplings_and_the_periphery_against_an_ngspice_transient(default_cache, tmp_path):
    """designs/ring.yaml at tt, its couplings, headers, start and buffer devices explicit in the
    transient's deck: the large-signal estimate within 0.5 %. The launch is the one above, cached."""
    loaded = design.load(ROOT / "designs/ring.yaml")
    assert loaded.couplings_ff and loaded.periphery
    model = sizing.Estimates(cache=default_cache, transients_folder=tmp_path)
    estimate = model.steady(loaded, sizing.TT)["freq_hz"]
    measured = model.transient(loaded, sizing.TT, estimate, "tt")["freq_hz"]
    deck = (tmp_path / "1_tt/deck.sp").read_text()
    assert all(f"cc{j + 1}_{k + 1} n{j + 1} n{k + 1}" in deck for (j, k), _ in loaded.couplings_ff)
    assert all(f"xmh{k} h{k} 0 vdd vdd" in deck for k in (1, 2, 3)) and "xmb1n b1 n2 0 0" in deck
    print(f"\nestimate {estimate / 1e6:.4f} MHz, transient {measured / 1e6:.4f} MHz")
    assert model.launches == 1
    assert estimate == pytest.approx(measured, rel=0.005)


# the screening and the window step their rings together

# two that reach the target with unequal sides, one that does not start at the least-gain point, one that needs a MiM below capm.1
PAIRS = [(sizing.NFETS[0], 10.5), (sizing.NFETS[2], 5.0), (sizing.NFETS[6], 21.0), (sizing.NFETS[5], 10.5)]


def test_pairs_screened_together_give_each_pair_alone_in_either_order():
    alone = [sizing.screen(Fake(), REQUEST, nfet, res_l) for nfet, res_l in PAIRS]
    assert [found["reach"] for found in alone] == ["ok", "start", "mim", "ok"] and alone[0]["side_um"] != alone[3]["side_um"]
    assert sizing.screen_all(Fake(), REQUEST, PAIRS) == alone
    assert sizing.screen_all(Fake(), REQUEST, PAIRS[::-1]) == alone[::-1]


def test_points_in_one_window_give_each_point_alone_in_either_order():
    layout = sizing.make_ring(3, sizing.NFETS[5], 10.5, 3.0, 1.8, 0.0)
    points = [sizing.SLOW_POINT, REQUEST.tt, sizing.FAST_POINT, sizing.LEAST_GAIN_POINT]
    alone = [sizing.window_point(DiesWhenCold(), layout, point, 6.7) for point in points]
    assert sizing.window(DiesWhenCold(), layout, points, 6.7) == alone
    assert sizing.window(DiesWhenCold(), layout, points[::-1], 6.7) == alone[::-1]


# bobtau ring --window

def window_command(tmp_path, capsys, model, *words):
    code = cli.main(["ring", "--window", *words, "--cache", str(tmp_path / "cache")])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("case", [case for case in yaml.safe_load((ROOT / "tests/cases/ring_refused.yaml").read_text())
                                  if not case.get("options")], ids=lambda case: case["name"])
def test_a_bad_file_for_the_window_is_refused_with_one_line(tmp_path, capsys, stand_in, case):
    path = tmp_path / "ring.yaml"
    if not case.get("missing"):
        path.write_text(case["text"])
    code, out, err = window_command(tmp_path, capsys, stand_in, str(path))
    assert code == 2 and out == "" and len(err.splitlines()) == 1, err
    assert case["says"] in err
    assert stand_in.calls == []


@pytest.mark.parametrize("words, says", [
    (["designs/cs_stage.yaml"], "not a ring file"),
    (["designs/ring.yaml", "--corner", "ss"], "--window takes none of --corner"),
    (["designs/ring.yaml", "--vdd", "1.62"], "--window takes none of --vdd"),
    (["designs/ring.yaml", "-o", "OUT"], "--window takes none of --out"),
    (["designs/ring.yaml", "--target", "20MHz"], "give one of"),
    (["designs/ring.yaml", "--check", "designs/ring.yaml"], "give one of"),
], ids=["stage", "corner", "vdd", "out", "target", "check"])
def test_the_window_takes_a_ring_file_and_no_point(tmp_path, capsys, stand_in, words, says):
    code, out, err = window_command(tmp_path, capsys, stand_in, *[str(ROOT / word) if word.startswith("designs/") else word for word in words])
    assert code == 2 and out == "" and len(err.splitlines()) == 1, err
    assert says in err and stand_in.calls == []


def test_the_window_of_a_sized_file_is_the_window_its_sizing_recorded(tmp_path, capsys, stand_in):
    out = tmp_path / "ring.yaml"
    assert cli.main(["ring", "--stages", "3", "--target", "20MHz", "--vdd", "1.8", "-o", str(out), "--json"]) == 0
    sized = json.loads(capsys.readouterr().out)
    code, printed, err = window_command(tmp_path, capsys, stand_in, str(out), "--json")
    found = json.loads(printed)
    assert code == 0 and err == ""
    for key in ("schematic", "extracted", "least_gain", "greatest_current"):
        for name, value in sized["window"][key].items():
            assert found[key][name] == (pytest.approx(value, rel=1e-9) if isinstance(value, float) else value), (key, name)
    assert found["misses"] == sized["window"]["misses"] == []
    assert [entry["point"] for entry in found["points"]] == [str(point) for point in sizing.spec_points()]
    code, printed, _ = window_command(tmp_path, capsys, stand_in, str(out))
    assert code == 0
    for words in ("window over the specification's 99 points", "schematic", "extracted", "start-up margin", "current:",
                  "the window, the tt row, the start-up margin and the current are met"):
        assert words in printed


def test_a_window_that_misses_says_where_and_exits_one(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizing, "Estimates", lambda **_: WeakWhenHot())
    code, printed, _ = window_command(tmp_path, capsys, None, str(ROOT / "designs/ring.yaml"))
    assert code == 1
    assert "the window misses:" in printed and "does not start at ss_rlow_clow, 125 C, 1.62 V" in printed
    monkeypatch.setattr(sizing, "Estimates", lambda **_: Fake(gain=1.0))
    code, printed, _ = window_command(tmp_path, capsys, None, str(ROOT / "designs/ring.yaml"), "--json")
    found = json.loads(printed)
    assert code == 1 and "schematic" not in found and len(found["misses"]) == len(sizing.spec_points())


# a wiring figure a stage

def test_a_wiring_figure_a_stage_goes_to_its_stage(tmp_path):
    request = sizing.Request(3, 20e6, 1.8, wiring_ff=(14.0, 21.2, 15.6))
    layout, record = sizing.size(request, Fake())
    assert [stage.wiring_ff for stage in layout.stages] == [14.0, 21.2, 15.6]
    path = tmp_path / "ring.yaml"
    sizing.write(path, layout, record, "bobtau ring --stages 3 --target 20MHz --vdd 1.8 --wiring-ff 14,21.2,15.6")
    assert [stage.wiring_ff for stage in design.load(path).stages] == [14.0, 21.2, 15.6]
    assert record["wiring_ff"] == [14.0, 21.2, 15.6]
    assert "14, 21.2, 15.6 fF of wiring a node" in sizing.report(record, path)


def test_one_figure_or_one_a_stage_give_the_same_sizing_when_equal():
    one = sizing.size(sizing.Request(3, 20e6, 1.8, wiring_ff=9.0), Fake())[0]
    each = sizing.size(sizing.Request(3, 20e6, 1.8, wiring_ff=(9.0, 9.0, 9.0)), Fake())[0]
    assert one.stages == each.stages


@pytest.mark.parametrize("figures, says", [((14.0, 21.2), "gives 2 figures; give one, or one a stage"),
                                           ((14.0, -1.0, 15.6), "must be a capacitance of zero or more")])
def test_a_wrong_wiring_list_is_refused(figures, says):
    with pytest.raises(sizing.SizingError, match=says):
        sizing.Request(3, 20e6, 1.8, wiring_ff=figures).check()


def test_the_command_reads_a_wiring_list_and_refuses_a_garbled_one(capsys):
    assert cli._wiring("14,21.2,15.6") == (14.0, 21.2, 15.6) and cli._wiring("6.7") == 6.7
    assert cli.main(["ring", "--stages", "3", "--target", "20MHz", "--vdd", "1.8", "--wiring-ff", "14,x,15"]) == 2
    assert "--wiring-ff: can't read 'x'" in capsys.readouterr().err
