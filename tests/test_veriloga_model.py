import importlib.util
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from bobtau import spice
from bobtau.views import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "models/bobtau_ring.va"
SHEET = ROOT / "doc/datasheet.md"
TOLERANCE = 0.01
CLOAD = 5e-14
# the toggled instance: on at tran's EN edge, off at OFF_S, on again at AGAIN_S
OFF_S, AGAIN_S = 400e-9, 600e-9
TOGGLED_VDD = 1.8


def load(name):
    found = importlib.util.spec_from_file_location(name, ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


tran = load("tran")


def compile_model(folder):
    """models/bobtau_ring.va compiled by OpenVAF into folder; the .osdi path."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH; the model can't be compiled")
    osdi = folder / "bobtau_ring.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf could not compile {MODEL}: {(done.stdout + done.stderr).strip()[-400:]}")
    return osdi


def sheet():
    text = SHEET.read_text()
    return datasheet.parse_fit_points(text, SHEET), datasheet.parse_specification(text, SHEET)


def first_edge_ns(points, temp, vdd):
    """The datasheet's first-edge delay at a fit point."""
    found = [point["first_edge_ns"] for point in points if point["temp"] == temp and math.isclose(point["vdd"], vdd)]
    assert len(found) == 1, f"the datasheet has {len(found)} fit points at {temp:g} C, {vdd:g} V"
    return found[0]


def instance(name, vdd, en):
    return [f"vdd_{name} vdd_{name} 0 {vdd:.9g}", f"ven_{name} en_{name} 0 {en}", f"n{name} vdd_{name} 0 en_{name} out_{name} model",
            f"cload_{name} out_{name} 0 {CLOAD:.9g}"]


def probes(names):
    return [probe for name in names for probe in (f"v(out_{name})", f"v(en_{name})", f"i(vdd_{name})")]


# Each session compiles models/bobtau_ring.va into its own folder, because pytest runs before make views on a
# fresh clone. One launch runs every case: an instance a supply at each temperature, and instances with EN held
# low, toggled, and tied high from the operating point on.
# The fault veriloga_enable_sense runs this file.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{temp: {instance: Wave}} and the supplies, from one ngspice launch of the compiled model."""
    folder = tmp_path_factory.mktemp("veriloga_model")
    osdi = compile_model(folder)
    points, _ = sheet()
    temps = sorted({point["temp"] for point in points})
    vdds = sorted({point["vdd"] for point in points})
    step = f"pwl(0 0 {tran.EN_AT_S:.9g} 0 {tran.EN_AT_S + tran.EN_EDGE_S:.9g} {{vdd:.9g}})"
    toggle = (f"pwl(0 0 {tran.EN_AT_S:.9g} 0 {tran.EN_AT_S + tran.EN_EDGE_S:.9g} {TOGGLED_VDD:.9g} {OFF_S:.9g} {TOGGLED_VDD:.9g} "
              f"{OFF_S + tran.EN_EDGE_S:.9g} 0 {AGAIN_S:.9g} 0 {AGAIN_S + tran.EN_EDGE_S:.9g} {TOGGLED_VDD:.9g})")
    names = {f"s{k}": vdd for k, vdd in enumerate(vdds)} | {"off": TOGGLED_VDD, "toggled": TOGGLED_VDD, "tied": TOGGLED_VDD}
    cards = ["* the compiled Verilog-A model of bobtau_ring at the fit points, held off, toggled and tied on", ".model model bobtau_ring"]
    for name, vdd in names.items():
        en = {"off": "0", "toggled": toggle, "tied": f"{vdd:.9g}"}.get(name, step.format(vdd=vdd))
        cards += instance(name, vdd, en)
    cards += [".control", f"pre_osdi {osdi}"]
    for k, temp in enumerate(temps):
        cards += [f"option temp={temp:.9g}", f"tran {tran.STEP_S:.9g} {tran.STOP_S:.9g} 0 {tran.STEP_S:.9g}",
                  f"wrdata wave{k}.txt {' '.join(probes(names))}"]
    cards += [".endc", ".end"]
    spice.run("\n".join(cards), folder)
    waves = {}
    for k, temp in enumerate(temps):
        time, values = tran.read_columns(folder / f"wave{k}.txt", probes(names))
        waves[temp] = {name: tran.Wave(time, values[3 * j], values[3 * j + 1], {"out": values[3 * j]}, -values[3 * j + 2])
                       for j, name in enumerate(names)}
    return waves, names, {vdd: name for name, vdd in names.items() if name.startswith("s")}


def test_model_at_the_fit_points(runs):
    waves, _, by_supply = runs
    points, _ = sheet()
    assert len(points) == 9
    misses = []
    for point in points:
        found = tran.measure(waves[point["temp"]][by_supply[point["vdd"]]], point["vdd"])
        assert found["no_clock"] is None, f"the model runs no clock at {point['temp']:g} C, {point['vdd']:g} V: {found['no_clock']}"
        for name in tran.FIGURES:
            difference = found["figures"][name] / point[name] - 1
            if abs(difference) > TOLERANCE:
                misses.append(f"{name} at {point['temp']:g} C, {point['vdd']:g} V: model {found['figures'][name]:.6g}, "
                              f"datasheet {point[name]:.6g} ({difference:+.2%})")
    assert not misses, "the model misses the run's figures by more than 1 %: " + "; ".join(misses)


def test_en_low_holds_out_low_and_draws_the_disabled_current(runs):
    waves, supplies, _ = runs
    _, specification = sheet()
    disabled_na = float(specification["idd_disabled"]["tt"])
    for temp, found in waves.items():
        wave, vdd = found["off"], supplies["off"]
        assert wave.out.max() < tran.LOW * vdd, f"OUT ran with EN low: it reached {wave.out.max():.4g} V at {temp:g} C"
        drawn_na = wave.idd.mean() * 1e9
        assert math.isclose(drawn_na, disabled_na, rel_tol=TOLERANCE), \
            f"with EN low the model draws {drawn_na:.6g} nA at {temp:g} C, the datasheet's disabled current is {disabled_na:.6g} nA"


def test_en_toggled_restarts_with_the_first_edge_delay(runs):
    waves, supplies, _ = runs
    points, _ = sheet()
    vdd = supplies["toggled"]
    for temp, found in waves.items():
        wave = found["toggled"]
        first = first_edge_ns(points, temp, vdd)
        held = (wave.time > OFF_S + 5e-9) & (wave.time < AGAIN_S)
        assert wave.out[held].max() < tran.LOW * vdd, f"OUT ran with EN low after the toggle at {temp:g} C"
        again = wave.time >= AGAIN_S - 1e-9
        restarted = tran.Wave(wave.time[again] - wave.time[again][0], wave.out[again], wave.en[again], {}, wave.idd[again])
        en = tran.rising_crossing(restarted.time, restarted.en, vdd / 2)
        edges = tran.edges(restarted.time, restarted.out, vdd)
        assert en is not None and edges, f"no OUT edge after EN rose again at {temp:g} C"
        delay_ns = (edges[0][0] - en) * 1e9
        assert edges[0][1], "the first edge after EN rose again is a falling one"
        assert math.isclose(delay_ns, first, rel_tol=TOLERANCE), \
            f"after EN rose again at {temp:g} C the first edge came {delay_ns:.6g} ns later, not {first:.6g} ns"


def test_en_low_then_high_first_edge_rises(runs):
    """The first full-swing edge after EN rises is OUT rising, as in the ring, whose start devices hold OUT low."""
    waves, supplies, by_supply = runs
    for temp, found in waves.items():
        for vdd, name in by_supply.items():
            edges = tran.edges(found[name].time, found[name].out, vdd)
            assert edges and edges[0][1], f"the model's first edge at {temp:g} C, {vdd:g} V is not a rising one"


def test_en_high_at_the_operating_point_starts_at_time_zero(runs):
    """EN tied high counts as EN rising at time zero: the model has an operating point there and starts after the
    first-edge delay, where a state integrated since EN rose would have none."""
    waves, supplies, _ = runs
    points, _ = sheet()
    vdd = supplies["tied"]
    for temp, found in waves.items():
        wave = found["tied"]
        first = first_edge_ns(points, temp, vdd)
        edges = tran.edges(wave.time, wave.out, vdd)
        assert edges and edges[0][1], f"no rising OUT edge with EN tied high at {temp:g} C"
        assert math.isclose(edges[0][0] * 1e9, first, rel_tol=TOLERANCE), \
            f"with EN tied high at {temp:g} C the first edge came at {edges[0][0] * 1e9:.6g} ns, not {first:.6g} ns"
