import dataclasses
import math
import os
import re
import sys
from pathlib import Path

# the working folder's bobtau, so that a fault's copy tests its own
sys.path.insert(0, os.getcwd())

from bobtau import kit, spice  # noqa: E402

NAMES = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_DIR")


class BenchError(Exception):
    """The bench can't produce its figures; one line."""


@dataclasses.dataclass(frozen=True)
class Setting:
    netlist: Path
    header: Path
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    folder: Path
    corner: str
    parameters: dict


def setting(parameters=()):
    """The run's corner, files and folder, and the row's parameters, from signoff's SIGNOFF_* variables."""
    names = NAMES + tuple(f"SIGNOFF_{name.upper()}" for name in parameters)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run it as signoff's command bench")
    env = {name: os.environ[name] for name in names}
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    given = {}
    for name in parameters:
        variable = f"SIGNOFF_{name.upper()}"
        try:
            given[name] = float(env[variable])
        except ValueError:
            raise BenchError(f"{variable} = {env[variable]!r} is not a number") from None
        if not math.isfinite(given[name]) or given[name] <= 0:
            raise BenchError(f"{variable} = {env[variable]!r} is not a positive value")
    return Setting(Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"]).resolve(), env["SIGNOFF_PROCESS"], env["SIGNOFF_RES"],
                   env["SIGNOFF_CAP"], temp, vdd, Path(env["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", ""), given)


def netlist(run):
    return run.netlist.read_text()


def corrected(text, run):
    """The netlist with every res_xhigh_po set to its kit value at the run's temperature; one without any fails."""
    return kit.correct_resistors(text, run.temp, run.res)[0]


def simulate(deck, run):
    """The deck's one launch in its own folder under $SIGNOFF_DIR; returns the log and the folder."""
    folder = run.folder / "run"
    return spice.run(deck, folder), folder


def printed(log, names):
    """{name: number} of the "name = value" lines that ngspice printed for names, each once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"ngspice printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {value!r}") from None
    if set(found) != set(names):
        raise BenchError(f"ngspice printed {', '.join(sorted(found)) or 'none'} of {', '.join(names)}")
    return found


def ring_deck(title, header, corrected, vdd, en, cload, control):
    """A deck of bobtau_ring from vdd, EN from the source card en, OUT loaded by cload, and the control lines."""
    return "\n".join([title, f".include {header}", corrected, f"vdd vdd 0 {vdd:.9g}", en, "xdut vdd 0 en out bobtau_ring",
                      f"cload out 0 {cload:.9g}", ".control", *control, ".endc", ".end"]) + "\n"


def main(name, measure, errors=()):
    """Print measure()'s figures as name = value lines, or one line on stderr and exit status 1."""
    try:
        found = measure()
    except (BenchError, kit.KitError, spice.SpiceError, OSError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
