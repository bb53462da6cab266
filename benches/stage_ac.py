#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import bench  # noqa: E402
from bench import BenchError  # noqa: E402
from bobtau import cs, fit, kit, op  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POINTS_PER_DECADE = 20
SWEEP_HZ = (1e5, 5e9)
MODELS = ("exact", "miller", "dominant", "flipped_cgd", "no_gds")
EQUILIBRIUM_V = 1e-3
SAME_BIAS_V = 1e-4


# the keys that Magic's extraction and bobtau's own schematics write
KEYS = {"nfet": {"w", "l", "nf", "ad", "as", "pd", "ps"}, "res": {"l", "w"}, "mim": {"w", "l"}}
NEEDED = {"nfet": {"w", "l"}, "res": {"l"}, "mim": {"w", "l"}}


def _options(kind, words, line):
    """The key=value words of an instance, all of them known to the bench and numbers."""
    options = {}
    for word in words:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in KEYS[kind] or key in options:
            raise BenchError(f"can't take {word!r} of the {kind} {line.strip()!r}")
        try:
            options[key] = float(value)
        except ValueError:
            raise BenchError(f"can't read {word!r} of the {kind} {line.strip()!r}") from None
        if not math.isfinite(options[key]) or options[key] < 0:
            raise BenchError(f"{word!r} of the {kind} {line.strip()!r} is not a size")
        if key == "nf":
            if options[key] < 1 or options[key] != int(options[key]):
                raise BenchError(f"{word!r} of the {kind} {line.strip()!r} is not a whole number of fingers")
            options[key] = int(options[key])
    missing = NEEDED[kind] - set(options)
    if missing:
        raise BenchError(f"the {kind} {line.strip()!r} has no {', '.join(sorted(missing))}")
    return options


def stage_parts(netlist):
    """The stage's devices and coupling capacitors from the extracted subcircuit."""
    body = re.search(r"^\.subckt\s+bobtau_cs_stage\s+(.*?)$(.*?)^\.ends", netlist, re.S | re.M | re.I)
    if not body:
        raise BenchError("the netlist holds no subcircuit bobtau_cs_stage")
    if body[1].split() != ["IN", "OUT", "VDD", "VSS"]:
        raise BenchError(f"bobtau_cs_stage has ports {body[1].split()}, not IN OUT VDD VSS")
    nfets, resistors, mims, coupling = [], [], [], {}
    for line in body[2].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise BenchError(f"a continuation line in the stage: {line.strip()!r}")
        if words[0][0] in "Cc":
            try:
                value = float(words[3]) if len(words) == 4 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise BenchError(f"can't read the capacitor {line.strip()!r}")
            pair = tuple(sorted(words[1:3]))
            coupling[pair] = coupling.get(pair, 0.0) + value
        elif words[0][0] in "Xx" and len(words) > 5 and words[5].lower() == NFET:
            nfets.append((words[1:5], _options("nfet", words[6:], line)))
        elif words[0][0] in "Xx" and len(words) > 4 and kit.RES_FAMILY.fullmatch(words[4]):
            resistors.append((words[1:4], words[4], _options("res", words[5:], line)))
        elif words[0][0] in "Xx" and len(words) > 3 and words[3].lower() == MIM:
            mims.append((words[1:3], _options("mim", words[4:], line)))
        else:
            raise BenchError(f"an unexpected line in the stage: {line.strip()!r}")
    if not nfets or len(resistors) != 1 or len(mims) != 1:
        raise BenchError(f"the stage holds {len(nfets)} nfets, {len(resistors)} resistors and {len(mims)} MiMs, not n, 1 and 1")

    lengths = {options["l"] for _, options in nfets}
    if len(lengths) != 1:
        raise BenchError(f"the stage's nfets have lengths {sorted(lengths)}")
    drain = {"ad": 0.0, "as_": 0.0, "pd": 0.0, "ps": 0.0}
    for nets, options in nfets:
        if nets == ["OUT", "IN", "VSS", "VSS"]:
            sides = ("ad", "as", "pd", "ps")
        elif nets == ["VSS", "IN", "OUT", "VSS"]:
            sides = ("as", "ad", "ps", "pd")
        else:
            raise BenchError(f"an nfet on {' '.join(nets)}, not OUT IN VSS VSS")
        for key, side in zip(("ad", "as_", "pd", "ps"), sides):
            drain[key] += options.get(side, 0.0)

    nets, name, options = resistors[0]
    try:
        width = kit.resistor_width(name, options)
    except kit.KitError as error:
        raise BenchError(f"the resistor: {error}") from None
    if sorted(nets[:2]) != ["OUT", "VDD"] or nets[2] != "VSS":
        raise BenchError(f"the resistor lies on {' '.join(nets)}, not between VDD and OUT over VSS")
    if mims[0][0] != ["OUT", "VSS"]:
        raise BenchError(f"the MiM lies on {' '.join(mims[0][0])}, not OUT VSS")
    return {
        "nfet": {"w": sum(options["w"] for _, options in nfets), "l": lengths.pop(), "nf": sum(options.get("nf", 1) for _, options in nfets), **drain},
        "res": {"w": width, "l": options["l"]},
        "mim": {"w": mims[0][1]["w"], "l": mims[0][1]["l"]},
        "coupling": {f"{a}-{b}": value for (a, b), value in sorted(coupling.items())},
    }


