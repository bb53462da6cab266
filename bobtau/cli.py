import argparse
import json
import math
import os
import pathlib
import sys

from .table import aligned


class Refused(Exception):
    """Bad user input: one line, a non-zero exit, nothing written."""


class _Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, allow_abbrev=False, **kwargs)

    def error(self, message):  # one line, not argparse's usage block
        raise Refused(message)


class _Once(argparse.Action):
    def __call__(self, parser, namespace, values, option_string=None):
        if option_string in getattr(namespace, "_given", set()):
            raise Refused(f"{option_string} is given twice")
        namespace._given = getattr(namespace, "_given", set()) | {option_string}
        setattr(namespace, self.dest, values)


def _parser():
    parser = _Parser(prog="bobtau", description="Sizes, draws and proves resistor-loaded common-source ring oscillators on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    stage = commands.add_parser("cs", help="the exact common-source transfer function: A, B, the zero, the poles and the Miller estimates")
    for option, unit, meaning in (("--gm", "S", "transconductance"), ("--rd", "Ohm", "drain load resistance"),
                                  ("--rs", "Ohm", "source resistance driving the gate"), ("--cgs", "F", "gate-source capacitance"),
                                  ("--cgd", "F", "gate-drain capacitance"), ("--cl", "F", "load capacitance at the drain")):
        stage.add_argument(option, required=True, metavar=unit, help=meaning, action=_Once)
    stage.add_argument("--cdb", default="0", metavar="F", help="drain-bulk capacitance, added to CL (0)", action=_Once)
    stage.add_argument("--gds", default="0", metavar="S", help="output conductance, 1/gds beside RD (0)", action=_Once)
    stage.add_argument("--json", action="store_true", help="the same figures as JSON, for scripts")
    device = commands.add_parser("op", help="a device's operating point and the small-signal figures its terminals see")
    device.add_argument("--dev", required=True, help="nfet_01v8 or pfet_01v8", action=_Once)
    device.add_argument("--w", required=True, metavar="UM", help="total width in um (all fingers)", action=_Once)
    device.add_argument("--l", required=True, metavar="UM", help="length in um", action=_Once)
    device.add_argument("--id", required=True, metavar="A", help="drain current, a magnitude", action=_Once)
    device.add_argument("--corner", required=True, help="process corner: tt ss ff sf fs", action=_Once)
    device.add_argument("--temp", default="27", metavar="C", help="temperature in C, or several as -40,27,125 (27)", action=_Once)
    device.add_argument("--vdd", default="1.8", metavar="V", help="supply; the gate is swept to it (1.8)", action=_Once)
    device.add_argument("--vds", metavar="V", help="drain-source voltage, a magnitude (vdd/2)", action=_Once)
    device.add_argument("--nf", default="1", metavar="N", help="fingers (1)", action=_Once)
    for option, unit, meaning in (("--ad", "UM2", "drain diffusion area"), ("--as", "UM2", "source diffusion area"),
                                  ("--pd", "UM", "drain diffusion perimeter"), ("--ps", "UM", "source diffusion perimeter")):
        device.add_argument(option, default="0", metavar=unit, help=f"{meaning} (0: the kit's default, no junction)", action=_Once)
    device.add_argument("--cache", default="build/op", metavar="DIR", help="cache folder (build/op)", action=_Once)
    device.add_argument("--json", action="store_true", help="the same figures as JSON, for scripts")
    device.add_argument("--verbose", action="store_true", help="say how many ngspice launches the call made, on stderr")
    ring = commands.add_parser("ring", help="size a ring for a target frequency (--target), evaluate a ring design file at one point "
                                            "(--check) or predict its window (--window)")
    ring.add_argument("--check", metavar="FILE", help="ring design file to evaluate, unchanged", action=_Once)
    ring.add_argument("--window", metavar="FILE", help="ring design file whose window over the specification's 99 points to predict",
                      action=_Once)
    ring.add_argument("--stages", metavar="N", help="number of stages, odd, 3 or more (with --target)", action=_Once)
    ring.add_argument("--target", metavar="HZ", help="tt frequency at 27 C with the wiring allowance, as 20MHz", action=_Once)
    ring.add_argument("--idd-max", metavar="A", help="supply current budget, buffer allowance included (150u)", action=_Once)
    ring.add_argument("--wiring-ff", metavar="FF", help="wiring capacitance a node in fF, or one a stage as 14,21.2,15.6 (6.7)",
                      action=_Once)
    ring.add_argument("--couplings-ff", metavar="PAIRS", help="couplings between ring nodes in fF, as n1-n2=4.38,n2-n3=3.09 "
                                                             "(with them, --wiring-ff leaves them out)", action=_Once)
    ring.add_argument("--segments", metavar="S", help="series segments of each stage's load (2)", action=_Once)
    ring.add_argument("--units", metavar="U", help="parallel units of each stage's MiM (2)", action=_Once)
    ring.add_argument("-o", "--out", metavar="FILE", help="ring design file to write (ring.yaml)", action=_Once)
    ring.add_argument("--corner", help="with --check: tt ss ff sf fs, or ss/ff with the passives as ss_rlow_chigh (tt)", action=_Once)
    ring.add_argument("--temp", metavar="C", help="with --check: temperature in C (27)", action=_Once)
    ring.add_argument("--vdd", metavar="V", help="supply (with --check, the file's vdd_v)", action=_Once)
    ring.add_argument("--cache", default="build/ring", metavar="DIR", help="cache folder (build/ring)", action=_Once)
    ring.add_argument("--json", action="store_true", help="the same figures as JSON, for scripts")
    layout = commands.add_parser("layout", help="draw every cell of the design files and write its views")
    layout.add_argument("designs", nargs="+", help="design files (designs/*.yaml)")
    layout.add_argument("-o", "--out", required=True, help="build folder: gds/CELL.gds and cells/CELL.spice are written there")
    wiring = commands.add_parser("wiring", help="each ring node's extracted wiring against the sizing's allowance")
    wiring.add_argument("netlist", help="the ring's extracted netlist (build/signoff/ring/netlists/bobtau_ring.spice)")
    wiring.add_argument("design", help="its ring design file (designs/ring.yaml), whose wiring_ff is the allowance")
    wiring.add_argument("--json", action="store_true", help="the same figures as JSON, for scripts")
    signoff = commands.add_parser("signoff", help="hand the design in DIR to the machine's `signoff run` (its verdict is its last line)")
    signoff.add_argument("dir", help="build folder, relative, inside the project")
    sheet = commands.add_parser("datasheet", help="write the datasheet of a signoff run (-o), or check a written one against the run (--check)")
    sheet.add_argument("run", help="signoff run folder (build/signoff/ring)")
    sheet.add_argument("-o", "--out", metavar="FILE", help="datasheet to write (doc/datasheet.md); its plots go into doc/datasheet/",
                       action=_Once)
    sheet.add_argument("--check", metavar="FILE", help="written datasheet whose specification table to compare with the run", action=_Once)
    model = commands.add_parser("veriloga", help="write the ring's Verilog-A model from a signoff run (-o), or compare the model's "
                                "figures with tran's where one signoff sim ran both (--compare)")
    model.add_argument("run", help="signoff run folder: of a whole run (build/signoff/ring) with -o, of `signoff sim ... tran veriloga` "
                                   "with --compare")
    model.add_argument("-o", "--out", metavar="FILE", help="model to write (models/bobtau_ring.va)", action=_Once)
    model.add_argument("--compare", action="store_true", help="hold the model's figures within 3 %% of tran's at each point of the run")
    return parser


def layout(args):
    from . import views
    from .design import DesignError

    try:
        written, undrawn = views.write_views(args.designs, pathlib.Path(args.out))
    except (DesignError, views.ViewError) as error:
        raise Refused(str(error)) from None
    for path in written:
        print(f"wrote {path}")
    for path in undrawn:
        print(f"{path}: no enable, start and buffer, so only the arrays are drawn")
    return 0


def wiring(args):
    """Each ring node's extracted capacitance beyond its devices beside its stage's wiring_ff; exits 1 where one differs by more than 20 %."""
    from . import design
    from . import wiring as extracted

    try:
        loaded = design.load(args.design)
        if loaded.kind != "ring":
            raise Refused(f"{args.design}: a {loaded.kind} design, not a ring file (kind: ring)")
        nodes = [f"n{k}" for k in range(1, len(loaded.stages) + 1)]
        found = extracted.node_wiring(extracted.read(args.netlist), loaded.cell, nodes, args.netlist)
    except (design.DesignError, extracted.WiringError) as error:
        raise Refused(str(error)) from None
    pairs = extracted.couplings(found, nodes)
    # a file with couplings holds each node's wiring without them
    apart = bool(loaded.couplings_ff)
    grounded = extracted.apart(found, pairs) if apart else found
    rows = extracted.compare(grounded, [stage.wiring_ff for stage in loaded.stages])
    coupled = extracted.compare_couplings(pairs, dict(loaded.couplings_ff))
    beyond = [node for node, _, _, _, off in rows if off] + ([name for name, _, _, _, off in coupled if off] if apart else [])
    keys = {pair: design.coupling_key(pair) for pair in pairs}
    if args.json:
        print(json.dumps({"netlist": args.netlist, "design": args.design, "tolerance": extracted.TOLERANCE, "couplings_apart": apart,
                          "nodes": [{"node": node, "extracted_ff": measured, "allowance_ff": allowance, "difference": difference,
                                     "couplings_ff": {other: farads * 1e15 for other, farads in sorted(found[node][1].items())}}
                                    for node, measured, allowance, difference, _ in rows],
                          "ring_couplings_ff": {keys[pair]: farads * 1e15 for pair, farads in pairs.items()},
                          "beyond": beyond}, indent=2))
        return 1 if beyond else 0
    counted = "each node without its couplings to the other ring nodes" if apart else "each coupling counted on both of its nodes"
    lines = [f"bobtau wiring: {loaded.cell} in {args.netlist} against {args.design}, {counted}", ""]
    table = [("node", "extracted", "allowance", "difference", "largest couplings")]
    for node, measured, allowance, difference, _ in rows:
        largest = sorted(found[node][1].items(), key=lambda item: -item[1])[:3]
        table.append((node, f"{measured:.3f} fF", f"{allowance:g} fF", f"{difference:+.1%}",
                      ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in largest)))
    lines += aligned(table)
    lines += ["", "couplings between ring nodes:"]
    table = [("pair", "extracted", "in the file", "difference")]
    for name, measured, given, difference, _ in coupled:
        table.append((name, f"{measured:.3f} fF", f"{given:g} fF" if given is not None else "none",
                      f"{difference:+.1%}" if given else ""))
    lines += aligned(table)
    figures = ",".join(f"{extracted.apart(found, pairs)[node][0] * 1e15:.3g}" for node in nodes)
    again = f"--wiring-ff {figures} --couplings-ff {','.join(f'{keys[pair]}={farads * 1e15:.3g}' for pair, farads in pairs.items())}"
    if beyond:
        lines += ["", f"{', '.join(beyond)} differ from the file by more than {extracted.TOLERANCE:.0%}: size again with {again}"]
    else:
        what = "node and coupling" if apart else "node"
        lines += ["", f"every {what} lies within {extracted.TOLERANCE:.0%} of the file; with the couplings apart, a sizing takes {again}"]
    print("\n".join(lines))
    return 1 if beyond else 0


