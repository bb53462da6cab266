import json
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import decks  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OP_NAMES = ("v_n1", "v_n2", "v_n3", "idd_a", "gain1", "gain2", "gain3")
# the start-up fit skips the first whole period, while the kick's fast real modes die out
SKIP_PEAKS = 2
MIN_PEAKS = 5
MIN_GROWTH = 100.0
LINEAR_LIMIT_V = 0.02
STEADY_PERIODS = 10
MIN_RUN_PERIODS = 40


class MeasureError(ValueError):
    pass


def read_lines(path, names, value=NUMBER):
    """The text after "name = " of each name, which must stand on exactly one line matching value."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = ({value})\s*$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} readable lines of {name}, not one")
        values[name] = found[0]
    return values


def read_values(path, names):
    """name = value lines of an ngspice print; every name exactly once."""
    return {name: float(value) for name, value in read_lines(path, names).items()}


def read_poles(path):
    """[(re, im)] from pole(k) = re,im lines, numbered 1 to n without a gap."""
    poles = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(rf"pole\((\d+)\) = ({NUMBER}),({NUMBER})", line.strip())
        if not found or int(found[1]) != len(poles) + 1:
            raise MeasureError(f"{path}: can't read {line.strip()!r} as pole {len(poles) + 1}")
        poles.append((float(found[2]), float(found[3])))
    if not poles:
        raise MeasureError(f"{path}: no pole")
    return poles


def growing_pair(poles):
    """(sigma, f_hz) of the right-half-plane complex pair with the greatest real part."""
    pairs = [(re_, abs(im)) for re_, im in poles if re_ > 0 and im != 0]
    if not pairs:
        raise MeasureError("no right-half-plane complex pole")
    sigma, omega = max(pairs)
    return sigma, omega / (2 * math.pi)


def read_wave(path, columns):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time", *columns]:
        raise MeasureError(f"{path}: the header is not time {' '.join(columns)}")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 3 or any(len(row) != len(columns) + 1 for row in rows):
        raise MeasureError(f"{path}: not a table of {len(columns) + 1} columns and three rows or more")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path}: a line that is not numbers") from None
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: a value that is not finite or a time that does not rise")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(columns)}


def crossings(t, v, level, direction=0):
    """Interpolated times at which v crosses level: rising (1), falling (-1) or both (0)."""
    below = v < level
    index = np.nonzero(below[:-1] != below[1:])[0]
    if direction:
        index = index[below[index] == (direction > 0)]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def half_cycle_peaks(t, deviation):
    """[(t, |d|)] of the extremum of d between each pair of neighbouring zero crossings.

    The extremum is the vertex of a parabola through the greatest sample and its neighbours."""
    zero = crossings(t, deviation, 0.0)
    peaks = []
    for start, end in zip(zero[:-1], zero[1:]):
        inside = np.nonzero((t > start) & (t < end))[0]
        if len(inside) < 3:
            raise MeasureError(f"fewer than three samples between crossings at {start:.4g} and {end:.4g} s")
        k = inside[np.argmax(np.abs(deviation[inside]))]
        k = min(max(k, inside[1]), inside[-2])
        span = t[k - 1:k + 2] - t[k]
        a, b, c = np.polyfit(span, np.abs(deviation[k - 1:k + 2]), 2)
        # a parabola that does not open downwards leaves the greatest sample as the peak
        vertex = min(max(-b / (2 * a), span[0]), span[-1]) if a < 0 else 0.0
        peaks.append((t[k] + vertex, a * vertex**2 + b * vertex + c))
    return zero, peaks


def envelope(t, v, equilibrium, skip=SKIP_PEAKS, min_peaks=MIN_PEAKS, min_growth=MIN_GROWTH, limit_v=LINEAR_LIMIT_V):
    """Growth rate (1/s) and frequency of one node's start-up oscillation about its equilibrium.

    The growth rate is the slope of a straight line through log(peak); the frequency comes from
    the zero crossings that bound the same peaks. The run must stay below limit_v, and the fitted
    peaks must grow by min_growth or more."""
    deviation = v - equilibrium
    largest = np.max(np.abs(deviation))
    if largest >= limit_v:
        raise MeasureError(f"the node strays {largest * 1e3:.3g} mV from equilibrium, not below {limit_v * 1e3:g} mV")
    zero, peaks = half_cycle_peaks(t, deviation)
    used = peaks[skip:]
    if len(used) < min_peaks:
        raise MeasureError(f"{len(used)} peaks after the first {skip}, fewer than the {min_peaks} the fit needs")
    times = np.array([p[0] for p in used])
    sizes = np.array([p[1] for p in used])
    if np.any(sizes <= 0):
        raise MeasureError("a peak that is not above zero")
    growth = sizes[-1] / sizes[0]
    if growth < min_growth:
        raise MeasureError(f"the peaks grow by {growth:.3g} over the fit, less than {min_growth:g}")
    sigma = np.polyfit(times, np.log(sizes), 1)[0]
    bounds = zero[skip:skip + len(used) + 1]
    half_period = np.polyfit(np.arange(len(bounds)), bounds, 1)[0]
    return {"growth_per_s": float(sigma), "freq_hz": float(1 / (2 * half_period)),
            "span_ns": float((bounds[-1] - bounds[0]) * 1e9), "peaks": len(used), "peak_growth": float(growth),
            "largest_v": float(largest)}


def steady(t, nodes, idd, level, periods=STEADY_PERIODS):
    """Frequency of the last node's rising level crossings over its last whole periods, and over
    those periods each node's (min, max) and the mean of idd. nodes is a list of arrays."""
    rising = crossings(t, nodes[-1], level, 1)
    if len(rising) < periods + 1:
        raise MeasureError(f"{max(len(rising) - 1, 0)} whole periods, fewer than the {periods} asked")
    start, end = rising[-periods - 1], rising[-1]
    inside = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inside], [end]))
    swings = []
    for v in nodes:
        sampled = np.interp(grid, t, v)
        swings.append([float(sampled.min()), float(sampled.max())])
    current = np.interp(grid, t, idd)
    mean = np.sum((current[1:] + current[:-1]) * np.diff(grid)) / 2 / (end - start)
    return {"freq_hz": float(periods / (end - start)), "swing_v": swings, "idd_a": float(mean),
            "periods": periods, "periods_in_run": len(rising) - 1, "end_s": float(end)}


