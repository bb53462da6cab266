import dataclasses
import math
import os
import re
import tempfile
from pathlib import Path

import numpy as np

from . import datasheet

MODULE = "bobtau_ring"
# the figures that the model takes, as the tran bench prints them: (name, what, unit, the model's parameter prefix)
FITTED = (("freq_mhz", "frequency", "MHz", "freq"),
          ("first_edge_ns", "first-edge delay", "ns", "first"),
          ("start_ns", "third-edge time (start)", "ns", "start"),
          ("idd_ua", "active current", "µA", "idd"),
          ("duty_pct", "duty", "%", "duty"))
TERMS = ("0", "v", "t", "vv", "vt", "tt")
# the specification rows that hold the tran figures of the fit points, and the row of the disabled current
ROW = "freq_corners"
OFF_ROW = "idd_disabled"
OFF_FIGURE = "idd_na"
HELD = {"freq_mhz": "freq_corners", "start_ns": "start", "idd_ua": "idd_active", "duty_pct": "duty"}
# the figures compared by --compare, and by how much they may differ (architecture section 7, review row W3)
COMPARED = ("freq_mhz", "first_edge_ns", "start_ns", "idd_ua")
COMPARE_TOLERANCE = 0.03
# what the model's drive is: a source with edges of EDGE_S (10 to 90 %) through ROUT_OHM
EDGE_S = 0.7e-9
ROUT_OHM = 100.0


class ModelError(ValueError):
    """A run or model that can't be read or written; one line."""


@dataclasses.dataclass(frozen=True)
class Point:
    temp: float
    vdd: float
    folder: Path
    figures: dict


@dataclasses.dataclass(frozen=True)
class Fit:
    name: str
    coefficients: tuple
    values: tuple
    fitted: tuple

    def residuals(self):
        """Each point's (fit - figure) / figure, in per cent."""
        return [(fit - value) / value * 100 for fit, value in zip(self.fitted, self.values)]


@dataclasses.dataclass(frozen=True)
class Model:
    vdd0: float
    temp0: float
    vdds: tuple
    temps: tuple
    cload: float
    points: tuple
    fits: dict
    off_na: float


def _folder(run, bench, where):
    """The run folder of one point of a bench: its name is the point's where, its header's first line names it."""
    folder = run.folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")
    header = folder / "header.spice"
    first = datasheet._read(header, "the run of that point is missing").split("\n", 1)[0].strip()
    if first != f"* {where}":
        raise ModelError(f"{header}: its first line is {first!r}, not '* {where}'")
    return folder


def _where(run, row, corner, settings):
    """The where text of the one value of row at a corner and settings, from values.csv."""
    found = [value for value in run.values
             if value.row == row and value.corner == corner and not value.sample
             and all(key in value.settings and math.isclose(value.settings[key], number) for key, number in settings.items())]
    if len(found) != 1:
        shown = " ".join(f"{key}={number:g}" for key, number in settings.items())
        raise ModelError(f"{run.folder / 'spec/values.csv'}: {len(found)} values of {row} at {corner} {shown}, not one")
    return found[0]