def datasheet(args):
    """Write the datasheet from a signoff run, or compare a written one's specification table with the run (exit 1 where they differ)."""
    from .views import datasheet as sheet

    if (args.out is None) == (args.check is None):
        raise Refused("give one of -o FILE and --check FILE")
    try:
        if args.out is not None:
            written = sheet.write(args.run, args.out, "bobtau " + " ".join(args.words), pathlib.Path.cwd())
        else:
            differences, agreed, points = sheet.check(args.run, args.check, pathlib.Path.cwd())
    except sheet.DatasheetError as error:
        raise Refused(str(error)) from None
    except OSError as error:
        raise Refused(f"{error.filename}: {error.strerror}") from None
    if args.out is not None:
        print(f"wrote {written[0]} and {len(written) - 1} plots in {written[1].parent}")
        return 0
    for line in differences:
        print(f"bobtau datasheet: {line}")
    if differences:
        return 1
    print(f"bobtau datasheet: the {agreed} rows and {points} fit points of {args.check} agree with the run in {args.run}")
    return 0


def veriloga(args):
    """Write the Verilog-A model from a signoff run, or compare its figures with tran's (exit 1 where one differs by more than 3 %)."""
    from .views import datasheet as sheet
    from .views import veriloga as va

    if (args.out is None) == (not args.compare):
        raise Refused("give one of -o FILE and --compare")
    try:
        if args.out is not None:
            lines = va.write(args.run, args.out, "bobtau " + " ".join(args.words), pathlib.Path.cwd())
        else:
            rows = va.compare(args.run)
    except (va.ModelError, sheet.DatasheetError) as error:
        raise Refused(str(error)) from None
    except OSError as error:
        raise Refused(f"{error.filename}: {error.strerror}") from None
    if args.out is not None:
        print("\n".join(lines))
        print(f"wrote {args.out}")
        return 0
    table = [("point", "figure", "tran", "model", "difference", "")]
    for where, name, ours, theirs, difference, within in rows:
        table.append((where, name, f"{ours:.6g}", f"{theirs:.6g}", f"{difference:+.3f} %", "" if within else "beyond"))
    print("\n".join(aligned(table)))
    beyond = [row for row in rows if not row[5]]
    if beyond:
        print(f"bobtau veriloga: {len(beyond)} of {len(rows)} figures of the model differ from tran's by more than "
              f"{va.COMPARE_TOLERANCE:.0%}")
        return 1
    print(f"bobtau veriloga: the model's {len(rows)} figures lie within {va.COMPARE_TOLERANCE:.0%} of tran's")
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
    # signoff/design.toml judges the ring and its two arrays, under the names the limits give
    from .design import MIM_ARRAY_CELL, RES_ARRAY_CELL
    needed = [pathlib.Path(part) / f"{cell}.{suffix}" for cell in ("bobtau_ring", RES_ARRAY_CELL, MIM_ARRAY_CELL)
              for part, suffix in (("gds", "gds"), ("cells", "spice"))] + [pathlib.Path("lef/bobtau_ring.lef")]
    for view in needed:
        if not (root / folder / view).is_file():
            raise Refused(f"{args.dir}: no {view.as_posix()}; bobtau signoff judges a ring file with cell: bobtau_ring, "
                          f"laid out by `bobtau layout RING.yaml -o {args.dir}`")
    command = ["signoff", "run", str(config), "-D", f"build={folder.as_posix()}"]
    try:
        os.execvp(command[0], command)
    except OSError as error:
        raise Refused(f"cannot start signoff: {error.strerror}") from None