def measure(folder, point):
    op = read_values(folder / "op.txt", OP_NAMES)
    poles = read_poles(folder / "poles.txt")
    sigma, freq = growing_pair(poles)

    t, wave = read_wave(folder / "small.txt", ["v(n1)", "v(n2)", "v(n3)"])
    kick = envelope(t, wave["v(n1)"], op["v_n1"])

    t, wave = read_wave(folder / "full.txt", ["v(n1)", "v(n2)", "v(n3)", "idd"])
    nodes = [wave[f"v(n{k})"] for k in (1, 2, 3)]
    last = steady(t, nodes, wave["idd"], point["vdd_v"] / 2)
    if last["periods_in_run"] < MIN_RUN_PERIODS:
        raise MeasureError(f"{folder}: {last['periods_in_run']} whole periods in the run, fewer than {MIN_RUN_PERIODS}")
    # the ten periods before the last ten, to show that the run has settled
    before = t <= last["end_s"] - last["periods"] / last["freq_hz"]
    earlier = steady(t[before], [v[before] for v in nodes], wave["idd"][before], point["vdd_v"] / 2)
    last["freq_change"] = last["freq_hz"] / earlier["freq_hz"] - 1
    del last["end_s"]

    return {
        "op": {"v_n1": op["v_n1"], "v_n2": op["v_n2"], "v_n3": op["v_n3"], "idd_a": op["idd_a"],
               "gain": [op["gain1"], op["gain2"], op["gain3"]]},
        "pz": {"growth_per_s": sigma, "freq_hz": freq, "poles": [list(p) for p in poles]},
        "small_kick": kick,
        "steady": last,
    }


def provenance(path):
    names = ("date", "command", "commit", "tree", "ngspice", "seconds")
    return {name: value.strip() for name, value in read_lines(path, names, ".+").items()}


