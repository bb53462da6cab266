import csv
import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

CELL = "bobtau_ring"
PORTS = ("VDD", "VSS", "EN", "OUT")
HEADING = "## Specification"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
COLUMNS = ["Row", "Name", "Limit", "Least", "tt", "Greatest", "Worst", "Unit", "Worst at", "Margin (%)", "Status"]
FIGURES = {"Least": "least", "tt": "tt", "Greatest": "greatest", "Worst": "worst"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIMIT = re.compile(rf"at least (?P<low>{NUMBER})(?:, at most (?P<high>{NUMBER}))?|at most (?P<only>{NUMBER})|no limit")

MODEL_HEADING = "## Verilog-A model"
FIT_HEADING = "### Fit points"
FIT_COLUMNS = ["Temperature (°C)", "Supply (V)", "Frequency (MHz)", "First edge (ns)", "Start (ns)", "Current (µA)", "Duty (%)"]
FIT_KEYS = ["temp", "vdd", "freq_mhz", "first_edge_ns", "start_ns", "idd_ua", "duty_pct"]
MODEL_PATH = "models/bobtau_ring.va"

# a figure may differ by this fraction, a margin by this many percentage points
FIGURE_TOLERANCE = 0.005
MARGIN_TOLERANCE = 0.5

PLOTS = (("freq_corners", "Frequency"), ("idd_active", "Active current"), ("start", "Start time"), ("duty", "Duty cycle"))
LIMIT_LINES = ("duty",)
MISMATCH = "freq_mismatch"
LAYOUT_WIDTH = 800
UNITS = {"uA": "µA", "um2": "µm²", "um": "µm"}


class DatasheetError(ValueError):
    """A run or datasheet that can't be read or written; one line."""


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    corner: str | None
    settings: dict
    sample: bool
    value: float


@dataclasses.dataclass
class Row:
    name: str
    about: str
    minimum: float | None
    maximum: float | None
    unit: str
    status: str
    where: str
    least: float | None = None
    tt: float | None = None
    greatest: float | None = None
    worst: float | None = None
    margin: float | None = None


@dataclasses.dataclass
class Run:
    folder: Path
    report: dict
    limits_path: Path
    corners: dict
    specs: list
    table: dict
    values: list


def pick(numbers, minimum, maximum):
    """(least, greatest, margin in per cent) of a row's values: the margin of the least above the min or of the
    greatest below the max, the smaller where both are given, None without a limit."""
    least, greatest = min(numbers), max(numbers)
    margins = []
    if minimum is not None:
        margins.append((least - minimum) / abs(minimum) * 100)
    if maximum is not None:
        margins.append((maximum - greatest) / abs(maximum) * 100)
    return least, greatest, min(margins) if margins else None


def digits(number):
    return "" if number is None else f"{number:.5g}"


def limit_text(minimum, maximum):
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    if maximum is not None:
        return f"at most {maximum:g}"
    return "none"


def unit_text(unit):
    return UNITS.get(unit, unit)


# reading a run

def _read(path, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read ({error.__class__.__name__})") from None


def load(folder, root):
    folder, root = Path(folder), Path(root)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such signoff run folder")
    report = _report(folder / "report.json")
    # the configuration that the run judged, whose rows are the locked limits' and the project's own stretch rows
    limits_path = Path("signoff") / f"{report['name']}.toml"
    corners, specs = _limits(root, limits_path)
    table = _table(folder / "spec/table.md", specs, limits_path)
    values = _values(folder / "spec/values.csv", corners, specs)
    return Run(folder, report, limits_path, corners, specs, table, values)


def _report(path):
    try:
        report = json.loads(_read(path, "the folder is not a finished signoff run"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON (line {error.lineno})") from None
    missing = [key for key in ("version", "name", "verdict", "figures", "inputs") if not isinstance(report, dict) or key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {missing[0]}")
    if not isinstance(report["figures"], dict) or not isinstance(report["inputs"], dict):
        raise DatasheetError(f"{path}: figures and inputs are not tables")
    if not isinstance(report["name"], str) or not re.fullmatch(r"[\w.-]+", report["name"]):
        raise DatasheetError(f"{path}: the name {report['name']!r} names no configuration")
    return report


def _configuration(root, path, seen=()):
    """[(path, table)] of the files that a configuration includes, in order, and then of the configuration."""
    if path in seen:
        raise DatasheetError(f"{path}: includes itself")
    try:
        table = tomllib.loads(_read(root / path, "the run's specification is read from it"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise DatasheetError(f"{path}: include is not a file or a list of files")
    found = []
    for name in included:
        found += _configuration(root, Path(name), (*seen, path))
    return found + [(path, table)]


def _limits(root, path):
    corners, specs = {}, []
    for part, table in _configuration(root, path):
        for corner in table.get("corner", []):
            if corner.get("name") in corners:
                raise DatasheetError(f"{part}: corner {corner.get('name')} is given twice")
            corners[corner.get("name")] = corner
        specs += table.get("spec", [])
    if not specs or any(not isinstance(corners.get("tt", {}).get(key), (int, float)) for key in ("temp", "vdd")):
        raise DatasheetError(f"{path}: no spec rows, or no tt corner with its temp and vdd")
    names = set()
    for spec in specs:
        if not isinstance(spec.get("name"), str) or not isinstance(spec.get("about"), str):
            raise DatasheetError(f"{path}: a spec row without a name or an about text")
        if spec["name"] in names:
            raise DatasheetError(f"{path}: spec row {spec['name']} is given twice")
        names.add(spec["name"])
        for key in ("min", "max"):
            if key in spec and (not isinstance(spec[key], (int, float)) or spec[key] == 0):
                raise DatasheetError(f"{path}: {spec['name']}: {key} = {spec[key]!r} gives no margin in per cent")
    return corners, specs


def _cells(line):
    line = line.strip()
    if len(line) < 2 or line[0] != "|" or line[-1] != "|":
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def _table(path, specs, limits_path):
    """{spec name: {column: text}} of spec/table.md, each row and limit held to the limits file."""
    lines = [line for line in _read(path, "the run has no specification table").splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].replace(" ", "")):
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    names = {spec["about"]: spec for spec in specs}
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number}: not a row of {len(TABLE_HEADER)} cells")
        row = dict(zip(TABLE_HEADER, cells))
        spec = names.get(row["Row"])
        if spec is None:
            raise DatasheetError(f"{path}: row {row['Row']!r} is not in {limits_path}; the run was made against other limits")
        found = LIMIT.fullmatch(row["Limit"])
        if found is None:
            raise DatasheetError(f"{path}: line {number}: can't read the limit {row['Limit']!r}")
        low = found["low"]
        high = found["high"] if found["high"] is not None else found["only"]
        for given, key in ((low, "min"), (high, "max")):
            if (given is None) != (key not in spec) or (given is not None and not math.isclose(float(given), spec[key], rel_tol=1e-9)):
                raise DatasheetError(f"{path}: {spec['name']} has the limit {row['Limit']!r}, {limits_path} "
                                     f"{limit_text(spec.get('min'), spec.get('max'))}; the run was made against other limits")
        if not row["Status"]:
            raise DatasheetError(f"{path}: line {number}: {spec['name']} has no status")
        if spec["name"] in table:
            raise DatasheetError(f"{path}: {spec['name']} is given twice")
        table[spec["name"]] = row
    missing = [spec["name"] for spec in specs if spec["name"] not in table]
    if missing:
        raise DatasheetError(f"{path}: row {missing[0]} of {limits_path} is missing; the run was made against other limits")
    return table


def point(where, corners):
    """(corner or None, {setting: number}, whether it is a mismatch sample) of a values.csv where field."""
    sample = re.search(r"\bsamples?\b", where) is not None
    words = where.split(",")[0].split()
    if not words or (words[0] not in corners and not any("=" in word for word in words)):
        return None, {}, sample
    if words[0] not in corners:
        raise ValueError(f"{words[0]!r} is not a corner of the limits")
    settings = {}
    for word in words[1:]:
        key, equals, number = word.partition("=")
        if not equals or not re.fullmatch(NUMBER, number):
            raise ValueError(f"can't read {word!r}")
        settings[key] = float(number)
    return words[0], settings, sample


def _values(path, corners, specs):
    text = _read(path, "the run measured no specification rows")
    units = {spec["name"]: spec.get("unit", "") for spec in specs}
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for fields in reader:
        line = reader.line_num
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, number, unit, _ = fields
        if row not in units:
            raise DatasheetError(f"{path}: line {line}: {row!r} is not a spec row")
        if unit != units[row]:
            raise DatasheetError(f"{path}: line {line}: unit {unit!r}, but {row} is in {units[row]!r}")
        if not re.fullmatch(NUMBER, number.strip()):
            raise DatasheetError(f"{path}: line {line}: the value {number!r} is not a number")
        try:
            corner, settings, sample = point(where, corners)
        except ValueError as error:
            raise DatasheetError(f"{path}: line {line}: {error}") from None
        values.append(Value(row, where, corner, settings, sample, float(number)))
    return values


# the specification table

def nominal(value, tt):
    return (value.corner == "tt" and not value.sample
            and all(math.isclose(value.settings.get(key, tt[key]), tt[key]) for key in ("temp", "vdd")))


def rows(run):
    path = run.folder / "spec/table.md"
    found = []
    for spec in run.specs:
        name, line = spec["name"], run.table[spec["name"]]
        row = Row(name, spec["about"], spec.get("min"), spec.get("max"), spec.get("unit", ""), line["Status"], line["Where"])
        values = [value for value in run.values if value.row == name]
        if values:
            row.least, row.greatest, row.margin = pick([value.value for value in values], row.minimum, row.maximum)
            # signoff names the worst point (it weighs a two-sided row's distances otherwise than the margin does)
            worst = [value.value for value in values if value.where == row.where]
            if len(worst) != 1:
                raise DatasheetError(f"{path}: {name} is worst at {row.where!r}, where values.csv has {len(worst)} values, not one")
            row.worst = worst[0]
            typical = [value.value for value in values if nominal(value, run.corners["tt"])]
            if len(typical) > 1:
                raise DatasheetError(f"{run.folder / 'spec/values.csv'}: {name} has {len(typical)} values at tt, not one")
            row.tt = typical[0] if typical else None
        found.append(row)
    return found


def specification_lines(found):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in found:
        cells = [row.about, row.name, limit_text(row.minimum, row.maximum), digits(row.least), digits(row.tt),
                 digits(row.greatest), digits(row.worst), unit_text(row.unit), row.where,
                 "" if row.margin is None else f"{row.margin:+.1f}", row.status]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return lines


def _section_table(text, path, heading):
    """The lines of the first table under a heading of a written datasheet."""
    lines = text.splitlines()
    try:
        start = [line.strip() for line in lines].index(heading)
    except ValueError:
        raise DatasheetError(f"{path}: no table under a heading {heading!r}") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.strip().startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 2:
        raise DatasheetError(f"{path}: no table under {heading!r}")
    return table


def parse_specification(text, path):
    """{name: {column: text}} of the specification table under its heading in a written datasheet."""
    table = _section_table(text, path, HEADING)
    header = _cells(table[0])
    if header is None or "Name" not in header or any(column not in header for column in (*FIGURES, "Margin (%)")):
        raise DatasheetError(f"{path}: the specification table has no Name, {', '.join(FIGURES)} and Margin (%) columns")
    found = {}
    for line in table[2:]:
        cells = _cells(line)
        if cells is None or len(cells) != len(header):
            raise DatasheetError(f"{path}: can't read the specification row {line.strip()[:60]!r}")
        row = dict(zip(header, cells))
        for column in (*FIGURES, "Margin (%)"):
            if row[column] and not re.fullmatch(NUMBER, row[column]):
                raise DatasheetError(f"{path}: {row['Name']} {column} {row[column]!r} is not a number")
        if not row["Name"] or row["Name"] in found:
            raise DatasheetError(f"{path}: the specification row name {row['Name']!r} is empty or given twice")
        found[row["Name"]] = row
    return found


def parse_fit_points(text, path):
    """[{temp, vdd, figure: number}] of the Verilog-A model's fit points in a written datasheet."""
    table = _section_table(text, path, FIT_HEADING)
    if _cells(table[0]) != FIT_COLUMNS:
        raise DatasheetError(f"{path}: the fit points' header is not | {' | '.join(FIT_COLUMNS)} |")
    found = []
    for line in table[2:]:
        cells = _cells(line)
        if cells is None or len(cells) != len(FIT_COLUMNS) or not all(re.fullmatch(NUMBER, cell) for cell in cells):
            raise DatasheetError(f"{path}: can't read the fit point {line.strip()[:60]!r}")
        point = dict(zip(FIT_KEYS, map(float, cells)))
        if any(math.isclose(point["temp"], other["temp"]) and math.isclose(point["vdd"], other["vdd"]) for other in found):
            raise DatasheetError(f"{path}: the fit point at {point['temp']:g} °C, {point['vdd']:g} V is given twice")
        found.append(point)
    if not found:
        raise DatasheetError(f"{path}: no fit points under {FIT_HEADING!r}")
    return found


def fit_lines(points):
    lines = ["| " + " | ".join(FIT_COLUMNS) + " |", "|" + "---|" * len(FIT_COLUMNS)]
    for point in points:
        lines.append("| " + " | ".join([f"{point.temp:g}", f"{point.vdd:g}", *(digits(point.figures[key]) for key in FIT_KEYS[2:])]) + " |")
    return lines


def compare_fit_points(written, points, path, folder):
    """Lines, one a figure of the written fit points that disagrees with the run's, or a point missing on either side."""
    differences = []
    for point in points:
        given = [row for row in written if math.isclose(row["temp"], point.temp) and math.isclose(row["vdd"], point.vdd)]
        place = f"fit point {point.temp:g} °C, {point.vdd:g} V"
        if not given:
            differences.append(f"{place}: missing from {path}, measured by {folder}")
            continue
        for key in FIT_KEYS[2:]:
            theirs, ours = given[0][key], point.figures[key]
            if abs(theirs - ours) > FIGURE_TOLERANCE * abs(ours):
                differences.append(f"{place} {key}: {theirs:g} in {path}, {digits(ours)} in {folder}")
    for row in written:
        if not any(math.isclose(row["temp"], point.temp) and math.isclose(row["vdd"], point.vdd) for point in points):
            differences.append(f"fit point {row['temp']:g} °C, {row['vdd']:g} V: in {path}, not a fit point of {folder}")
    return differences


def compare(written, found, path, folder):
    """Lines, one a figure or margin of the written table that disagrees with the run's rows."""
    differences = []
    for row in found:
        given = written.get(row.name)
        measured = any(getattr(row, key) is not None for key in FIGURES.values())
        if given is None:
            if measured:
                differences.append(f"{row.name}: missing from {path}, measured by {folder}")
            continue
        for column, key in [*FIGURES.items(), ("Margin (%)", "margin")]:
            theirs, ours = float(given[column]) if given[column] else None, getattr(row, key)
            if theirs is None and ours is None:
                continue
            if theirs is not None and ours is not None:
                allowed = MARGIN_TOLERANCE if key == "margin" else FIGURE_TOLERANCE * abs(ours)
                if abs(theirs - ours) <= allowed:
                    continue
            shown = f"{ours:+.1f}" if key == "margin" and ours is not None else digits(ours)
            differences.append(f"{row.name} {column}: {given[column] or 'empty'} in {path}, {shown or 'empty'} in {folder}")
    return differences


def check(folder, path, root):
    """(difference lines, rows compared, fit points compared) of a written datasheet against the run."""
    run = load(folder, root)
    found = rows(run)
    text = _read(Path(path), "no datasheet to check")
    written = parse_specification(text, path)
    names = {row.name for row in found}
    strange = [name for name in written if name not in names]
    if strange:
        raise DatasheetError(f"{path}: row {strange[0]} is not in the run {folder}")
    from . import veriloga

    points = veriloga.read(run)["points"]
    fitted = parse_fit_points(text, path)
    differences = compare(written, found, path, folder) + compare_fit_points(fitted, points, path, folder)
    return differences, sum(row.name in written for row in found), len(points)


# writing

def _build(run):
    """The build folder of the run, as report.json names it: the folder of the one GDS of the ring it read."""
    named = [key for key in run.report["inputs"] if Path(key).parts[-2:] == ("gds", f"{CELL}.gds")]
    if len(named) != 1:
        raise DatasheetError(f"{run.folder / 'report.json'}: {len(named)} inputs are a gds/{CELL}.gds, not one")
    return Path(named[0]).parent.parent


def _input(run, root, name):
    """(name, path, text) of a build file that the run read, held to its sha256 in report.json."""
    if name not in run.report["inputs"]:
        raise DatasheetError(f"{run.folder / 'report.json'}: the run read no {name}")
    path = root / name
    try:
        data = path.read_bytes()
    except OSError:
        raise DatasheetError(f"{name}: no such file; the run read it") from None
    if hashlib.sha256(data).hexdigest() != run.report["inputs"][name]:
        raise DatasheetError(f"{name} has changed since the run in {run.folder} (its sha256 differs)")
    return name, path, data.decode(errors="replace")


def stages(text, source):
    """[(stage, (W, L) of its nfet, [(w, l)] of its load segments, [(w, l)] of its MiM units)] from the schematic netlist."""
    lines = [line.split() for line in text.splitlines()]
    starts = [k for k, words in enumerate(lines) if words[:2] == [".subckt", CELL]]
    if len(starts) != 1 or tuple(lines[starts[0]][2:]) != PORTS:
        raise DatasheetError(f"{source}: no .subckt {CELL} {' '.join(PORTS)}")
    found = {}
    for words in lines[starts[0] + 1:]:
        if words and words[0].lower() == ".ends":
            break
        kind = re.fullmatch(r"X([MRC])(\d+)(?:_\d+)?", words[0]) if words else None
        if kind is None:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            size = (float(sizes["w"]), float(sizes["l"]))
        except (KeyError, ValueError):
            raise DatasheetError(f"{source}: can't read the size of {words[0]}") from None
        found.setdefault(int(kind[2]), {"M": [], "R": [], "C": []})[kind[1]].append(size)
    if not found or sorted(found) != list(range(1, len(found) + 1)) \
            or any(len(stage["M"]) != 1 or not stage["R"] or not stage["C"] for stage in found.values()):
        raise DatasheetError(f"{source}: the stages are not each one nfet XMk, a load XRk and a MiM XCk")
    return [(k, found[k]["M"][0], found[k]["R"], found[k]["C"]) for k in sorted(found)]


def _sizes(parts):
    return ", ".join(sorted({f"{w:g} × {l:g}" for w, l in parts}))


def _series(run, spec):
    """(corners, {(corner, temp, vdd): value}) of a row, every point of its corners and at-lists present."""
    name, source = spec["name"], run.folder / "spec/values.csv"
    corners = spec.get("corners", list(run.corners))
    at = spec.get("at", {})
    if not at.get("temp") or not at.get("vdd") or any(corner not in run.corners for corner in corners):
        raise DatasheetError(f"{run.limits_path}: {name} has no temp and vdd lists or names a corner that is not listed")
    table = {}
    for value in run.values:
        if value.row == name and not value.sample and value.corner is not None:
            key = (value.corner, value.settings.get("temp"), value.settings.get("vdd"))
            if key in table:
                raise DatasheetError(f"{source}: {name} has two values at {value.corner} temp={key[1]:g} vdd={key[2]:g}")
            table[key] = value.value
    for corner in corners:
        for temp in at["temp"]:
            for vdd in at["vdd"]:
                if (corner, float(temp), float(vdd)) not in table:
                    raise DatasheetError(f"{source}: no {name} value at {corner} temp={temp:g} vdd={vdd:g}")
    return corners, table


def figures(log, names):
    """{name: number} of the "name = number" lines that a bench printed into its command.log, each once."""
    text = _read(log, "the bench's figures are read from it")
    found = {}
    for name in names:
        given = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(given) != 1:
            raise DatasheetError(f"{log}: {len(given)} lines {name} = number, not one")
        if not re.fullmatch(NUMBER, given[0]) or not math.isfinite(float(given[0])):
            raise DatasheetError(f"{log}: {name} = {given[0]!r} is not a number")
        found[name] = float(given[0])
    return found


def _samples(run, spec):
    """The mismatch samples' figures, from their logs."""
    bench, _, key = spec["figure"].partition(".")
    if not key or not isinstance(spec.get("samples"), int) or spec["samples"] < 2 or spec.get("statistic") != "sigma/mean":
        raise DatasheetError(f"{run.limits_path}: {spec['name']} is not a sigma/mean over a number of samples")
    numbers = []
    for k in range(1, spec["samples"] + 1):
        folders = sorted((run.folder / "spec" / bench).glob(f"*_sample_{k}"))
        if len(folders) != 1:
            raise DatasheetError(f"{run.folder / 'spec' / bench}: {len(folders)} folders of sample {k}, not one")
        numbers.append(figures(folders[0] / "command.log", [key])[key])
    return numbers


def title(corner):
    parts = [corner["process"]]
    parts += [f"{letter} {corner[key]}" for letter, key in (("R", "res"), ("C", "cap")) if key in corner]
    return ", ".join(parts)


def _save(plot, path):
    # no Software entry, so that the same run gives the same bytes
    plot.savefig(path, format="png", metadata={"Software": None})


def _corner_plot(path, run, spec, label, corners, table, limits):
    from matplotlib.figure import Figure

    columns, temps = 4, [float(temp) for temp in spec["at"]["temp"]]
    height = math.ceil(len(corners) / columns)
    plot = Figure(figsize=(12, 2.8 * height), dpi=100)
    plot.subplots_adjust(left=0.07, right=0.98, bottom=0.08, top=0.95, hspace=0.3, wspace=0.08)
    axes = list(plot.subplots(height, columns, sharex=True, sharey=True, squeeze=False).flat)
    for axis, corner in zip(axes, corners):
        for vdd in spec["at"]["vdd"]:
            axis.plot(temps, [table[(corner, temp, float(vdd))] for temp in temps], marker="o", label=f"{vdd:g} V")
        for key, word in (("min", "least"), ("max", "most")):
            if limits and key in spec:
                axis.axhline(spec[key], color="red", linestyle="--", linewidth=1, label=f"at {word} {spec[key]:g}")
        axis.set_title(title(run.corners[corner]), fontsize=10)
        axis.grid(True, alpha=0.3)
    for axis in axes[len(corners):]:
        axis.set_axis_off()
    plot.legend(*axes[0].get_legend_handles_labels(), loc="lower right")
    plot.supxlabel("Temperature (°C)")
    plot.supylabel(f"{label} ({unit_text(spec['unit'])})")
    _save(plot, path)


def _histogram(path, numbers, tt, unit):
    from matplotlib.figure import Figure

    plot = Figure(figsize=(6.4, 4), dpi=100, layout="constrained")
    axis = plot.subplots()
    axis.hist(numbers, bins=10, color="tab:blue", edgecolor="black")
    axis.axvline(tt, color="red", linestyle="--", label=f"tt without mismatch, {tt:.5g} {unit}")
    axis.set_xlabel(f"Frequency ({unit})")
    axis.set_ylabel("Samples")
    axis.legend()
    _save(plot, path)


def render(gds, png, colours, width=LAYOUT_WIDTH):
    """The GDS's top cell as a PNG of the given width, in the layer colours of a .lyp file."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: the layout is empty")
    view.save_image(str(png), width, round(width * box.height() / box.width()))


def model_lines(fitted, place):
    """The datasheet's section on the Verilog-A model: its fit points and its parameters."""
    from . import veriloga

    lines = [MODEL_HEADING,
             "",
             f"{MODEL_PATH} is a behavioural model of {CELL} for simulating a system around it: `bobtau veriloga RUN -o "
             f"{MODEL_PATH}` writes it from a signoff run, and doc/views.md says how to include it in an ngspice deck. With "
             "EN above half the supply, OUT starts after the first-edge delay, its third edge comes at the start time, and it "
             "then runs at the fitted frequency and duty. With EN low, OUT is held low. Each figure is a quadratic in "
             f"dv = V(VDD, VSS) - {fitted.vdd0:g} V and dt = T - {fitted.temp0:g} °C, fitted by least squares to the tran "
             f"figures of the run in {place} at the {len(fitted.points)} points of the typical corner below, with "
             f"{fitted.cload * 1e15:g} fF on OUT. Outside {min(fitted.vdds):g} to {max(fitted.vdds):g} V and "
             f"{min(fitted.temps):g} to {max(fitted.temps):g} °C, each quadratic keeps its value at the edge of that box. "
             f"The model's supply current with EN low is the off bench's {fitted.off_na:.5g} nA. With EN high it is the "
             "fitted current, less the fitted load's charge, plus the charge of the load that OUT drives. The model knows "
             "no process corner and no mismatch. The run's goals hold the model's frequency, first-edge delay and start "
             "within 2 % of tran's at the typical corner, and its current within 5 %.",
             "",
             FIT_HEADING,
             "",
             "The tran bench's figures at the points that the model is fitted to.",
             "",
             *fit_lines(fitted.points),
             "",
             "### Parameters",
             "",
             "Each figure is X_0 + X_v dv + X_t dt + X_vv dv² + X_vt dv dt + X_tt dt², with dv in V and dt in °C. The "
             "greatest residual is the largest (fit - tran) / tran over the fit points.",
             "",
             "| Figure | Parameter X | Unit | X_0 | X_v | X_t | X_vv | X_vt | X_tt | Greatest residual (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, what, unit, prefix in veriloga.FITTED:
        residual, _ = veriloga.greatest(fitted.fits[name], fitted.points)
        lines.append(f"| {what} | {prefix} | {unit} | " + " | ".join(f"{c:.6g}" for c in fitted.fits[name].coefficients)
                     + f" | {residual:+.3f} |")
    lines += ["",
              "| Parameter | Value | Meaning |",
              "|---|---|---|",
              f"| idd_off | {fitted.off_na:.6g} nA | supply current with EN low |",
              f"| cload_fit | {fitted.cload * 1e15:g} fF | the load on OUT in the fitted runs |",
              f"| rout | {veriloga.ROUT_OHM:g} Ω | OUT's drive resistance |",
              f"| edge_time | {veriloga.EDGE_S * 1e9:g} ns | OUT's 10 to 90 % edge before rout |",
              ""]
    return lines


def commit(root, out, plots):
    """The checkout's short commit, noting tracked changes other than the datasheet and its plots."""
    def git(*words):
        return subprocess.run(["git", "--no-optional-locks", *words], cwd=root, capture_output=True, text=True, check=True).stdout

    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        top = Path(git("rev-parse", "--show-toplevel").strip()).resolve()
        changed = git("status", "--porcelain", "--untracked-files=no").splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    ours = []
    for path in (out, plots):
        try:
            ours.append(Path(path).resolve().relative_to(top).as_posix())
        except ValueError:
            pass
    for line in changed:
        for path in line[3:].split(" -> "):
            path = path.strip('"')
            if not any(path == mine or path.startswith(mine + "/") for mine in ours):
                return f"{head} and uncommitted changes"
    return head


def write(folder, out, command, root):
    """[paths written]: the datasheet and its plots, each written under a temporary name and renamed at the end."""
    root, out = Path(root), Path(out)
    if out.suffix != ".md":
        raise DatasheetError(f"-o {out}: the datasheet must be a .md file")
    if not out.parent.is_dir():
        raise DatasheetError(f"-o {out}: no folder {out.parent}")
    if out.is_dir():
        raise DatasheetError(f"-o {out}: a folder, not a file")
    plots = out.with_suffix("")
    names = [f"{name}.png" for name, _ in PLOTS] + [f"{MISMATCH}.png", "layout.png"]
    if plots.exists() and (not plots.is_dir() or any(path.name not in names for path in plots.iterdir())):
        raise DatasheetError(f"{plots} holds files other than the datasheet's plots; move them first")

    # inputs
    run = load(folder, root)
    found = rows(run)
    specs = {spec["name"]: spec for spec in run.specs}
    missing = [name for name in (*(name for name, _ in PLOTS), MISMATCH) if name not in specs]
    if missing:
        raise DatasheetError(f"{run.limits_path}: no row {missing[0]} to plot")
    build = _build(run)
    netlist_name, _, netlist = _input(run, root, (build / "cells" / f"{CELL}.spice").as_posix())
    cells = stages(netlist, netlist_name)
    gds_name, gds, _ = _input(run, root, (build / "gds" / f"{CELL}.gds").as_posix())
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set; the layout picture takes the kit's layer colours")
    colours = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not colours.is_file():
        raise DatasheetError(f"{colours}: no such file; the layout picture takes the kit's layer colours")
    area = run.report["figures"].get(f"{CELL}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{run.folder / 'report.json'}: no figure {CELL}.area_um2")
    from . import veriloga

    fitted = veriloga.model(run)
    series = {name: _series(run, specs[name]) for name, _ in PLOTS}
    samples = _samples(run, specs[MISMATCH])
    typical = [row for row in found if specs[row.name]["figure"] == specs[MISMATCH]["figure"] and row.tt is not None and row.unit]
    if not typical:
        raise DatasheetError(f"{run.folder / 'spec/values.csv'}: no {specs[MISMATCH]['figure']} value at tt without mismatch")
    changes = commit(root, out, plots)
    date = datetime.datetime.fromtimestamp((run.folder / "report.json").stat().st_mtime, datetime.timezone.utc).date()

    # text
    tt = run.corners["tt"]
    supplies = sorted({float(vdd) for spec in run.specs for vdd in spec.get("at", {}).get("vdd", [])})
    loads = sorted({float(spec["at"]["cload"]) for spec in run.specs if "cload" in spec.get("at", {})})
    supply = f"Supply, specified from {supplies[0]:g} to {supplies[-1]:g} V" if supplies else "Supply"
    output = f"Clock output, specified with {loads[0] * 1e15:g} fF on OUT" if len(loads) == 1 else "Clock output"
    place = run.folder.as_posix()
    lines = [f"<!-- written by `{command}`; do not edit, regenerate -->",
             f"# {CELL}",
             "",
             f"{CELL} is a ring oscillator of {len(cells)} resistor-loaded common-source stages in SKY130. Each stage's "
             "load is fed from VDD through a pfet header that EN switches. With EN low, start devices hold the ring "
             "nodes at defined levels and OUT is low. OUT is taken from the ring through a buffer that EN gates. The "
             f"stages are sized as below in the schematic netlist {netlist_name} that the run read.",
             "",
             "| Stage | nfet W × L (µm) | Load segments in series | Segment w × l (µm) | MiM units in parallel | Unit w × l (µm) |",
             "|---|---|---|---|---|---|",
             *(f"| {k} | {_sizes([nfet])} | {len(load)} | {_sizes(load)} | {len(mim)} | {_sizes(mim)} |"
               for k, nfet, load, mim in cells),
             "",
             "## Pins",
             "",
             "| Pin | Direction | Description |",
             "|---|---|---|",
             f"| VDD | power | {supply} |",
             "| VSS | ground | Ground |",
             "| EN | input | Enable, active high. Low stops the ring and holds OUT low. |",
             f"| OUT | output | {output} |",
             "",
             HEADING,
             "",
             f"The figures are from the signoff run in {place} (see Run). Least and greatest are taken over the row's "
             f"points, and tt is the value at the typical corner, {tt['temp']:g} °C and {tt['vdd']:g} V, without mismatch. "
             "Worst is the value at the point that signoff reports as the row's worst. The margin is the distance of "
             "the least value above a lower limit, or of the greatest value below an upper limit, in per cent of that "
             "limit. Where a row has both limits the smaller margin is given, and a negative margin means that the "
             "limit is missed. Stretch rows gate nothing.",
             "",
             *specification_lines(found),
             "",
             "## Plots",
             "",
             f"The plots are drawn from the values of the run in {place}.",
             ""]
    for name, label in PLOTS:
        lines += [f"### {label} against temperature", "",
                  f"![{label} against temperature at each corner]({plots.name}/{name}.png)", ""]
    lines += [f"### Frequency of the {len(samples)} mismatch samples", "",
              f"![histogram of the mismatch samples' frequency]({plots.name}/{MISMATCH}.png)", "",
              "## Area and layout",
              "",
              f"The layout of {CELL} ({gds_name}) covers {area:.5g} µm² (its bounding box) in the run in {place}.",
              "",
              f"![layout of {CELL}]({plots.name}/layout.png)",
              "",
              *model_lines(fitted, place),
              "## Run",
              "",
              "| Item | Value |",
              "|---|---|",
              f"| Command | `signoff run signoff/{run.report['name']}.toml` |",
              f"| Run folder | {place} |",
              f"| signoff version | {run.report['version']} |",
              f"| Verdict | {run.report['verdict']} |",
              *([f"| Checks not run | {', '.join(run.report['not_run'])} |"] if run.report.get("not_run") else []),
              f"| Commit | {changes} |",
              f"| Date | {date.isoformat()} |",
              ""]

    # files
    staging = Path(tempfile.mkdtemp(prefix=f".{out.stem}.", dir=out.parent))
    try:
        drawn = staging / plots.name
        drawn.mkdir()
        for name, label in PLOTS:
            _corner_plot(drawn / f"{name}.png", run, specs[name], label, *series[name], name in LIMIT_LINES)
        _histogram(drawn / f"{MISMATCH}.png", samples, typical[0].tt, unit_text(typical[0].unit))
        render(gds, drawn / "layout.png", colours)
        (staging / out.name).write_text("\n".join(lines))
        if plots.exists():
            plots.rename(staging / "replaced")
        drawn.rename(plots)
        (staging / out.name).replace(out)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [out, *(plots / name for name in names)]