def read(run):
    """The Model's data without fits from a loaded signoff run: the 9 typical points and the disabled current."""
    specs = {spec["name"]: spec for spec in run.specs}
    for name in (ROW, OFF_ROW, *HELD.values()):
        if name not in specs:
            raise ModelError(f"{run.limits_path}: no row {name}")
    at = specs[ROW].get("at", {})
    temps, vdds = at.get("temp"), at.get("vdd")
    if not isinstance(temps, list) or not isinstance(vdds, list) or len(temps) != 3 or len(vdds) != 3 or "cload" not in at:
        raise ModelError(f"{run.limits_path}: {ROW} has not three temperatures, three supplies and a cload")
    tt = run.corners["tt"]
    points = []
    for temp in temps:
        for vdd in vdds:
            value = _where(run, ROW, "tt", {"temp": temp, "vdd": vdd})
            folder_ = _folder(run, "tran", value.where)
            figures = datasheet.figures(folder_ / "command.log", [name for name, *_ in FITTED])
            for name, row in HELD.items():
                held = _where(run, row, "tt", {"temp": temp, "vdd": vdd}).value
                if not math.isclose(held, figures[name], rel_tol=1e-5):
                    raise ModelError(f"{folder_ / 'command.log'}: {name} = {figures[name]:g}, but values.csv holds {held:g} for {row} there")
            points.append(Point(float(temp), float(vdd), folder_, figures))
    for point in points:
        f = point.figures
        if not (f["freq_mhz"] > 0 and 0 < f["first_edge_ns"] < f["start_ns"] and f["idd_ua"] > 0 and 0 < f["duty_pct"] < 100):
            raise ModelError(f"{point.folder / 'command.log'}: no running clock (freq_mhz {f['freq_mhz']:g}, first_edge_ns "
                             f"{f['first_edge_ns']:g}, start_ns {f['start_ns']:g}, duty_pct {f['duty_pct']:g})")
    off = _where(run, OFF_ROW, "tt", {})
    off_na = datasheet.figures(_folder(run, "off", off.where) / "command.log", [OFF_FIGURE])[OFF_FIGURE]
    if not math.isclose(off_na, off.value, rel_tol=1e-5) or off_na < 0:
        raise ModelError(f"{run.folder / 'spec/off'}: {OFF_FIGURE} = {off_na:g}, values.csv holds {off.value:g}")
    return dict(vdd0=float(tt["vdd"]), temp0=float(tt["temp"]), vdds=tuple(map(float, vdds)), temps=tuple(map(float, temps)),
                     cload=float(at["cload"]), points=tuple(points), off_na=off_na)


def terms(dv, dt):
    """The quadratic's terms, in the order of TERMS."""
    return [1.0, dv, dt, dv * dv, dv * dt, dt * dt]


def fit(points, name, vdd0, temp0):
    """The least-squares quadratic of one figure in (vdd - vdd0, temp - temp0)."""
    matrix = np.array([terms(point.vdd - vdd0, point.temp - temp0) for point in points])
    values = np.array([point.figures[name] for point in points])
    if np.linalg.matrix_rank(matrix) < len(TERMS):
        raise ModelError(f"the points of {name} do not span a quadratic in supply and temperature")
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return Fit(name, tuple(float(c) for c in coefficients), tuple(float(v) for v in values), tuple(float(v) for v in matrix @ coefficients))


def greatest(fit_, points):
    """(residual in per cent, point) of the greatest residual by size; the first such point where two are equal."""
    residuals = fit_.residuals()
    k = max(range(len(residuals)), key=lambda k: abs(residuals[k]))
    return residuals[k], points[k]


def model(run):
    """The Model of a loaded signoff run."""
    data = read(run)
    fits = {name: fit(data["points"], name, data["vdd0"], data["temp0"]) for name, *_ in FITTED}
    return Model(fits=fits, **data)


def _real(number):
    return f"{number:.10g}"


