import math
import os
from pathlib import Path

import yaml

from bobtau import kit, spice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SIZINGS = ("ring_first", "ring_mim_x4", "ring_long", "ring_near_critical", "ring_slow", "ring_fast")
POINTS = {
    "tt": {"process": "tt", "res": "typ", "cap": "typ", "temp_c": 27, "vdd_v": 1.8},
    "ss_cold": {"process": "ss", "res": "high", "cap": "high", "temp_c": -40, "vdd_v": 1.62},
    "ff_hot": {"process": "ff", "res": "low", "cap": "low", "temp_c": 125, "vdd_v": 1.98},
}
RUNS = [(sizing, "tt") for sizing in SIZINGS] + [(sizing, point) for sizing in ("ring_first", "ring_long")
                                                 for point in ("ss_cold", "ff_hot")]

# Run lengths come from these expected figures (start-up period in ns, growth of the start-up
# envelope per start-up period, steady period in ns), read off a first run of these decks.
# They set step and stop only; every figure reported is measured.
EXPECTED = {
    ("ring_first", "tt"): (18.5, 13.6, 50.6),
    ("ring_mim_x4", "tt"): (29.2, 11.3, 90.8),
    ("ring_long", "tt"): (29.7, 23.0, 54.9),
    ("ring_near_critical", "tt"): (72.2, 1.41, 79.9),
    ("ring_slow", "tt"): (54.0, 18.0, 185.5),
    ("ring_fast", "tt"): (5.88, 14.3, 16.0),
    ("ring_first", "ss_cold"): (24.4, 15.9, 86.6),
    ("ring_first", "ff_hot"): (14.6, 9.6, 29.1),
    ("ring_long", "ss_cold"): (32.4, 32.8, 76.0),
    ("ring_long", "ff_hot"): (28.5, 10.4, 40.6),
}
STEPS_PER_PERIOD = 200
KICK_V = 10e-9
# the small-kick run stops when the start-up envelope has grown this much from the kick
KICK_GROWTH = 1e6
STEADY_PERIODS = 60
STAGE_KEYS = {"nfet": ("w_um", "l_um", "nf"), "res": ("w_um", "l_um"), "mim": ("w_um", "l_um")}


class DeckError(ValueError):
    pass


def read_design(path):
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict) or set(data) != {"cell", "kind", "vdd_v", "stages"}:
        raise DeckError(f"{path}: the keys must be cell, kind, vdd_v and stages")
    if data["kind"] != "ring" or not isinstance(data["stages"], list) or len(data["stages"]) != 3:
        raise DeckError(f"{path}: a ring design with three stages is expected")
    for number, stage in enumerate(data["stages"], 1):
        if not isinstance(stage, dict) or not set(STAGE_KEYS) <= set(stage) <= set(STAGE_KEYS) | {"wiring_ff"}:
            raise DeckError(f"{path}: stage {number} must hold nfet, res, mim and may hold wiring_ff")
        for device, keys in STAGE_KEYS.items():
            if not isinstance(stage[device], dict) or set(stage[device]) != set(keys):
                raise DeckError(f"{path}: stage {number} {device} must hold {', '.join(keys)}")
    return data


def ring_netlist(stages):
    lines = [".subckt ring_core VDD VSS n1 n2 n3"]
    for k, stage in enumerate(stages, 1):
        gate = f"n{k - 1}" if k > 1 else f"n{len(stages)}"
        nfet, res, mim = stage["nfet"], stage["res"], stage["mim"]
        lines += [
            f"XM{k} n{k} {gate} VSS VSS sky130_fd_pr__nfet_01v8 W={nfet['w_um']:g} L={nfet['l_um']:g} nf={nfet['nf']}",
            f"XR{k} VDD n{k} VSS sky130_fd_pr__res_xhigh_po w={res['w_um']:g} l={res['l_um']:g}",
            f"XC{k} n{k} VSS sky130_fd_pr__cap_mim_m3_1 w={mim['w_um']:g} l={mim['l_um']:g}",
        ]
        if stage.get("wiring_ff", 0):
            lines.append(f"CW{k} n{k} VSS {stage['wiring_ff']:g}f")
    lines.append(".ends ring_core")
    return "\n".join(lines)


