import os
import re
import threading
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

launches = 0
_counting = threading.Lock()

ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|could not find|can't find|cannot find|no such|singular matrix|timestep too small|"
    r"simulation\(s\) aborted|unable to open|undefined parameter|unknown subckt|too (few|many) parameters|"
    r"is not a valid .* line|is not available or has zero length",
    re.I)


class SpiceError(Exception):
    """An ngspice run or a model header that failed; the message is one line."""


class Ngspice(NGspiceSimulator):
    _compatibility_mode = "hsa"


def models(process="tt", res="typ", cap="typ"):
    """The lines that load sky130.lib.spice at a corner, built as the sign-off tool builds them."""
    if process not in PROCESSES:
        raise SpiceError(f"process corner {process!r} is not one of {' '.join(PROCESSES)}")
    for part, corner in (("res", res), ("cap", cap)):
        if corner not in PASSIVES:
            raise SpiceError(f"{part} corner {corner!r} is not one of {' '.join(PASSIVES)}")
    if (res == "typ") != (cap == "typ"):
        raise SpiceError("the kit moves res and cap together: give both as typ, or each as low or high")

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's model library can't be found")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    text = "\n".join(section(library, process))

    # The kit pairs its low and high passive sections with typical transistors only, so they are swapped in here.
    if res != "typ":
        if "res_nom" not in text:
            raise SpiceError(f"section {process} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def section(path, name):
    """The cards of one .lib section, with whole .include paths and the sections it calls written out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"can't read the model library {path} ({error.strerror})") from None
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SpiceError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib ") and len(words) != 3:
            raise SpiceError(f"{path}: section {name} runs into {line.strip()!r} before its .endl")
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def first_error(text):
    """The first line of an ngspice log that voids its results, or None."""
    lines = text.split("\n")
    for number, line in enumerate(lines):
        if not ERROR.search(line):
            continue
        # "Error on line N" names only the place; the reason is on the lines after it.
        if re.match(r"\s*error on line", line, re.I):
            reason = " ".join(part.strip() for part in lines[number + 1:number + 3] if part.strip())
            place = line.strip().rstrip(":")
            return f"{place}: {reason}" if reason else place
        return line.strip()
    return None


def spiceinit(environ=os.environ):
    """The lines of a run's .spiceinit: bobtau's, then those of the .spiceinit in $SPICE_USERINIT_DIR where signoff
    set it, which carries its [spice] settings (the compiled Verilog-A among them). The working folder's .spiceinit
    keeps ngspice from reading that one, so its lines are copied here."""
    lines = list(SPICEINIT)
    given = environ.get("SPICE_USERINIT_DIR")
    if given:
        path = Path(given, ".spiceinit")
        try:
            text = path.read_text()
        except FileNotFoundError:
            return lines
        except (OSError, UnicodeDecodeError) as error:
            raise SpiceError(f"can't read {path}: {error}") from None
        lines += [line for line in text.splitlines() if line.strip() and line not in lines]
    return lines


def run(deck_text, folder):
    """Run a whole deck in its own folder. Returns the log; any error in it raises SpiceError."""
    global launches
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    cards = deck_text if deck_text.endswith("\n") else deck_text + "\n"

    # spicelib always asks for a rawfile, and then batch ngspice runs the deck's analyses once more after
    # .control; a quit at the end of the block stops it there.
    ends = [found.start() for found in re.finditer(r"(?im)^\.endc\b", cards)]
    if ends:
        cards = cards[:ends[-1]] + "quit\n" + cards[ends[-1]:]
    deck.write_text(cards)

    # ngspice reads the .spiceinit of its working folder before the deck, and it wins over -D.
    (folder / ".spiceinit").write_text("\n".join(spiceinit()) + "\n")
    if not Ngspice.is_available():
        raise SpiceError("ngspice is not on the PATH")
    with _counting:
        launches += 1
    try:
        code = Ngspice.run(deck.resolve(), cwd=folder, exe_log=True)
    except (OSError, SpiceSimulatorError) as error:
        raise SpiceError(f"ngspice did not start: {error}") from None

    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    console = deck.with_suffix(".exe.log")
    console_text = console.read_text(errors="replace") if console.is_file() else ""
    error = first_error(text) or first_error(console_text)
    if error:
        raise SpiceError(f"ngspice: {error} (in {deck})")
    if code != 0:
        raise SpiceError(f"ngspice exited with code {code} and logged no error (in {deck})")
    if not text:
        raise SpiceError(f"ngspice wrote no log for {deck}")
    return text