def text(found, command, commit):
    """The Verilog-A source of the model."""
    lines = [f"// written by `{command}` from a signoff run at commit {commit}; do not edit, regenerate",
             f"// {MODULE}: the behaviour of the ring at the typical corner, fitted to the run's tran figures at "
             f"{len(found.points)} points",
             f"// ({', '.join(f'{t:g}' for t in found.temps)} C at {', '.join(f'{v:g}' for v in found.vdds)} V, "
             f"{found.cload * 1e15:g} fF on OUT). Each figure is a quadratic in dv = V(VDD, VSS) - {found.vdd0:g} V and",
             f"// dt = T - {found.temp0:g} C, both held to the fitted box; the disabled current is the off bench's figure.",
             "//",
             "// fit residuals, (fit - tran) / tran in per cent:",
             "// temp_c   vdd_v   " + "  ".join(f"{name:>13}" for name, *_ in FITTED)]
    for k, point in enumerate(found.points):
        lines.append(f"// {point.temp:6g}  {point.vdd:6g}   " + "  ".join(f"{found.fits[name].residuals()[k]:+13.4f}" for name, *_ in FITTED))
    lines += ["",
              '`include "constants.vams"',
              '`include "disciplines.vams"',
              "",
              f"module {MODULE}(VDD, VSS, EN, OUT);",
              "    inout VDD, VSS, EN, OUT;",
              "    electrical VDD, VSS, EN, OUT;",
              "    // the time since EN rose (one volt a microsecond) and the periods run since the start (one volt a period)",
              "    electrical since, phase;",
              "",
              "    // the fitted box; outside it the quadratics take their value at its edge",
              f"    parameter real vdd_0 = {_real(found.vdd0)};",
              f"    parameter real temp_0 = {_real(found.temp0)};",
              f"    parameter real vdd_min = {_real(min(found.vdds))};",
              f"    parameter real vdd_max = {_real(max(found.vdds))};",
              f"    parameter real temp_min = {_real(min(found.temps))};",
              f"    parameter real temp_max = {_real(max(found.temps))};"]
    for name, what, unit, prefix in FITTED:
        coefficients = found.fits[name].coefficients
        lines.append(f"    // {what} in {unit.replace('µ', 'u')}: {prefix}_0 + {prefix}_v dv + {prefix}_t dt + {prefix}_vv dv^2 + "
                     f"{prefix}_vt dv dt + {prefix}_tt dt^2")
        lines.append("    parameter real " + ", ".join(f"{prefix}_{term} = {_real(c)}" for term, c in zip(TERMS, coefficients)) + ";")
    lines += [f"    // current from VDD with EN low, in nA",
              f"    parameter real idd_off = {_real(found.off_na)};",
              "    // the load on OUT in the fitted runs, whose charge the active current holds",
              f"    parameter real cload_fit = {_real(found.cload)};",
              "    // OUT's drive: a source with edges of edge_time seconds (10 to 90 %) through rout",
              f"    parameter real rout = {_real(ROUT_OHM)} from (0:inf);",
              f"    parameter real edge_time = {_real(EDGE_S)} from (0:inf);",
              "    // the width of EN's threshold at half the supply",
              "    parameter real en_width = 0.01 from (0:inf);",
              "",
              "    real vdd, dv, dt, freq, first, start, idd, duty, en, elapsed, rate, cycles, k, level, drive, current;",
              "",
              "    analog begin",
              "        vdd = V(VDD, VSS);",
              "        dv = min(max(vdd, vdd_min), vdd_max) - vdd_0;",
              "        dt = min(max($temperature - `P_CELSIUS0, temp_min), temp_max) - temp_0;"]
    for name, what, unit, prefix in FITTED:
        scale = {"freq": "1e6", "first": "1e-9", "start": "1e-9", "idd": "1e-6", "duty": "1e-2"}[prefix]
        variable = {"freq": "freq", "first": "first", "start": "start", "idd": "idd", "duty": "duty"}[prefix]
        lines.append(f"        {variable} = {scale} * ({prefix}_0 + {prefix}_v * dv + {prefix}_t * dt + {prefix}_vv * dv * dv "
                     f"+ {prefix}_vt * dv * dt + {prefix}_tt * dt * dt);")
    lines += ["        en = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / en_width));",
              "",
              "        // The time since EN rose runs while EN is high and is held at zero while it is low. At the operating",
              "        // point both states are held at zero, so that EN high there counts as EN rising at time zero.",
              "        I(since) <+ 1e-9 * ddt(V(since));",
              "        if ($abstime > 0)",
              "            I(since) <+ -en * 1e-3 + (1 - en) * 10 * V(since);",
              "        else",
              "            I(since) <+ V(since);",
              "        elapsed = 1e-6 * V(since);",
              "",
              "        // OUT's phase in periods: from -1/4 (OUT low) it reaches 0, the first rising edge, at the first-edge",
              "        // delay and 1, the third edge, at the start time, both as straight functions of the time since EN",
              "        // rose; after the start, the node phase adds the periods run at the fitted frequency.",
              "        if (elapsed < start)",
              "            rate = 0;",
              "        else",
              "            rate = freq;",
              "        I(phase) <+ 1e-9 * ddt(V(phase));",
              "        if ($abstime > 0)",
              "            I(phase) <+ -en * 1e-9 * rate + (1 - en) * 10 * V(phase);",
              "        else",
              "            I(phase) <+ V(phase);",
              "        cycles = min(max((elapsed - first) / (start - first), -0.25), 1) + V(phase);",
              "",
              "        // OUT is high while the phase lies within the duty's part of its period, with edges of about edge_time seconds.",
              "        k = 2 * 1.0986 / (2 * `M_PI * sin(`M_PI * duty) * freq * edge_time);",
              "        level = cos(2 * `M_PI * (cycles - duty / 2)) - cos(`M_PI * duty);",
              "        drive = 0.5 * (1 + tanh(k * level)) * vdd;",
              "        current = (drive - V(OUT, VSS)) / rout;",
              "        // OUT is driven from VSS through rout; the current that charges it is drawn from VDD instead, so the",
              "        // fitted current less the fitted load's charge is the core's",
              "        I(OUT, VSS) <+ -current;",
              "        I(VDD, VSS) <+ en * (idd - cload_fit * vdd * freq) + (1 - en) * 1e-9 * idd_off + max(current, 0);",
              "    end",
              "endmodule",
              ""]
    return "\n".join(lines)


