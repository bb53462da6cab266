import os
import pathlib
import tempfile

import klayout.db as db

from . import design as designs
from .layout import cells


class ViewError(Exception):
    """A view that can't be written; one line."""


def build(paths):
    """{relative path: bytes} of every view of the design files, or DesignError on the first bad one."""
    return _views([designs.load(path) for path in paths])


def _views(loaded):
    seen = {}
    for one in loaded:
        if one.cell in seen:
            raise designs.DesignError(f"{one.path}: cell {one.cell} is also drawn by {seen[one.cell]}")
        seen[one.cell] = one.path
    views = {}
    for one in loaded:
        if one.kind == "ring":
            if one.periphery:
                views[pathlib.Path("cells") / f"{one.cell}.spice"] = designs.subcircuit(one).encode()
            continue
        layout = cells.draw(one)
        with tempfile.TemporaryDirectory() as scratch:
            gds = pathlib.Path(scratch) / "cell.gds"
            options = db.SaveLayoutOptions()
            options.gds2_write_timestamps = False  # the same design gives the same bytes
            layout.write(str(gds), options)
            views[pathlib.Path("gds") / f"{one.cell}.gds"] = gds.read_bytes()
        views[pathlib.Path("cells") / f"{one.cell}.spice"] = designs.subcircuit(one).encode()
    return views


def write_views(paths, out):
    """Write the views of paths under out; returns the paths written and the ring files not drawn yet."""
    # Every view is drawn before any file is written, and each is staged under a temporary
    # name, so a bad design or a failed write leaves out as it was.
    loaded = [designs.load(path) for path in paths]
    views = _views(loaded)
    undrawn = [one.path for one in loaded if one.kind == "ring"]
    staged = []
    try:
        for relative, content in views.items():
            target = out / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
            with os.fdopen(handle, "wb") as stream:
                stream.write(content)
            staged.append((pathlib.Path(temporary), target))
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise ViewError(f"cannot write into {out}: {error.strerror}") from None
    for temporary, target in staged:
        temporary.replace(target)
    return [target for _, target in staged], undrawn