def percent(value, reference):
    return f"{100 * (value / reference - 1):+.2f}"


def tables(records, run):
    named = (f"Run of {run['date']}: `{run['command']}` in this folder, decks at commit {run['commit']} "
             f"({run['tree']}), {run['ngspice']}, {run['seconds']} s for the ngspice launches.")
    lines = ["# Ring estimates: ngspice figures", "",
             "Written by analyse.py from runs/ and runs/run.txt; do not edit.", "", named, ""]

    lines += ["## Equilibrium (`op`)", "", named, "",
              "| sizing | point | V(n1) (V) | V(n2) (V) | V(n3) (V) | idd (uA) | gain per stage |",
              "|---|---|---|---|---|---|---|"]
    for r in records:
        op = r["op"]
        gains = ", ".join(f"{g:.3f}" for g in op["gain"])
        lines.append(f"| {r['sizing']} | {r['point']['corner']} | {op['v_n1']:.4f} | {op['v_n2']:.4f} | "
                     f"{op['v_n3']:.4f} | {op['idd_a'] * 1e6:.2f} | {gains} |")

    lines += ["", "## Start-up root (`pz` and the small-kick transient)", "", named, "",
              "The small-kick columns give the difference from `pz` in per cent.", "",
              "| sizing | point | pz growth (1/us) | pz freq (MHz) | kick growth (1/us) | kick freq (MHz) | "
              "growth diff (%) | freq diff (%) | fit span (ns) | peaks | peak growth | largest (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        pz, kick = r["pz"], r["small_kick"]
        lines.append(f"| {r['sizing']} | {r['point']['corner']} | {pz['growth_per_s'] * 1e-6:.2f} | {pz['freq_hz'] * 1e-6:.3f} | "
                     f"{kick['growth_per_s'] * 1e-6:.2f} | {kick['freq_hz'] * 1e-6:.3f} | "
                     f"{percent(kick['growth_per_s'], pz['growth_per_s'])} | {percent(kick['freq_hz'], pz['freq_hz'])} | "
                     f"{kick['span_ns']:.1f} | {kick['peaks']} | {kick['peak_growth']:.0f} | {kick['largest_v'] * 1e3:.2f} |")

    lines += ["", "## Steady state (full-kick transient, last 10 whole periods of n3)", "", named, "",
              "| sizing | point | freq (MHz) | n1 (V) | n2 (V) | n3 (V) | idd (uA) | whole periods in run | "
              "freq change from the 10 before (ppm) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        st = r["steady"]
        swings = " | ".join(f"{low:.3f} to {high:.3f}" for low, high in st["swing_v"])
        lines.append(f"| {r['sizing']} | {r['point']['corner']} | {st['freq_hz'] * 1e-6:.3f} | {swings} | "
                     f"{st['idd_a'] * 1e6:.2f} | {st['periods_in_run']} | {st['freq_change'] * 1e6:+.1f} |")

    lines += ["", "## Poles (`pz`)", "", named, "",
              "Each complex pair is listed once, with its positive imaginary part.", "",
              "| sizing | point | real (1/s) | imaginary (1/s) |", "|---|---|---|---|"]
    for r in records:
        for re_, im in r["pz"]["poles"]:
            if im >= 0:
                lines.append(f"| {r['sizing']} | {r['point']['corner']} | {re_:.5e} | {im:.5e} |")
    return "\n".join(lines) + "\n"


def main():
    run = provenance(HERE / "runs/run.txt")
    records = []
    for sizing, corner in decks.RUNS:
        point = {"corner": corner, **decks.POINTS[corner]}
        folder = HERE / "runs" / f"{sizing}_{corner}"
        try:
            measured = measure(folder, point)
        except (MeasureError, OSError) as error:
            raise MeasureError(f"{folder.name}: {error}") from None
        records.append({"sizing": sizing, "point": point, **measured, "run": run})
    (HERE / "ngspice.json").write_text(json.dumps(records, indent=1) + "\n")
    (HERE / "analysis.md").write_text(tables(records, run))


if __name__ == "__main__":
    main()
