import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from bobtau import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
RING = ROOT / "cells/bobtau_ring.spice"


def load(name):
    found = importlib.util.spec_from_file_location(name, ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


tran = load("tran")
off = load("off")

VDD = 1.8
NS = 1e-9
TIME = np.linspace(0, tran.STOP_S, round(tran.STOP_S / tran.STEP_S) + 1)
MIDDLE = 0.9
PERIOD = 50 * NS


# test waveforms on the bench's own 0.1 ns grid
def clock(times, high=VDD, low=0.0, levels=None):
    """OUT from 0 V with 1 ns ramps centred on the given edge times, alternating high and low; levels overrides each edge's level."""
    if levels is None:
        levels = [high if k % 2 == 0 else low for k in range(len(times))]
    points, values, level = [0.0], [0.0], 0.0
    for time, after in zip(times, levels):
        points += [time - 0.5 * NS, time + 0.5 * NS]
        values += [level, after]
        level = after
    points.append(tran.STOP_S)
    values.append(level)
    return np.interp(TIME, points, values)


def edge_times(first, period=PERIOD, duty=0.5, last=tran.STOP_S - NS):
    """Rising edges at first + k period and falling edges duty of a period later, up to last."""
    times = [first + k * period + offset for k in range(int(tran.STOP_S / period) + 1) for offset in (0, duty * period)]
    return [time for time in times if time <= last + 1e-3 * NS]


def node(reference, period=PERIOD, amplitude=0.6, ratio=1.0, final=None):
    """A ring node swinging about MIDDLE, through it at reference; from final on, its amplitude times ratio."""
    scale = np.where(TIME >= final, ratio, 1.0) if final is not None else 1.0
    return MIDDLE + amplitude * scale * np.sin(2 * math.pi * (TIME - reference) / period)


def steady(period=PERIOD, reference=0.0):
    return node(reference, period)


def wave(out, nodes=None, idd=None, en=None):
    if nodes is None:
        nodes = {name: steady() for name in tran.NODES}
    if idd is None:
        idd = np.where(TIME < 100 * NS, 100e-6, 40e-6 + 20e-6 * np.sin(2 * math.pi * TIME / PERIOD))
    if en is None:
        en = np.interp(TIME, [0, tran.EN_AT_S, tran.EN_AT_S + tran.EN_EDGE_S, tran.STOP_S], [0, 0, VDD, VDD])
    return tran.Wave(TIME, out, en, nodes, idd)


SUSTAINED = edge_times(70.5 * NS)


def figures(record):
    return record["figures"]


def test_a_sustained_clock():
    record = tran.measure(wave(clock(SUSTAINED)), VDD)
    found = figures(record)
    assert record["no_clock"] is None and record["edges"] == 50
    assert found["freq_mhz"] == pytest.approx(20.0, rel=1e-9)
    assert found["start_ns"] == pytest.approx(100.0, abs=1e-6)
    assert found["first_edge_ns"] == pytest.approx(50.0, abs=1e-6)
    assert found["duty_pct"] == pytest.approx(50.0, abs=1e-6)
    # whole periods only: the 100 uA before 100 ns and the sine's part periods stay out
    assert found["idd_ua"] == pytest.approx(40.0, rel=1e-6)
    assert list(found) == ["freq_mhz", "start_ns", "first_edge_ns", "idd_ua", "duty_pct"]


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty(duty):
    found = figures(tran.measure(wave(clock(edge_times(70.5 * NS, duty=duty))), VDD))
    assert found["duty_pct"] == pytest.approx(100 * duty, abs=1e-6)
    assert found["freq_mhz"] == pytest.approx(20.0, rel=1e-9)


def test_the_frequency_is_taken_over_the_last_five_periods():
    early = edge_times(70.5 * NS, period=60 * NS, last=900 * NS)
    late = edge_times(early[-1] + 60 * NS, last=tran.STOP_S - NS)
    found = figures(tran.measure(wave(clock(early + late)), VDD))
    assert found["freq_mhz"] == pytest.approx(20.0, rel=1e-9)
    assert found["start_ns"] == pytest.approx(110.0, abs=1e-6)


def test_the_decaying_ring_of_review_s1():
    """OUT toggles to the stop time on a ring whose nodes lose 3.4 % a cycle (doc/studies/decaying_ring, ring A)."""
    decay = np.exp(np.log(0.966) * (TIME - 70.5 * NS) / PERIOD)
    nodes = {name: MIDDLE + 0.6 * np.minimum(decay, 1) * np.sin(2 * math.pi * TIME / PERIOD + k) for k, name in enumerate(tran.NODES)}
    idd = np.where(TIME < 1150 * NS, 40e-6, 25e-6)
    record = tran.measure(wave(clock(SUSTAINED), nodes, idd), VDD)
    found = figures(record)
    assert min(record["swing_ratio"].values()) == pytest.approx(0.966**5, abs=0.005)
    assert re.match(r"n\d swings 0\.8", record["no_clock"])
    assert found["freq_mhz"] == 0 and found["duty_pct"] == 0
    # the last 100 ns, not the whole periods
    assert found["idd_ua"] == pytest.approx(25.0, rel=1e-9)
    assert found["start_ns"] == pytest.approx(100.0, abs=1e-6) and found["first_edge_ns"] == pytest.approx(50.0, abs=1e-6)


def swings(ratios):
    """Nodes of SUSTAINED's phase whose last whole period has its ratio of the amplitude before."""
    end = SUSTAINED[-1]
    return {name: node(end, ratio=ratios.get(name, 1.0), final=end - PERIOD) for name in tran.NODES}


@pytest.mark.parametrize("name", tran.NODES)
@pytest.mark.parametrize("ratio, zero", [(0.951, False), (0.949, True)])
def test_the_swing_limit(name, ratio, zero):
    record = tran.measure(wave(clock(SUSTAINED), swings({name: ratio})), VDD)
    assert record["swing_ratio"][name] == pytest.approx(ratio, abs=1e-6)
    assert (figures(record)["freq_mhz"] == 0) == zero
    if zero:
        assert record["no_clock"].startswith(f"{name} swings")


@pytest.mark.parametrize("ratios, worst", [({"n1": 0.94, "n3": 0.9}, "n3"), ({"n1": 0.9, "n3": 0.94}, "n1")])
def test_the_worst_node_is_named(ratios, worst):
    record = tran.measure(wave(clock(SUSTAINED), swings(ratios)), VDD)
    assert record["no_clock"].startswith(f"{worst} swings 0.9 ")


@pytest.mark.parametrize("earlier, last, sustained", [(0.0, 0.0, False), (0.0, 0.6, True)], ids=["flat", "growing_from_flat"])
def test_a_node_flat_five_periods_earlier(earlier, last, sustained):
    end = SUSTAINED[-1]
    nodes = {name: steady(reference=end) for name in tran.NODES}
    nodes["n2"] = np.where(TIME >= end - PERIOD, node(end, amplitude=last), MIDDLE) if last else np.full_like(TIME, MIDDLE)
    record = tran.measure(wave(clock(SUSTAINED), nodes), VDD)
    assert (figures(record)["freq_mhz"] > 0) == sustained
    assert record["swing_ratio"]["n2"] == (math.inf if sustained else 0)


@pytest.mark.parametrize("first, zero", [(50.1 * NS, False), (49.9 * NS, True)], ids=["just_under_a_period", "just_over_a_period"])
def test_a_clock_that_stops_early(first, zero):
    """Edges 25 ns apart from first, the last at 1250.1 or 1249.9 ns: 49.9 or 50.1 ns before the stop time."""
    times = edge_times(first, last=1250.1 * NS)
    record = tran.measure(wave(clock(times), {name: steady(reference=times[-1]) for name in tran.NODES}), VDD)
    assert (tran.STOP_S - times[-1]) / NS == pytest.approx(49.9 if not zero else 50.1)
    assert (figures(record)["freq_mhz"] == 0) == zero
    if zero:
        assert "before the stop time" in record["no_clock"]
    else:
        assert figures(record)["freq_mhz"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("count, zero", [(7, False), (6, True)])
def test_two_whole_periods_after_the_third_edge(count, zero):
    """A 10 MHz ring whose OUT reaches 85 % of vdd until 995.5 ns and full swing from there."""
    slow = 100 * NS
    partial = edge_times(70.5 * NS, period=slow, last=950 * NS)
    full = edge_times(995.5 * NS, period=slow)[:count]
    out = clock(partial + full, levels=[0.85 * VDD if k % 2 == 0 else 0 for k in range(len(partial))] + [VDD if k % 2 == 0 else 0 for k in range(count)])
    nodes = {name: steady(period=slow, reference=995.5 * NS) for name in tran.NODES}
    record = tran.measure(wave(out, nodes), VDD)
    found = figures(record)
    assert record["edges"] == count
    assert found["start_ns"] == pytest.approx(1095.5 - 20.5, abs=1e-6)
    if zero:
        assert found["freq_mhz"] == 0 and record["no_clock"] == "1 whole OUT period after the third edge"
    else:
        assert found["freq_mhz"] == pytest.approx(10.0, rel=1e-9) and record["no_clock"] is None


def test_only_two_edges():
    record = tran.measure(wave(clock(SUSTAINED[:2])), VDD)
    found = figures(record)
    assert found["freq_mhz"] == 0 and found["duty_pct"] == 0
    assert found["start_ns"] == 1300 and found["first_edge_ns"] == pytest.approx(50.0, abs=1e-6)
    assert found["idd_ua"] == pytest.approx(40.0, rel=1e-3)


def test_no_edges():
    found = figures(tran.measure(wave(np.zeros_like(TIME)), VDD))
    assert found["freq_mhz"] == 0 and found["duty_pct"] == 0
    assert found["start_ns"] == 1300 and found["first_edge_ns"] == 1300


@pytest.mark.parametrize("high, low, full", [
    (0.85 * VDD, 0.0, False),
    (0.899 * VDD, 0.0, False),
    (0.901 * VDD, 0.0, True),
    (VDD, 0.101 * VDD, False),
    (VDD, 0.099 * VDD, True),
], ids=["85_percent", "just_under_90", "just_over_90", "just_over_10", "just_under_10"])
def test_full_swing(high, low, full):
    record = tran.measure(wave(clock(SUSTAINED, high=high, low=low)), VDD)
    # the first rise starts from the deck's 0 V, so it is full when high is
    assert record["edges"] == (50 if full else int(high > 0.9 * VDD))
    assert (figures(record)["freq_mhz"] > 0) == full
    if not full:
        assert figures(record)["start_ns"] == 1300


def test_a_ring_too_slow_to_compare_swings():
    slow = 210 * NS
    times = edge_times(70.5 * NS, period=slow)
    record = tran.measure(wave(clock(times), {name: steady(period=slow, reference=times[-1]) for name in tran.NODES}), VDD)
    assert figures(record)["freq_mhz"] == 0 and "can't be compared" in record["no_clock"]


def test_en_that_never_rises_fails():
    with pytest.raises(tran.BenchError, match="EN never rises"):
        tran.measure(wave(clock(SUSTAINED), en=np.zeros_like(TIME)), VDD)


def write_wave(path, columns, time=TIME):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))