def cs(args):
    from . import cs as model
    from .quantities import QuantityError, value

    try:
        figures = {
            "gm": value(args.gm, "S", "--gm"),
            "rd": value(args.rd, "Ohm", "--rd"),
            "rs": value(args.rs, "Ohm", "--rs"),
            "cgs": value(args.cgs, "F", "--cgs", least="nonnegative"),
            "cgd": value(args.cgd, "F", "--cgd", least="nonnegative"),
            "cl": value(args.cl, "F", "--cl", least="nonnegative"),
            "cdb": value(args.cdb, "F", "--cdb", least="nonnegative"),
            "gds": value(args.gds, "S", "--gds", least="nonnegative"),
        }
        stage = model.Stage.of(**figures)
        report = stage_report(model, stage)
    except (QuantityError, model.StageError) as error:
        raise Refused(str(error)) from None
    except ArithmeticError:
        raise Refused("these figures take the stage out of floating-point range") from None
    if not all(math.isfinite(number) for number in _numbers(report)):
        raise Refused("these figures take the stage out of floating-point range")

    if args.json:
        inputs = {f"{name}_{UNIT_KEYS[name]}": number for name, number in figures.items()}
        print(json.dumps({"inputs": inputs, "rd_seen_ohm": stage.rd, "cl_seen_f": stage.cl, **report}, indent=2))
    else:
        print(stage_table(figures, stage, report))
    return 0