def report(found):
    """Lines: each fit's greatest residual and where it lies."""
    lines = []
    for name, what, unit, _ in FITTED:
        residual, point = greatest(found.fits[name], found.points)
        lines.append(f"{name}: greatest residual {residual:+.4f} % at {point.temp:g} C, {point.vdd:g} V ({what})")
    return lines


def write(folder, out, command, root):
    """Lines of the report; the model is written to out under a temporary name and renamed."""
    out = Path(out)
    if out.suffix != ".va":
        raise ModelError(f"-o {out}: the model must be a .va file")
    if out.is_dir():
        raise ModelError(f"-o {out}: a folder, not a file")
    if not out.parent.is_dir():
        raise ModelError(f"-o {out}: no folder {out.parent}")
    run = datasheet.load(folder, root)
    found = model(run)
    build = datasheet._build(run)
    datasheet._input(run, Path(root), (build / "cells" / f"{datasheet.CELL}.spice").as_posix())
    source = text(found, command, datasheet.commit(root, out, out))
    handle, name = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(source)
        os.replace(name, out)
    except BaseException:
        Path(name).unlink(missing_ok=True)
        raise
    return report(found)


# the model against tran at the points of one `signoff sim ... tran veriloga` run

def _points(folder, bench):
    """{where: command.log} of a bench's points in a run folder, mismatch samples left out."""
    parent = Path(folder) / "spec" / bench
    if not parent.is_dir():
        raise ModelError(f"{parent}: no such folder; run `signoff sim signoff/ring.toml tran veriloga ... --out {folder}` first")
    found = {}
    for child in sorted(parent.iterdir()):
        if not child.is_dir() or re.search(r"_sample_\d+$", child.name):
            continue
        header = child / "header.spice"
        first = datasheet._read(header, "the run of that point is missing").split("\n", 1)[0].strip()
        if not first.startswith("* "):
            raise ModelError(f"{header}: its first line {first!r} names no point")
        found[first[2:]] = child / "command.log"
    if not found:
        raise ModelError(f"{parent}: no point was run")
    return found


def compare(folder, tolerance=COMPARE_TOLERANCE):
    """[(where, figure, tran, model, difference in per cent, within)] at every point that both benches ran."""
    transient, modelled = _points(folder, "tran"), _points(folder, "veriloga")
    if set(transient) != set(modelled):
        alone = sorted(set(transient) ^ set(modelled))[0]
        raise ModelError(f"{folder}: the point {alone!r} was run by one of tran and veriloga only")
    rows = []
    for where in sorted(transient):
        ours, theirs = datasheet.figures(transient[where], COMPARED), datasheet.figures(modelled[where], COMPARED)
        for name in COMPARED:
            if ours[name] <= 0:
                raise ModelError(f"{transient[where]}: {name} = {ours[name]:g} is no figure to compare with")
            difference = (theirs[name] - ours[name]) / ours[name]
            rows.append((where, name, ours[name], theirs[name], difference * 100, abs(difference) <= tolerance))
    return rows
