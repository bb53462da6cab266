import importlib.metadata
import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def pins(text):
    """{normalized name: version} of a constraints file; a line that is not NAME==VERSION fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!-]+)", line)
        if not match:
            raise ValueError(f"constraints line {number} is not NAME==VERSION: {line!r}")
        name = re.sub(r"[-_.]+", "-", match[1]).lower()
        if name in found:
            raise ValueError(f"constraints line {number} pins {match[1]} a second time")
        found[name] = match[2]
    if not found:
        raise ValueError("the constraints pin nothing")
    return found


def mismatches(pinned, installed):
    """Pins that the installed versions (a name -> version function, None if absent) do not meet."""
    problems = []
    for name, version in sorted(pinned.items()):
        have = installed(name)
        if have != version:
            problems.append(f"{name}: pinned {version}, installed {have or 'nothing'}")
    return problems


def installed(name):
    try:
        return importlib.metadata.version(name)
    except importlib.metadata.PackageNotFoundError:
        return None


def requirement_names():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    listed = project["dependencies"] + [one for extra in project["optional-dependencies"].values() for one in extra]
    return {re.sub(r"[-_.]+", "-", re.match(r"[A-Za-z0-9._-]+", one)[0]).lower() for one in listed}


def test_installed_versions_are_the_pinned_ones():
    pinned = pins((ROOT / "constraints.txt").read_text())
    assert mismatches(pinned, installed) == []
    assert requirement_names() <= set(pinned), requirement_names() - set(pinned)


def test_pyproject_names_lower_bounds_only():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    for one in project["dependencies"] + project["optional-dependencies"]["test"]:
        assert re.fullmatch(r"[A-Za-z0-9._-]+>=[0-9.]+", one), one


@pytest.mark.parametrize("have, problem", [
    ("2.5.5", None), ("2.5.6", "numpy: pinned 2.5.5, installed 2.5.6"), ("2.5.4", "numpy: pinned 2.5.5, installed 2.5.4"),
    (None, "numpy: pinned 2.5.5, installed nothing"),
], ids=["same", "newer", "older", "absent"])
def test_a_version_off_its_pin_is_found(have, problem):
    assert mismatches({"numpy": "2.5.5"}, lambda name: have) == ([problem] if problem else [])


@pytest.mark.parametrize("text, says", [
    ("numpy>=2.5\n", "not NAME==VERSION"), ("numpy==\n", "not NAME==VERSION"), ("-e .\n", "not NAME==VERSION"),
    ("numpy==2.5.5\nNumPy==2.5.5\n", "a second time"), ("# nothing\n", "pin nothing"), ("", "pin nothing"),
], ids=["range", "no_version", "editable", "twice", "comment_only", "empty"])
def test_a_garbled_constraints_file_fails(text, says):
    with pytest.raises(ValueError, match=says):
        pins(text)


def test_names_are_compared_normalized():
    assert pins("PyYAML==6.0.5\npython_dateutil==4.0.0\n") == {"pyyaml": "6.0.5", "python-dateutil": "4.0.0"}