UNIT_KEYS = {"gm": "s", "rd": "ohm", "rs": "ohm", "cgs": "f", "cgd": "f", "cl": "f", "cdb": "f", "gds": "s"}


def _numbers(report):
    for item in report.values():
        if isinstance(item, dict):
            yield from (number for number in item.values() if isinstance(number, float))
        elif isinstance(item, float):
            yield item


def _point(s, model):
    if s is None:
        return None
    s = complex(s)
    return {"re_rad_s": s.real + 0.0, "im_rad_s": s.imag + 0.0, "hz": abs(s) / (2 * math.pi), "half_plane": model.half_plane(s)}


def stage_report(model, stage):
    a, b, h0, zero = stage.coefficients()
    poles = stage.poles() + [None] * (2 - len(stage.poles()))
    miller_in, miller_out = stage.miller_poles()
    return {
        "h0": float(h0),
        "a_s": float(a),
        "b_s2": float(b),
        "zero": _point(zero, model),
        "p1_exact": _point(poles[0], model),
        "p2_exact": _point(poles[1], model),
        "p1_estimate": _point(stage.dominant_estimate(), model),
        "miller_input": _point(miller_in, model),
        "miller_output": _point(miller_out, model),
    }


def stage_table(figures, stage, report):
    from quantiphy import Quantity

    def quantity(number, unit):
        return Quantity(number, unit).render(prec=4)

    def location(point):
        real = ("+" if point["re_rad_s"] > 0 else "") + quantity(point["re_rad_s"], "rad/s")
        if point["im_rad_s"] == 0:
            return real
        return f"{real} ± j{quantity(abs(point['im_rad_s']), 'rad/s')}"

    rows = [("H(0) = -gm RD'", f"{report['h0']:.4g} V/V", "", ""),
            ("A", quantity(report["a_s"], "s"), "", ""),
            ("B", f"{report['b_s2']:.4g} s^2", "", "")]
    names = (("zero", "zero gm/Cgd"), ("p1_exact", "p1 exact"), ("p2_exact", "p2 exact"),
             ("p1_estimate", "p1 estimate -1/A"), ("miller_input", "Miller input pole"),
             ("miller_output", "Miller output pole"))
    for key, name in names:
        point = report[key]
        if point is None:
            rows.append((name, "none", "none", ""))
            continue
        note = f"{point['half_plane']} half-plane" if key == "zero" else ("complex pair, |s|/2pi" if point["im_rad_s"] else "")
        rows.append((name, location(point), quantity(point["hz"], "Hz"), note))

    given = ", ".join(f"{name} {quantity(figures[name], unit)}" for name, unit in
                      (("gm", "S"), ("rd", "Ohm"), ("rs", "Ohm"), ("cgs", "F"), ("cgd", "F"), ("cl", "F"), ("cdb", "F"), ("gds", "S")))
    lines = [f"stage: {given}",
             f"seen by the node equations: RD' = RD || 1/gds = {quantity(stage.rd, 'Ohm')}, CL' = CL + Cdb = {quantity(stage.cl, 'F')}",
             ""]
    return "\n".join(lines + aligned([("figure", "s (rad/s)", "f (Hz)", ""), *rows]))


