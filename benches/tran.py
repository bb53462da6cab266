#!/usr/bin/env python3
import dataclasses
import json
import math
import sys
import warnings
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import bench  # noqa: E402
from bench import BenchError  # noqa: E402
from bobtau.waves import mean, window  # noqa: E402

EN_AT_S = 20e-9
EN_EDGE_S = 1e-9
# the specification's stop time, not the design's: 300 ns plus five periods at 5 MHz
STOP_S = 1300e-9
STEP_S = 0.1e-9
LOW, HIGH = 0.1, 0.9
PERIODS = 5
SUSTAINED = 0.95
EARLIER = 5
TAIL_S = 100e-9
NODES = ("n1", "n2", "n3")
PROBES = ("v(out)", "v(en)", *(f"v(xdut.{node})" for node in NODES), "i(vdd)")
FIGURES = ("freq_mhz", "start_ns", "first_edge_ns", "idd_ua", "duty_pct")


@dataclasses.dataclass
class Wave:
    time: np.ndarray
    out: np.ndarray
    en: np.ndarray
    nodes: dict
    idd: np.ndarray


def deck(header, corrected, vdd, temp, cload):
    return bench.ring_deck("* tran: bobtau_ring from EN rising at 20 ns, OUT loaded by cload", header, corrected, vdd,
                           f"ven en 0 pwl(0 0 {EN_AT_S:.9g} 0 {EN_AT_S + EN_EDGE_S:.9g} {vdd:.9g})", cload,
                           [f"option temp={temp:.9g}", f"tran {STEP_S:.9g} {STOP_S:.9g} 0 {STEP_S:.9g}", f"wrdata wave.txt {' '.join(PROBES)}"])


def read_columns(path, probes):
    """(time, [values of each probe]) of a wrdata file of the probes, over one increasing time scale from 0 to the stop time."""
    try:
        with warnings.catch_warnings():
            # an empty file is only a warning to numpy
            warnings.simplefilter("error")
            rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise BenchError(f"can't read the waveforms {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2 * len(probes):
        raise BenchError(f"the waveforms {path} are {rows.shape[0]} rows of {rows.shape[1]} columns, not time and value of {len(probes)} vectors")
    time = rows[:, 0]
    # wrdata writes the time before each vector
    if any(not np.array_equal(rows[:, 2 * k], time) for k in range(len(probes))):
        raise BenchError(f"the waveforms {path} are not over one time scale")
    if not np.isfinite(rows).all():
        raise BenchError(f"the waveforms {path} hold a value that is not a number")
    if not (np.diff(time) > 0).all():
        raise BenchError(f"the time of the waveforms {path} does not increase")
    if time[0] != 0 or abs(time[-1] - STOP_S) > STEP_S / 2:
        raise BenchError(f"the waveforms {path} run from {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns, not from 0 to the stop time")
    values = rows[:, 1::2]
    return time, [values[:, k] for k in range(len(probes))]


def read_wave(path):
    time, values = read_columns(path, PROBES)
    return Wave(time, values[0], values[1], {node: values[2 + k] for k, node in enumerate(NODES)}, -values[5])


def swing(time, values, start, stop):
    _, v = window(time, values, start, stop)
    return v.max() - v.min()


def rising_crossing(time, values, level):
    """The first time a waveform crosses level going up, or None."""
    above = values >= level
    found = np.flatnonzero(~above[:-1] & above[1:])
    if not found.size:
        return None
    k = found[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def edges(time, out, vdd):
    """OUT's full-swing edges as (time, rising): from below 10 % of vdd to above 90 %, or back, timed at the last vdd/2 crossing."""
    low, high, middle = LOW * vdd, HIGH * vdd, vdd / 2
    found, state, last = [], None, None
    for k in range(len(time)):
        if k and (out[k - 1] < middle) != (out[k] < middle):
            last = time[k - 1] + (middle - out[k - 1]) * (time[k] - time[k - 1]) / (out[k] - out[k - 1])
        if out[k] < low:
            if state == "high":
                found.append((last, False))
            state = "low"
        elif out[k] > high:
            if state == "low":
                found.append((last, True))
            state = "high"
    return found


def measure(wave, vdd):
    """The figures, and why freq_mhz is 0 where it is, from a run's waveforms."""
    en = rising_crossing(wave.time, wave.en, vdd / 2)
    if en is None:
        raise BenchError(f"EN never rises through vdd/2 ({vdd / 2:.6g} V)")
    found = edges(wave.time, wave.out, vdd)
    times = [time for time, _ in found]
    record = {"en_ns": en * 1e9, "edges": len(found), "edge_ns": [time * 1e9 for time in times], "swing_ratio": None, "no_clock": None}
    first_edge = times[0] - en if times else STOP_S
    start = times[2] - en if len(times) >= 3 else STOP_S

    # the clock must still run at the stop time
    whole = (len(times) - 3) // 2 if len(times) >= 3 else 0
    if len(times) < 3:
        record["no_clock"] = f"{len(times)} full-swing OUT edges, no third"
    elif whole < 2:
        record["no_clock"] = f"{whole} whole OUT period after the third edge"
    else:
        count = min(PERIODS, whole)
        begin, end = times[-1 - 2 * count], times[-1]
        period = (end - begin) / count
        if STOP_S - end > period:
            record["no_clock"] = f"the last full-swing OUT edge is {(STOP_S - end) * 1e9:.6g} ns before the stop time, more than a period ({period * 1e9:.6g} ns)"
        elif end - (EARLIER + 1) * period < en:
            record["no_clock"] = f"the last full-swing OUT edge is less than {EARLIER + 1} periods after EN, so the swing can't be compared"
        else:
            ratios = {}
            for node, values in wave.nodes.items():
                last = swing(wave.time, values, end - period, end)
                earlier = swing(wave.time, values, end - (EARLIER + 1) * period, end - EARLIER * period)
                ratios[node] = last / earlier if earlier > 0 else (math.inf if last > 0 else 0.0)
            record["swing_ratio"] = ratios
            worst = min(ratios, key=ratios.get)
            if ratios[worst] < SUSTAINED:
                record["no_clock"] = f"{worst} swings {ratios[worst]:.4g} of its swing {EARLIER} periods earlier"

    if record["no_clock"]:
        # No clock to take figures over: the current is the last 100 ns, and the duty 0 fails its row.
        freq, idd, duty = 0.0, mean(wave.time, wave.idd, STOP_S - TAIL_S, STOP_S), 0.0
    else:
        high = sum(times[k + 1] - times[k] for k in range(len(times) - 1 - 2 * count, len(times) - 1) if found[k][1])
        freq, idd, duty = 1 / period, mean(wave.time, wave.idd, begin, end), high / (end - begin)
    record["figures"] = dict(zip(FIGURES, (freq / 1e6, start * 1e9, first_edge * 1e9, idd * 1e6, duty * 100)))
    return record


def run_bench():
    run = bench.setting(("cload",))
    corrected = bench.corrected(bench.netlist(run), run)
    _, folder = bench.simulate(deck(run.header, corrected, run.vdd, run.temp, run.parameters["cload"]), run)
    record = measure(read_wave(folder / "wave.txt"), run.vdd)
    record |= {"corner": run.corner, "temp_c": run.temp, "vdd_v": run.vdd, "cload_f": run.parameters["cload"]}
    (run.folder / "record.json").write_text(json.dumps(record) + "\n")
    return record["figures"]


def main():
    return bench.main("tran", run_bench)


if __name__ == "__main__":
    sys.exit(main())