def test_a_waveform_file_is_read(tmp_path):
    given = wave(clock(SUSTAINED))
    write_wave(tmp_path / "wave.txt", [given.out, given.en, *given.nodes.values(), -given.idd])
    read = tran.read_wave(tmp_path / "wave.txt")
    assert np.array_equal(read.out, given.out) and np.allclose(read.idd, given.idd, rtol=1e-15)
    assert figures(tran.measure(read, VDD)) == figures(tran.measure(given, VDD))


def garbled(path):
    path.write_text("time v(out)\n0 0\n")


@pytest.mark.parametrize("write, says", [
    (lambda path: None, "can't read the waveforms"),
    (garbled, "can't read the waveforms"),
    (lambda path: path.write_text(""), "no data"),
    (lambda path: write_wave(path, [TIME] * 5), "not time and value of 6 vectors"),
    (lambda path: np.savetxt(path, np.column_stack([TIME, TIME] * 5 + [TIME + 1e-12, TIME])), "not over one time scale"),
    (lambda path: write_wave(path, [TIME] * 5 + [np.where(TIME > 600 * NS, np.nan, TIME)]), "not a number"),
    (lambda path: write_wave(path, [TIME[:-1]] * 6, time=TIME[:-1]), "not from 0 to the stop time"),
    (lambda path: write_wave(path, [TIME] * 6, time=np.sort(TIME)[::-1]), "does not increase"),
    (lambda path: write_wave(path, [TIME[:-1]] * 6, time=TIME[1:]), "not from 0 to the stop time"),
], ids=["missing", "text", "empty", "columns", "scales", "nan", "short", "backwards", "late_start"])
def test_a_waveform_file_the_bench_cannot_use_fails(tmp_path, write, says):
    path = tmp_path / "wave.txt"
    write(path)
    with pytest.raises(tran.BenchError, match=says):
        tran.read_wave(path)