VALUE_OPTIONS = ("--gm", "--rd", "--rs", "--cgs", "--cgd", "--cl", "--cdb", "--gds",
                 "--w", "--l", "--id", "--temp", "--vdd", "--vds", "--nf", "--ad", "--as", "--pd", "--ps",
                 "--stages", "--target", "--idd-max", "--wiring-ff")


def _joined(argv):
    # argparse takes a value such as -1m for an option, so it is joined to its own
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    while argv:
        word = argv.pop(0)
        if word in VALUE_OPTIONS and argv and argv[0][:1] == "-" and argv[0][:2] != "--":
            word = f"{word}={argv.pop(0)}"
        joined.append(word)
    return joined


def op(args):
    from . import op as device
    from .quantities import QuantityError, plain, value

    try:
        vdd = value(args.vdd, "V", "--vdd")
        temps = [plain(word, "--temp", least=None) for word in args.temp.split(",")]
        nf = plain(args.nf, "--nf")
        if nf != int(nf):
            raise Refused(f"--nf: {args.nf!r} is not a whole number")
        request = device.Request(
            device=args.dev, w=plain(args.w, "--w"), l=plain(args.l, "--l"), nf=int(nf), corner=args.corner,
            vds=value(args.vds, "V", "--vds") if args.vds is not None else vdd / 2, id=value(args.id, "A", "--id"), vdd=vdd,
            ad=plain(args.ad, "--ad", least=None), as_=plain(getattr(args, "as"), "--as", least=None),
            pd=plain(args.pd, "--pd", least=None), ps=plain(args.ps, "--ps", least=None))
        points, launches, _ = device.operating_points(request, temps, cache=pathlib.Path(args.cache))
    except (QuantityError, device.OpError) as error:
        raise Refused(str(error)) from None
    if args.verbose:
        print(f"bobtau op: ngspice launches: {launches}", file=sys.stderr)

    if args.json:
        print(json.dumps({"device": request.model, "w_um": request.w, "l_um": request.l, "nf": request.nf,
                          "corner": request.corner, "vdd_v": request.vdd, "frequency_hz": device.FREQUENCY_HZ,
                          "points": [{"temp_c": temp, **{f"{name}_{OP_UNITS[name][1]}": point[name] for name in device.FIGURES}}
                                     for temp, point in points.items()]}, indent=2))
        return 0
    print(op_table(request, points, device))
    return 0


