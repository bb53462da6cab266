"""bobtau's command line: `bobtau layout` and `bobtau signoff` (the other commands are not built yet)."""

import argparse
import os
import pathlib
import sys

from . import views
from .design import DesignError


class Refused(Exception):
    """Bad user input: one line, a non-zero exit, nothing written."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, not argparse's usage block
        raise Refused(message)


def _parser():
    parser = _Parser(prog="bobtau", description="Sizes, draws and proves resistor-loaded common-source ring oscillators on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    layout = commands.add_parser("layout", help="draw every cell of the design files and write its views")
    layout.add_argument("designs", nargs="+", help="design files (designs/*.yaml)")
    layout.add_argument("-o", "--out", required=True, help="build folder: gds/CELL.gds and cells/CELL.spice are written there")
    signoff = commands.add_parser("signoff", help="hand the design in DIR to the machine's `signoff run` (its verdict is its last line)")
    signoff.add_argument("dir", help="build folder, relative, inside the project")
    return parser


def layout(args):
    written = views.write_views(args.designs, pathlib.Path(args.out))
    for path in written:
        print(f"wrote {path}")
    return 0


def signoff(args):
    """Refuse a build folder outside the project, then become `signoff run` (exec: nothing is read back)."""
    root = pathlib.Path.cwd()
    config = pathlib.Path("signoff/design.toml")
    if not (root / config).is_file():
        raise Refused(f"run `bobtau signoff` from the project's root: no {config} here")
    folder = pathlib.Path(args.dir)
    if folder.is_absolute():
        raise Refused(f"{args.dir}: give the build folder relative to the project's root, not an absolute path")
    if not (root / folder).resolve().is_relative_to(root.resolve()) or (root / folder).resolve() == root.resolve():
        raise Refused(f"{args.dir}: the build folder must lie inside the project, below its root")
    if not (root / folder).is_dir():
        raise Refused(f"{args.dir}: no such build folder; run `bobtau layout ... -o {args.dir}` first")
    command = ["signoff", "run", str(config), "-D", f"build={folder.as_posix()}"]
    try:
        os.execvp(command[0], command)
    except OSError as error:
        raise Refused(f"cannot start signoff: {error.strerror}") from None


def main(argv=None):
    try:
        args = _parser().parse_args(argv)
        return {"layout": layout, "signoff": signoff}[args.command](args)
    except (Refused, DesignError, views.ViewError) as error:
        print(f"bobtau: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