def setting(monkeypatch, tmp_path, netlist, **changes):
    (tmp_path / "header.spice").write_text("\n".join(spice.models("tt")) + "\n")
    env = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_PROCESS": "tt",
           "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path / "bench"),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_CLOAD": "5e-14"} | changes
    for name, value in env.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


@pytest.mark.parametrize("module", [tran, off], ids=["tran", "off"])
@pytest.mark.parametrize("changes, says", [
    ({"SIGNOFF_CLOAD": None}, "SIGNOFF_CLOAD not set"),
    ({"SIGNOFF_CLOAD": None, "SIGNOFF_DIR": None}, "SIGNOFF_DIR, SIGNOFF_CLOAD not set"),
    ({"SIGNOFF_CLOAD": "50f"}, "SIGNOFF_CLOAD = '50f' is not a number"),
    ({"SIGNOFF_CLOAD": "0"}, "SIGNOFF_CLOAD = '0' is not a positive value"),
    ({"SIGNOFF_CLOAD": "nan"}, "is not a positive value"),
    ({"SIGNOFF_NETLIST": "missing.spice"}, "No such file"),
], ids=["no_cload", "no_dir", "garbled_cload", "zero_cload", "nan_cload", "no_netlist"])
def test_a_run_the_bench_cannot_make_fails_with_one_line(tmp_path, monkeypatch, capsys, module, changes, says):
    setting(monkeypatch, tmp_path, RING, **changes)
    launched = spice.launches
    assert module.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and err.startswith(f"{module.__name__}: ") and says in err
    assert spice.launches == launched