OP_UNITS = {"vgs": ("V", "v"), "vds": ("V", "v"), "id": ("A", "a"), "gm": ("S", "s"), "gds": ("S", "s"),
            "cgs": ("F", "f"), "cgd": ("F", "f"), "cdb": ("F", "f")}
OP_NAMES = {"vgs": "VGS", "vds": "VDS", "id": "ID", "gm": "gm", "gds": "gds", "cgs": "Cgs", "cgd": "Cgd", "cdb": "Cdb"}


def op_table(request, points, device):
    from quantiphy import Quantity

    lines = [f"{request.model}, W {request.w:g} um, L {request.l:g} um, nf {request.nf}, corner {request.corner}, "
             f"|VDS| {request.vds:g} V, |ID| {request.id:g} A, VDD {request.vdd:g} V",
             f"body tied to source; gm, gds and the capacitances as an AC run at {device.FREQUENCY_HZ:g} Hz sees them at the terminals",
             "Cgs = Cgg - Cgd (Cgb included), Cdb = Cdd - Cgd"]
    if device.POLARITY[request.device] < 0:
        lines.append("pfet: VGS and VDS are taken from the source and ID into the drain, so all three are negative")
    lines.append("")
    rows = [("figure", *(f"{temp:g} C" for temp in points))]
    for name in device.FIGURES:
        rows.append((OP_NAMES[name], *(Quantity(point[name], OP_UNITS[name][0]).render(prec=4) for point in points.values())))
    return "\n".join(lines + aligned(rows))


def ring(args):
    given = {option for option in ("stages", "target", "idd_max", "wiring_ff", "couplings_ff", "segments", "units", "out")
             if getattr(args, option) is not None}
    if [args.check, args.target, args.window].count(None) != 2:
        raise Refused("give one of --check FILE, --window FILE, or --target with --stages and --vdd")
    if args.window is not None:
        extra = sorted(given | {option for option in ("corner", "temp", "vdd") if getattr(args, option) is not None})
        if extra:
            raise Refused(f"--window takes none of {', '.join('--' + option.replace('_', '-') for option in extra)}")
        return ring_window(args)
    if args.check is not None:
        if given:
            raise Refused(f"--check takes none of {', '.join('--' + option.replace('_', '-') for option in sorted(given))}")
        return ring_check(args)
    extra = [option for option in ("corner", "temp") if getattr(args, option) is not None]
    if extra:
        raise Refused(f"--{extra[0]} goes with --check; --target sizes over the specification's points")
    return ring_size(args)


def ring_check(args):
    from . import design
    from . import ring as model
    from .quantities import QuantityError, plain, value

    try:
        loaded = design.load(args.check)
        if loaded.kind != "ring":
            raise Refused(f"{args.check}: a {loaded.kind} design, not a ring file (kind: ring)")
        point = model.Point(args.corner or "tt", plain(args.temp or "27", "--temp", least=None),
                            value(args.vdd, "V", "--vdd") if args.vdd is not None else loaded.vdd_v)
        found = model.check(loaded, point, cache=pathlib.Path(args.cache))
    except model.DoesNotStart as error:
        print(f"bobtau ring: {args.check} {error}", file=sys.stderr)
        return 1
    except (design.DesignError, QuantityError, model.RingError) as error:
        raise Refused(str(error)) from None
    found = json.loads(json.dumps(found, default=float))
    if args.json:
        print(json.dumps({"file": str(args.check), "cell": loaded.cell, **found}, indent=2))
    else:
        print(ring_table(args.check, loaded, found))
    return 0