def read_bias(log):
    """The equilibrium and the operating point that ngspice printed, each once, held to VIN = VOUT."""
    found = bench.printed(log, ("veq", "vin_op", "vout_op", "id_op"))
    if abs(found["vin_op"] - found["vout_op"]) > EQUILIBRIUM_V:
        raise BenchError(f"the bias is off equilibrium: IN {found['vin_op']:.6g} V, OUT {found['vout_op']:.6g} V")
    if not found["id_op"] > 0:
        raise BenchError(f"the stage draws {found['id_op']:.6g} A at its equilibrium")
    return found


def op_request(parts, process, bias, vdd):
    """bobtau op's request for the stage's nfets at the bench's operating point, all fingers as one device."""
    nfet = parts["nfet"]
    return op.Request("nfet_01v8", nfet["w"], nfet["l"], nfet["nf"], process, bias["vout_op"], bias["id_op"], vdd,
                      ad=nfet["ad"], as_=nfet["as_"], pd=nfet["pd"], ps=nfet["ps"])


def deck(header, corrected, r_source, mim, temp, vdd):
    return "\n".join([
        "* stage_ac: the extracted stage at its DC equilibrium, with a bare gate and with a ring node's MiM on IN",
        f".include {header}",
        corrected,
        f"vdda vdda 0 {vdd:.9g}",
        f"vddb vddb 0 {vdd:.9g}",
        "va srca 0 dc 0 ac 1",
        "vb srcb 0 dc 0 ac 1",
        f"ra srca ina {r_source:.9g}",
        f"rb srcb inb {r_source:.9g}",
        "xa ina outa vdda 0 bobtau_cs_stage",
        "xb inb outb vddb 0 bobtau_cs_stage",
        f"xcb inb 0 {MIM} w={mim['w']:.9g} l={mim['l']:.9g}",
        ".control",
        f"option temp={temp:.9g}",
        f"dc va 0 {vdd:.9g} 1e-3",
        "meas dc veq when v(outa)=v(ina)",
        "print veq",
        "alter va dc = veq",
        "alter vb dc = veq",
        "op",
        "let vin_op = v(ina)",
        "let vout_op = v(outa)",
        "let id_op = -i(vdda)",
        "print vin_op",
        "print vout_op",
        "print id_op",
        f"ac dec {POINTS_PER_DECADE} {SWEEP_HZ[0]:.9g} {SWEEP_HZ[1]:.9g}",
        "wrdata sweep.txt v(outa) v(outb)",
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(path):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the sweep {path}: {error}") from None
    # wrdata writes the frequency before each vector: f, re, im, f, re, im
    if rows.shape[1] != 6 or not np.array_equal(rows[:, 0], rows[:, 3]):
        raise BenchError(f"the sweep {path} is not two complex vectors over one frequency scale")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 4] + 1j * rows[:, 5]


def model_poles(record, ring, model):
    """p1 and p2 (Hz) that a model gives for the bench's stage, from the recorded figures."""
    point, parts = record["op"], record["parts"]
    coupling = parts["coupling"]
    cgs = point["cgs"] + coupling.get("IN-VSS", 0.0) + coupling.get("IN-VDD", 0.0) + (record["c_ring"] if ring else 0.0)
    cgd = point["cgd"] + coupling.get("IN-OUT", 0.0)
    cl = record["c_mim"] + coupling.get("OUT-VSS", 0.0) + coupling.get("OUT-VDD", 0.0)
    gds = 0.0 if model == "no_gds" else point["gds"]
    stage = cs.Stage.of(gm=point["gm"], rd=record["r_load"], rs=record["r_source"], cgs=cgs, cgd=cgd, cl=cl, cdb=point["cdb"], gds=gds)
    if model == "flipped_cgd":
        stage = cs.Stage(stage.gm, stage.rd, stage.rs, stage.cgs, -stage.cgd, stage.cl)
    if model in ("exact", "no_gds", "flipped_cgd"):
        poles = stage.poles()
    elif model == "miller":
        poles = sorted(stage.miller_poles(), key=abs)
    elif model == "dominant":
        a, b, _, _ = stage.coefficients()
        poles = [-1 / a, -a / b]
    else:
        raise BenchError(f"no model {model!r}")
    if len(poles) != 2:
        raise BenchError(f"the {model} model gives {len(poles)} poles")
    return [abs(p) / (2 * math.pi) for p in poles]


def figures(record, model="exact"):
    """The printed figures: fitted and model p1 and p2 of both cases, and their errors in %."""
    found = {}
    for prefix, ring in (("", False), ("ring_", True)):
        fitted = fit.fit(record["frequency_hz"], np.array(record["h_ring" if ring else "h_bare"]))
        low, high = min(record["frequency_hz"]), max(record["frequency_hz"])
        if not low <= fitted.p1_hz() <= fitted.p2_hz() <= high:
            raise BenchError(f"the fitted poles {fitted.p1_hz():.4g} and {fitted.p2_hz():.4g} Hz do not both lie in the sweep")
        modelled = model_poles(record, ring, model)
        for k, measured in ((1, fitted.p1_hz()), (2, fitted.p2_hz())):
            found[f"{prefix}p{k}_fit_mhz"] = measured / 1e6
            found[f"{prefix}p{k}_model_mhz"] = modelled[k - 1] / 1e6
            found[f"{prefix}p{k}_err_pct"] = abs(modelled[k - 1] - measured) / measured * 100
    return found


def measure():
    run = bench.setting()
    netlist = bench.netlist(run)

    parts = stage_parts(netlist)
    corrected = bench.corrected(netlist, run)
    r_load = kit.res_xhigh_po(parts["res"]["w"], parts["res"]["l"], run.process, run.res, run.temp)
    c_mim = kit.cap_mim_m3_1(parts["mim"]["w"], parts["mim"]["l"], run.cap)

    log, folder = bench.simulate(deck(run.header, corrected, r_load, parts["mim"], run.temp, run.vdd), run)
    bias = read_bias(log)
    frequency, bare, ring = read_sweep(folder / "sweep.txt")

    # bobtau op at the bench's operating point, with the netlist's drain and source diffusion
    points, _, _ = op.operating_points(op_request(parts, run.process, bias, run.vdd), [run.temp], cache=Path("build/op"))
    if abs(points[run.temp]["vgs"] - bias["vin_op"]) > SAME_BIAS_V:
        raise BenchError(f"bobtau op finds VGS = {points[run.temp]['vgs']:.6g} V for the bench's ID, where the bench has {bias['vin_op']:.6g} V")

    record = {"corner": run.corner, "temp_c": run.temp, "vdd_v": run.vdd, "bias": bias, "parts": parts,
              "r_load": r_load, "r_source": r_load, "c_mim": c_mim, "c_ring": c_mim, "op": points[run.temp],
              "frequency_hz": frequency.tolist(), "h_bare": bare.tolist(), "h_ring": ring.tolist()}
    (run.folder / "record.json").write_text(json.dumps(record, default=lambda z: [z.real, z.imag]) + "\n")
    return figures(record)


def main():
    return bench.main("stage_ac", measure, (op.OpError, fit.FitError, cs.StageError))


if __name__ == "__main__":
    sys.exit(main())