@pytest.mark.parametrize("module", [tran, off], ids=["tran", "off"])
def test_a_netlist_without_a_corrected_resistor_fails(tmp_path, monkeypatch, capsys, module):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(".subckt bobtau_ring VDD VSS EN OUT\nXR1 VDD OUT VSS sky130_fd_pr__res_generic_po w=0.35 l=10.5\n.ends\n")
    setting(monkeypatch, tmp_path, netlist)
    launched = spice.launches
    assert module.main() == 1
    out, err = capsys.readouterr()
    assert out == "" and "no res_xhigh_po instance" in err and len(err.splitlines()) == 1
    assert spice.launches == launched


OFF_LOG = "idd_na = 1.3e+00\nn1_v = 1.0e-06\nn2_v = 1.8e+00\nn3_v = 1.9e-06\nout_v = 3.5e-07\n"


@pytest.mark.parametrize("log, says", [
    (OFF_LOG.replace("idd_na = 1.3e+00\n", ""), "printed n1_v, n2_v, n3_v, out_v of idd_na"),
    (OFF_LOG + "idd_na = 1.4e+00\n", "printed idd_na twice"),
    (OFF_LOG.replace("1.3e+00", "1.3e+00x"), "printed idd_na = '1.3e+00x'"),
    (OFF_LOG.replace("1.3e+00", "nan"), "printed idd_na = nan"),
    ("", "printed none"),
], ids=["missing", "twice", "garbled", "nan", "empty"])
def test_an_off_log_the_bench_cannot_use_fails(log, says):
    with pytest.raises(off.BenchError, match=re.escape(says)):
        off.read_log(log)