def ring_window(args):
    from . import design
    from . import ring as model
    from . import sizing

    try:
        loaded = design.load(args.window)
        if loaded.kind != "ring":
            raise Refused(f"{args.window}: a {loaded.kind} design, not a ring file (kind: ring)")
        model.odd(len(loaded.stages))
        estimates = sizing.Estimates(cache=pathlib.Path(args.cache), workers=len(os.sched_getaffinity(0)))
        found = sizing.window(estimates, loaded, sizing.spec_points())
        summary = sizing.summarize(found, sizing.IDD_MAX_A, str(sizing.TT))
    except (design.DesignError, model.RingError, sizing.SizingError) as error:
        raise Refused(str(error)) from None
    if args.json:
        print(json.dumps({"file": str(args.window), "cell": loaded.cell, **json.loads(json.dumps(summary, default=float)),
                          "points": json.loads(json.dumps(found, default=float)), "launches": estimates.launches}, indent=2))
    else:
        lines = [f"{loaded.cell}, {len(loaded.stages)} stages ({args.window}), each node with its own wiring allowance "
                 f"({', '.join(f'{stage.wiring_ff:g}' for stage in loaded.stages)} fF); ngspice launches: {estimates.launches}", ""]
        if "schematic" in summary:
            lines += sizing.window_lines(summary, sizing.IDD_MAX_A) + [""]
        if summary["misses"]:
            lines += ["the window misses:"] + [f"  {miss}" for miss in summary["misses"]]
        else:
            lines.append("the window, the tt row, the start-up margin and the current are met")
        print("\n".join(lines))
    return 1 if summary["misses"] else 0


def _wiring(text):
    """--wiring-ff: one figure for every node, or one a stage with commas between them."""
    from .quantities import plain

    figures = tuple(plain(one, "--wiring-ff", least="nonnegative") for one in str(text).split(","))
    return figures[0] if len(figures) == 1 else figures


def _couplings(text, n):
    """--couplings-ff: nJ-nK=fF pairs with commas between them, as design.Ring holds them."""
    from . import design
    from .quantities import plain

    pairs = {}
    for part in str(text).split(","):
        key, equals, figure = part.partition("=")
        if not equals:
            raise Refused(f"--couplings-ff: {part!r} is not a pair and its capacitance, as n1-n2=4.38")
        if key.strip() in pairs:
            raise Refused(f"--couplings-ff: {key.strip()} is given twice")
        pairs[key.strip()] = plain(figure, f"--couplings-ff {key.strip()}", least="nonnegative")
    try:
        return design.couplings_of(None, pairs, n, "--couplings-ff")
    except design.DesignError as error:
        raise Refused(str(error)) from None


def ring_size(args):
    from . import ring as model
    from . import sizing
    from .quantities import QuantityError, plain, value

    for option in ("stages", "vdd"):
        if getattr(args, option) is None:
            raise Refused(f"--target needs --{option}")
    try:
        stages = plain(args.stages, "--stages")
        if stages != int(stages):
            raise Refused(f"--stages: {args.stages!r} is not a whole number")
        counts = {}
        for option, default in (("segments", sizing.SEGMENTS), ("units", sizing.UNITS)):
            given = plain(getattr(args, option), f"--{option}") if getattr(args, option) is not None else default
            if given != int(given):
                raise Refused(f"--{option}: {getattr(args, option)!r} is not a whole number")
            counts[option] = int(given)
        request = sizing.Request(int(stages), value(args.target, "Hz", "--target"), value(args.vdd, "V", "--vdd"),
                                 value(args.idd_max, "A", "--idd-max") if args.idd_max is not None else sizing.IDD_MAX_A,
                                 _wiring(args.wiring_ff) if args.wiring_ff is not None else sizing.WIRING_FF,
                                 **counts, couplings_ff=_couplings(args.couplings_ff, int(stages)) if args.couplings_ff is not None else ())
        request.check()
        out = pathlib.Path(args.out or "ring.yaml")
        if out.exists() and out.is_dir():
            raise Refused(f"-o {out}: a folder, not a file")
        if not out.parent.is_dir():
            raise Refused(f"-o {out}: no folder {out.parent}")
        estimates = sizing.Estimates(cache=pathlib.Path(args.cache), transients_folder=pathlib.Path(args.cache) / "transients",
                                     workers=len(os.sched_getaffinity(0)))
        layout, record = sizing.size(request, estimates)
    except model.DoesNotStart as error:
        print(f"bobtau ring: {error}", file=sys.stderr)
        return 1
    except (QuantityError, sizing.SizingError, model.RingError) as error:
        raise Refused(str(error)) from None
    command = "bobtau " + " ".join(args.words)
    try:
        sizing.write(out, layout, record, command)
    except OSError as error:
        raise Refused(f"cannot write {out}: {error.strerror}") from None
    record = json.loads(json.dumps(record, default=float))
    if args.json:
        print(json.dumps({"file": str(out), **record}, indent=2))
    else:
        print(sizing.report(record, out))
    return 3 if record["window"]["misses"] else 0


