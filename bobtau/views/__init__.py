import os
import pathlib
import tempfile

import klayout.db as db

from .. import design as designs
from ..layout import LayoutError, cells, checks
from . import lef, symbol


# the kinds of cell a designer places, which get a symbol and a LEF abstract
ABSTRACTED = ("ring", "cs_stage")


class ViewError(Exception):
    """A view that can't be written; one line."""


def build(paths):
    """{relative path: bytes} of every view of the design files, or DesignError on the first bad one."""
    return _views([designs.load(path) for path in paths])


def _views(loaded):
    seen = {}
    for one in loaded:
        names = [one.cell, designs.RES_ARRAY_CELL, designs.MIM_ARRAY_CELL] if one.kind == "ring" else [one.cell]
        for name in names:
            if name in seen:
                raise designs.DesignError(f"{one.path}: cell {name} is also drawn by {seen[name]}")
            seen[name] = one.path
    views = {}
    for one in loaded:
        views.update(_drawn(one))
    return views


def _drawn(one):
    """{relative path: bytes} of the views of one loaded design; ViewError naming its file where it can't be drawn."""
    views = {}
    name = one.cell if one.kind != "ring" else None
    try:
        if one.kind == "ring":
            for (name, layout), kind in zip(cells.draw_arrays(one, designs.RES_ARRAY_CELL, designs.MIM_ARRAY_CELL).items(), ("res", "mim")):
                views[pathlib.Path("gds") / f"{name}.gds"] = _gds(layout)
                _centred(one, name, views[pathlib.Path("gds") / f"{name}.gds"], kind)
            for name, text in designs.array_subcircuits(one).items():
                views[pathlib.Path("cells") / f"{name}.spice"] = text.encode()
            if not one.periphery:
                return views
            name = one.cell
        layout = cells.draw(one)
        views[pathlib.Path("gds") / f"{one.cell}.gds"] = _gds(layout)
        if one.kind in ABSTRACTED:
            source = pathlib.Path(one.path).as_posix()
            views[pathlib.Path("lef") / f"{one.cell}.lef"] = lef.abstract(layout.top_cell(), list(one.ports), source).encode()
            views[pathlib.Path("xschem") / f"{one.cell}.sym"] = symbol.symbol(one.cell, list(one.ports), source).encode()
    except (LayoutError, lef.LefError) as error:
        raise ViewError(f"{one.path}: {name}: {error}" if name else f"{one.path}: {error}") from None
    views[pathlib.Path("cells") / f"{one.cell}.spice"] = designs.subcircuit(one).encode()
    return views


def _centred(ring, name, gds, kind):
    """Refuse an array whose drawing fails the common-centroid check, with its first finding."""
    with tempfile.TemporaryDirectory() as scratch:
        path = pathlib.Path(scratch) / f"{name}.gds"
        path.write_bytes(gds)
        try:
            findings = checks.common_centroid(path, [getattr(stage, kind) for stage in ring.stages], kind, name)
        except checks.CentroidError as error:
            raise ViewError(f"{ring.path}: {name}: the common-centroid check can't run: {error}") from None
    if findings:
        raise ViewError(f"{ring.path}: {name}: the drawing fails the common-centroid check ({len(findings)} findings): {findings[0]}")


def _gds(layout):
    with tempfile.TemporaryDirectory() as scratch:
        gds = pathlib.Path(scratch) / "cell.gds"
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False  # the same design gives the same bytes
        layout.write(str(gds), options)
        return gds.read_bytes()


def write_views(paths, out):
    """Write the views of paths under out; returns the paths written and the ring files without a ring circuit, whose ring is not drawn."""
    # Every view is drawn before any file is written, and each is staged under a temporary
    # name, so a bad design or a failed write leaves out as it was.
    loaded = [designs.load(path) for path in paths]
    views = _views(loaded)
    undrawn = [one.path for one in loaded if one.kind == "ring" and not one.periphery]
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