def test_an_off_log_is_read():
    assert off.read_log(OFF_LOG)["idd_na"] == 1.3


# OUT's first edge is at EN, so rise 10 to rise 15 lies in the steady clock
MEASURES = [
    "meas tran en_at when v(en)=0.9 rise=1",
    "meas tran out_first when v(out)=0.9 cross=1",
    "meas tran out_third when v(out)=0.9 cross=3",
    "meas tran rise_a when v(out)=0.9 rise=10",
    "meas tran fall_a when v(out)=0.9 fall=10",
    "meas tran rise_b when v(out)=0.9 rise=15",
    "meas tran idd_avg avg i(vdd) from=$&rise_a to=$&rise_b",
]


def test_the_tran_bench_against_ngspice_meas(tmp_path, monkeypatch, capsys):
    """tt, 27 C, 1.8 V: the bench's figures against ngspice's own measures of the same run, one launch."""
    setting(monkeypatch, tmp_path, RING)
    monkeypatch.chdir(ROOT)
    plain = tran.deck
    monkeypatch.setattr(tran, "deck", lambda *given: plain(*given).replace("\nwrdata ", "\n" + "\n".join(MEASURES) + "\nwrdata "))
    launched = spice.launches
    assert tran.main() == 0
    out, err = capsys.readouterr()
    assert err == "" and spice.launches - launched == 1
    print("\n" + out)
    found = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert list(found) == list(tran.FIGURES)

    log = (tmp_path / "bench/run/deck.log").read_text()
    meas = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", log, re.M) if name in {m.split()[2] for m in MEASURES}}
    period = (meas["rise_b"] - meas["rise_a"]) / 5
    high = meas["fall_a"] - meas["rise_a"]
    print(f"meas: period {period / NS:.4f} ns, high {high / NS:.4f} ns, first {(meas['out_first'] - meas['en_at']) / NS:.4f} ns, "
          f"third {(meas['out_third'] - meas['en_at']) / NS:.4f} ns, idd {-meas['idd_avg'] * 1e6:.4f} uA")
    assert found["freq_mhz"] == pytest.approx(1e-6 / period, rel=0.005)
    assert found["duty_pct"] == pytest.approx(100 * high / period, abs=0.5)
    assert found["first_edge_ns"] == pytest.approx((meas["out_first"] - meas["en_at"]) / NS, abs=0.01)
    assert found["start_ns"] == pytest.approx((meas["out_third"] - meas["en_at"]) / NS, abs=0.01)
    assert found["idd_ua"] == pytest.approx(-meas["idd_avg"] * 1e6, rel=0.01)
    assert found["first_edge_ns"] < found["start_ns"]
    record = json.loads((tmp_path / "bench/record.json").read_text())
    assert record["no_clock"] is None and min(record["swing_ratio"].values()) > 0.99


def test_the_off_bench(tmp_path, monkeypatch, capsys):
    """tt, 27 C, 1.8 V, one launch: EN low holds the defined start (0, vdd, 0) with OUT low."""
    setting(monkeypatch, tmp_path, RING)
    monkeypatch.chdir(ROOT)
    launched = spice.launches
    assert off.main() == 0
    out, err = capsys.readouterr()
    assert err == "" and spice.launches - launched == 1
    print("\n" + out)
    name, value = out.strip().split(" = ")
    assert name == "idd_na" and 0 < float(value) < 50
    record = json.loads((tmp_path / "bench/record.json").read_text())
    assert record["n1_v"] < 0.01 and record["n2_v"] > 1.79 and record["n3_v"] < 0.01 and record["out_v"] < 0.01


@pytest.mark.parametrize("name", ["tran", "off"])
def test_the_bench_as_signoff_starts_it_refuses_a_missing_variable(name):
    """As a script from the project's root, where it imports the shared module beside it."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, f"benches/{name}.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    names = ", ".join([*tran.bench.NAMES, "SIGNOFF_CLOAD"])
    assert done.stderr == f"{name}: {names} not set: run it as signoff's command bench\n"