def control(point, expected):
    startup_ns, growth, steady_ns = expected
    vdd = point["vdd_v"]
    kick_periods = math.ceil(10 * math.log(KICK_GROWTH) / math.log(growth)) / 10
    kick_step = startup_ns / STEPS_PER_PERIOD
    steady_step = steady_ns / STEPS_PER_PERIOD
    lines = [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* equilibrium",
        "op",
        "let idd_a = -i(vdd)",
    ]
    for k in (1, 2, 3):
        device = f"@m.x1.xm{k}.msky130_fd_pr__nfet_01v8"
        lines += [
            f"let v_n{k} = v(n{k})",
            f"let r{k} = ({vdd:g} - v(n{k}))/{device}[id]",
            f"let gain{k} = {device}[gm]*r{k}/(1 + {device}[gds]*r{k})",
        ]
    # echo and alterparam carry six digits, too few for a 10 nV kick on 1 V, so each voltage to be
    # held goes over as a part rounded down to 10 uV and the rest
    for k in (1, 2, 3):
        kick = f" + {KICK_V:g}" if k == 1 else ""
        lines += [
            f"let held{k} = v(n{k}){kick}",
            f"let coarse{k} = floor(held{k}*1e5)*1e-5",
            f"let fine{k} = held{k} - coarse{k}",
        ]
    lines += [
        "print v_n1 v_n2 v_n3 idd_a gain1 gain2 gain3 > op.txt",
        "",
        "* poles of the ring linearised there",
        "pz n1 0 n1 0 cur pol",
        "print all > poles.txt",
        "",
        f"* full kick from (0, VDD, 0), {STEADY_PERIODS} expected periods",
        f"tran {steady_step:.6g}n {STEADY_PERIODS * steady_ns:.6g}n 0 {steady_step:.6g}n",
        "let idd = -i(vdd)",
        "wrdata full.txt v(n1) v(n2) v(n3) idd",
        "",
        f"* small kick, {KICK_V * 1e9:g} nV on n1, {kick_periods:g} expected start-up periods",
        "setplot op1",
    ]
    for k in (1, 2, 3):
        lines += [f"alterparam ic{k} = $&coarse{k}", f"alterparam fine{k} = $&fine{k}"]
    lines += [
        "reset",
        f"tran {kick_step:.6g}n {kick_periods * startup_ns:.6g}n 0 {kick_step:.6g}n",
        "wrdata small.txt v(n1) v(n2) v(n3)",
        ".endc",
    ]
    return "\n".join(lines)


def deck(sizing, point_name):
    source = ROOT / "tests/cases" / f"{sizing}.yaml"
    design = read_design(source)
    point = POINTS[point_name]
    if design["vdd_v"] != POINTS["tt"]["vdd_v"]:
        raise DeckError(f"{source}: the points assume a {POINTS['tt']['vdd_v']} V design")
    ring, count = kit.correct_resistors(ring_netlist(design["stages"]), point["temp_c"], point["res"])
    if count != len(design["stages"]):
        raise DeckError(f"{source}: {count} resistors corrected, not {len(design['stages'])}")

    # the kit's root as ngspice expands it, so the decks do not carry this machine's path
    models = spice.models(point["process"], point["res"], point["cap"])
    root = os.environ["PDK_ROOT"].rstrip("/")
    models = [line.replace(f" {root}/", " $PDK_ROOT/") for line in models]

    vdd = point["vdd_v"]
    corner = f"{point['process']}, res {point['res']}, cap {point['cap']}, {point['temp_c']} C, {vdd:g} V"
    lines = [
        f"{sizing} at {corner}: equilibrium, poles, small kick, full kick",
        f"* written by decks.py from tests/cases/{sizing}.yaml; do not edit",
        *models,
        f".option temp={point['temp_c']}",
        "* At the default reltol the .op can land 0.16 uV away from the equilibrium that the transient",
        "* holds (ring_slow at tt), far more than the kick.",
        ".option reltol=1e-5",
        "",
        "* res_xhigh_po lengths set by kit.correct_resistors for this temperature and corner",
        ring,
        "",
        f"VDD vdd 0 {vdd:g}",
        "X1 vdd 0 n1 n2 n3 ring_core",
        f".param ic1=0 ic2={vdd:g} ic3=0 fine1=0 fine2=0 fine3=0",
        ".ic v(n1)={ic1+fine1} v(n2)={ic2+fine2} v(n3)={ic3+fine3}",
        "",
        control(point, EXPECTED[sizing, point_name]),
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    for sizing, point_name in RUNS:
        (HERE / f"{sizing}_{point_name}.sp").write_text(deck(sizing, point_name))
    (HERE / "spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")


if __name__ == "__main__":
    main()