def ring_table(path, loaded, found):
    from quantiphy import Quantity

    def quantity(number, unit, prec=4):
        return Quantity(number, unit).render(prec=prec)

    point = found["point"]
    lines = [f"{loaded.cell}, {len(found['stages'])} stages ({path}), at {point['corner']}, {point['temp_c']:g} C, {point['vdd_v']:g} V; "
             f"ngspice launches: {found['launches']}",
             "each stage at the ring's DC operating point; C node is the node's capacitance to ground without its two couplings,",
             "Cgd the gate current with the drain driven and Cdg the drain current with the gate driven; gain is gm (R || 1/gds)",
             ""]
    rows = [("stage", "V out", "gm", "gds", "R", "C node", "Cgd", "Cdg", "gain")]
    for k, stage in enumerate(found["stages"], 1):
        rows.append((str(k), quantity(stage["v_eq_v"], "V"), quantity(stage["gm_s"], "S"), quantity(stage["gds_s"], "S"),
                     quantity(stage["r_ohm"], "Ohm"), quantity(stage["c_node_f"], "F"), quantity(stage["cgd_f"], "F"),
                     quantity(stage["cdg_f"], "F"), f"{stage['gain']:.4g}"))
    lines += aligned(rows) + [""]

    rows = [("estimate", "growth", "frequency", "")]
    rows.append(("start-up root, chain of CS stages", quantity(found["chain"]["growth_per_s"], "/s"), quantity(found["chain"]["freq_hz"], "Hz"),
                 "RS = R || 1/gds of the stage before, the node in Cgs, CL = 0"))
    rows.append(("start-up root, nodal det(G + sC)", quantity(found["nodal"]["growth_per_s"], "/s"), quantity(found["nodal"]["freq_hz"], "Hz"),
                 "each gate-drain coupling in its own direction"))
    if found["circulant"]:
        rows.append(("start-up root, circulant", quantity(found["circulant"]["growth_per_s"], "/s"), quantity(found["circulant"]["freq_hz"], "Hz"),
                     "identical stages, a mode each"))
    rows.append(("steady, describing function", "0", quantity(found["describing"]["freq_hz"], "Hz"),
                 f"every gm times {found['describing']['gm_scale']:.4f}"))
    swing = found["steady"]["swing_v"]
    rows.append(("steady, large-signal model", "", quantity(found["steady"]["freq_hz"], "Hz"),
                 f"node equations, tabulated nfet; swing {min(low for low, _ in swing):.3f} to {max(high for _, high in swing):.3f} V"))
    lines += aligned(rows) + [""]

    margin = found["start_margin"]
    lines.append(f"start-up margin: least gain {margin['least_gain']:.4g} (stage {margin['stage']}) against a critical gain of "
                 f"{margin['critical_gain']:.4g}, {margin['least_gain'] / margin['critical_gain']:.3g} times")
    lines.append(f"core supply current: {quantity(found['idd_ua'] * 1e-6, 'A')} at the operating point, "
                 f"{quantity(found['steady']['idd_ua'] * 1e-6, 'A')} over a period of the large-signal model")
    return "\n".join(lines)


def main(argv=None):
    try:
        words = _joined(argv)
        args = _parser().parse_args(words)
        args.words = words
        return {"cs": cs, "op": op, "ring": ring, "layout": layout, "wiring": wiring, "signoff": signoff,
                "datasheet": datasheet, "veriloga": veriloga}[args.command](args)
    except Refused as error:
        print(f"bobtau: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
