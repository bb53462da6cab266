import concurrent.futures
import datetime
import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = next(folder for folder in HERE.parents if (folder / "pyproject.toml").is_file())
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import off  # noqa: E402
import tran  # noqa: E402
from bobtau import design, kit, ring, sizing, spice  # noqa: E402

RUNS = HERE / "runs"
WORKERS = 4
CLOAD_F = 5e-14
SEED = 1
BUILD_2X = "build2x"
SIZED_2X = HERE / "ring2x.yaml"
DUTY_PCT = (45.0, 55.0)
LIMITS = {"freq_tt": (16.0, 24.0), "freq_corners": (10.0, 36.0), "start": (None, 300.0), "idd_active": (None, 150.0),
          "idd_disabled": (None, 50.0), "area": (None, 10000.0)}
FIGURES = ("freq_mhz", "start_ns", "idd_ua", "duty_pct")
TT_FIGURES = ("freq_mhz", "first_edge_ns", "start_ns", "idd_ua", "duty_pct")
LEVELS = np.round(np.arange(0.10, 0.901, 0.01), 2)
IDEAL_STEP_S = 0.01e-9
DIFFUSION_UM = 0.28

Point = ring.Point
TT = sizing.TT
EXTREME = Point("ss_rhigh_clow", -40.0, 1.98)
# the ends of today's duty and of the ideal node analysis, the skewed corners, and the ends of frequency and current
SCREEN_POINTS = (TT, Point("ff_rlow_chigh", 125.0, 1.62), Point("ss_rhigh_clow", -40.0, 1.98), Point("ss_rlow_chigh", 125.0, 1.62),
                 Point("ff_rhigh_chigh", -40.0, 1.98), Point("ss_rlow_clow", 125.0, 1.62), Point("ff_rhigh_clow", -40.0, 1.98),
                 Point("sf", -40.0, 1.98), Point("fs", -40.0, 1.98), Point("sf", 125.0, 1.62), Point("fs", 125.0, 1.62),
                 Point("ss_rhigh_chigh", -40.0, 1.62), Point("ff_rlow_clow", 125.0, 1.98))

SCREEN_NFETS = ((0.42, 4), (0.42, 1), (0.42, 0.5), (1, 1))
SCREEN_PFETS = ((1.26, 1), (4, 0.5), (8, 0.5))
TAPPED = {"a_n3": ("n3", (0.42, 0.5), (4, 0.5)), "a_n1": ("n1", (0.42, 0.5), (4, 0.5)), "a_n2": ("n2", (0.42, 0.5), (4, 0.5)),
          "a_n3_wide": ("n3", (0.42, 0.5), (8, 0.5))}

SWITCHES = {"pull_up": (0.42, 0.15), "inverter_n": (0.42, 0.15), "inverter_p": (0.84, 0.15)}
BAZES = SWITCHES | {"pair_n": (1, 0.5), "pair_p": (2, 0.5), "switch_n": (1, 0.15), "switch_p": (2, 0.15)}
MIRRORS = SWITCHES | {"switch_n": (1, 0.15), "pair_n": (0.5, 0.5), "pair_p": (1, 0.5), "mirror_n": (1, 1), "mirror_p": (2, 1), "tail_n": (0.42, 1), "tail_p": (0.84, 1)}
SCREEN_COMPARATORS = {
    "b_bazes_n1_n3": ("bazes", "n1", "n3", BAZES | {"tail_n": (1, 1), "tail_p": (2, 1)}),
    "b_bazes_long_n1_n3": ("bazes", "n1", "n3", BAZES | {"tail_n": (0.42, 4), "tail_p": (0.84, 4)}),
    "b_bazes_long_n3_n1": ("bazes", "n3", "n1", BAZES | {"tail_n": (0.42, 4), "tail_p": (0.84, 4)}),
    **{f"b_mirrors_n1_n3_x{ratio}": ("mirrors", "n1", "n3", MIRRORS | {"offset": ratio}) for ratio in (1, 2, 3, 4, 5, 6)},
    "b_mirrors_n3_n1_x1": ("mirrors", "n3", "n1", MIRRORS | {"offset": 1}),
}
COMPARED = ("b_mirrors_n1_n3_x1", "b_mirrors_n1_n3_x6")
DIVIDER = {"gate_n": (0.42, 0.15), "gate_p": (0.84, 0.15), "last_n": (1, 0.15), "last_p": (2, 0.15)}


def header(point):
    process, res, cap = ring.corner_parts(point.corner)
    return "\n".join([f"* {point}", *spice.models(process, res, cap), f".option seed={SEED}", f".temp {point.temp_c:.9g}",
                      f".param vdd={point.vdd_v:.9g}", f".param cload={CLOAD_F:.9g}"]) + "\n"


def prepared(netlist, point, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(point))
    _, res, _ = ring.corner_parts(point.corner)
    return path.resolve(), kit.correct_resistors(netlist, point.temp_c, res)[0]


def measured_span(edges_ns):
    """The whole periods that tran.measure takes its figures over, in seconds."""
    times = np.array(edges_ns) * 1e-9
    count = min(tran.PERIODS, (len(times) - 3) // 2)
    return times[-1 - 2 * count], times[-1]


def node_fractions(wave, begin, end, levels):
    """Over [begin, end]: the time fraction each node spends below each level, and that each node spends above each other node."""
    grid = np.linspace(begin, end, int(round((end - begin) / IDEAL_STEP_S)) + 1)
    nodes = {name: np.interp(grid, wave.time, values) for name, values in wave.nodes.items()}
    below = {name: [float(np.mean(values < level)) for level in levels] for name, values in nodes.items()}
    above = {f"{a}>{b}": float(np.mean(nodes[a] > nodes[b])) for a in nodes for b in nodes if a != b}
    return below, above


def transient(job):
    """tran's deck and figures for one netlist at one point; with ideal set, the node analysis of its waveforms too."""
    netlist, point, folder, ideal = job
    path, corrected = prepared(netlist, point, folder)
    spice.run(tran.deck(path, corrected, point.vdd_v, point.temp_c, CLOAD_F), folder / "run")
    wave = tran.read_wave(folder / "run/wave.txt")
    record = tran.measure(wave, point.vdd_v)
    found = {"point": str(point), **{name: float(value) for name, value in record["figures"].items()}, "no_clock": record["no_clock"],
             "out_before_en_v": float(np.abs(wave.out[wave.time < tran.EN_AT_S]).max()),
             "shortest_pulse_ns": float(np.diff(record["edge_ns"]).min()) if len(record["edge_ns"]) > 1 else None}
    if ideal and not record["no_clock"]:
        begin, end = measured_span(record["edge_ns"])
        found["below"], found["above"] = node_fractions(wave, begin, end, LEVELS * point.vdd_v)
    return found


def disabled(job):
    netlist, point, folder = job
    path, corrected = prepared(netlist, point, folder)
    return off.read_log(spice.run(off.deck(path, corrected, point.vdd_v, point.temp_c, CLOAD_F), folder / "run"))


def sweep(function, jobs):
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, jobs))


def folder_name(point):
    return f"{point.corner}_{point.temp_c:g}_{point.vdd_v:g}"


def sized(line, w_um, l_um):
    """A device line at a new W and L, its diffusion as Magic extracts it, 0.28 um long each side."""
    values = {"w": w_um, "l": l_um, "ad": w_um * DIFFUSION_UM, "as": w_um * DIFFUSION_UM,
              "pd": 2 * (w_um + DIFFUSION_UM), "ps": 2 * (w_um + DIFFUSION_UM)}
    return re.sub(r"\b(ad|as|pd|ps|w|l)=\S+", lambda found: f"{found[1]}={values[found[1]]:.6g}", line)


def first_inverter(netlist):
    """The lines of the netlist and the line numbers of the buffer's first inverter, the nfet and pfet that drive b1 from n2."""
    lines = netlist.split("\n")
    found = {}
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[1:3] == ["b1", "n2"]:
            found[words[5].split("__")[-1][0]] = k
    if set(found) != {"n", "p"}:
        raise ValueError("the netlist has no first inverter from n2 to b1")
    return lines, found


def tapped(netlist, node, nfet, pfet):
    """The ring with the first inverter's gate on node and its devices at nfet and pfet (W, L in um); the tap's wiring stays as drawn."""
    lines, found = first_inverter(netlist)
    for kind, size in (("n", nfet), ("p", pfet)):
        words = lines[found[kind]].split()
        words[2] = node
        lines[found[kind]] = sized(" ".join(words), *size)
    return "\n".join(lines)


def device(name, drain, gate, source, kind, size):
    bulk = "VSS" if kind == "nfet" else "VDD"
    return f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 W={size[0]:g} L={size[1]:g} nf=1"


def scaled(size, ratio):
    return (round(size[0] * ratio, 3), size[1])


def inserted(netlist, removed, added):
    """The netlist with the lines at the numbers removed taken out and the lines added before .ends."""
    lines = [line for k, line in enumerate(netlist.split("\n")) if k not in removed]
    end = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + added + lines[end:])


def bazes(high, low, sizes):
    """A self-biased complementary pair whose tails take their gates from the pair's own side cx; co falls while V(high) > V(low)."""
    return [device("CN1", "cx", low, "cn", "nfet", sizes["pair_n"]), device("CN2", "co", high, "cn", "nfet", sizes["pair_n"]),
            device("CP1", "cx", low, "cp", "pfet", sizes["pair_p"]), device("CP2", "co", high, "cp", "pfet", sizes["pair_p"]),
            device("CNT", "cn", "cx", "cs", "nfet", sizes["tail_n"]), device("CNS", "cs", "EN", "VSS", "nfet", sizes["switch_n"]),
            device("CPT", "cp", "cx", "cq", "pfet", sizes["tail_p"]), device("CPS", "cq", "enb", "VDD", "pfet", sizes["switch_p"])]


def mirrors(high, low, sizes):
    """An nfet pair on a pfet mirror and a pfet pair on an nfet mirror, both into co, their tails gated by EN and ENB.

    co falls while V(high) > V(low) + the offset: the nfet on low and the pfet on high are offset times as wide.
    The nfet mirror's switch keeps co's pull-up from feeding its diode through the pfet pair, whose gates are low while EN is."""
    ratio = sizes["offset"]
    return [device("CNA", "xa", low, "tn", "nfet", scaled(sizes["pair_n"], ratio)), device("CNB", "co", high, "tn", "nfet", sizes["pair_n"]),
            device("CMA", "xa", "xa", "VDD", "pfet", sizes["mirror_p"]), device("CMB", "co", "xa", "VDD", "pfet", sizes["mirror_p"]),
            device("CNT", "tn", "EN", "VSS", "nfet", sizes["tail_n"]),
            device("CPA", "ya", low, "tp", "pfet", sizes["pair_p"]), device("CPB", "co", high, "tp", "pfet", scaled(sizes["pair_p"], ratio)),
            device("CLA", "ya", "ya", "ls", "nfet", sizes["mirror_n"]), device("CLB", "co", "ya", "ls", "nfet", sizes["mirror_n"]),
            device("CLS", "ls", "EN", "VSS", "nfet", sizes["switch_n"]), device("CPT", "tp", "enb", "VDD", "pfet", sizes["tail_p"])]


def compared(netlist, kind, high, low, sizes):
    """The ring with a comparator in place of the first inverter, so that b1, and OUT with it, is high while V(high) > V(low).
    The comparator's output co drives b1 through an inverter, and is pulled up while EN is low, with its tails off, so that
    b1 is low and OUT stays low when EN rises until the comparator pulls co down."""
    lines, found = first_inverter(netlist)
    added = [*{"bazes": bazes, "mirrors": mirrors}[kind](high, low, sizes), device("CPU", "co", "EN", "VDD", "pfet", sizes["pull_up"]),
             device("CIN", "b1", "co", "VSS", "nfet", sizes["inverter_n"]), device("CIP", "b1", "co", "VDD", "pfet", sizes["inverter_p"])]
    return inserted("\n".join(lines), set(found.values()), added), len(added), len(found)


def divided(netlist, sizes):
    """The ring whose OUT, renamed ck, clocks a divide-by-two to OUT: a static master-slave flip-flop with
    Q-bar fed back to D, the slave's NAND holding q high, and so OUT low, while EN is low."""
    lines = netlist.split("\n")
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt"))
    body = [re.sub(r"(?<=\s)OUT(?=\s|$)", "ck", line) if k > start else line for k, line in enumerate(lines)]

    def inverter(name, output, given):
        return [device(f"{name}N", output, given, "VSS", "nfet", sizes["gate_n"]), device(f"{name}P", output, given, "VDD", "pfet", sizes["gate_p"])]

    def passgate(name, first, second, on, off):
        return [device(f"{name}N", first, on, second, "nfet", sizes["gate_n"]), device(f"{name}P", first, off, second, "pfet", sizes["gate_p"])]

    added = [*inverter("DK", "ckb", "ck"),
             *passgate("DM", "m", "d", "ckb", "ck"), *inverter("DMI", "mb", "m"), *inverter("DMF", "mf", "mb"), *passgate("DMH", "m", "mf", "ck", "ckb"),
             *passgate("DS", "s", "mb", "ck", "ckb"),
             device("DSNA", "q", "s", "y", "nfet", sizes["gate_n"]), device("DSNB", "y", "EN", "VSS", "nfet", sizes["gate_n"]),
             device("DSPA", "q", "s", "VDD", "pfet", sizes["gate_p"]), device("DSPB", "q", "EN", "VDD", "pfet", sizes["gate_p"]),
             *inverter("DSF", "d", "q"), *passgate("DSH", "s", "d", "ckb", "ck"),
             device("DON", "OUT", "q", "VSS", "nfet", sizes["last_n"]), device("DOP", "OUT", "q", "VDD", "pfet", sizes["last_p"])]
    return inserted("\n".join(body), set(), added), len(added)


def command(words):
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(words)} failed:\n{done.stdout}{done.stderr}")
    return done.stdout


def extracted(configuration, folder, build=None):
    """The extracted netlist of bobtau_ring and its area, from signoff's pex and lvs."""
    command(["signoff", "run", configuration, *(["-D", f"build={build}"] if build else []), "--only", "pex,lvs", "--out", str(folder)])
    report = json.loads((folder / "report.json").read_text())
    return (folder / "netlists/bobtau_ring.spice").read_text(), report["figures"]["bobtau_ring.area_um2"]


def bench_check(netlist):
    """The project's tran bench through signoff sim, against this script's deck, at tt and at one extreme point."""
    rows = []
    for point in (TT, EXTREME):
        folder = RUNS / "check" / folder_name(point)
        command(["signoff", "sim", "signoff/ring.toml", "tran", "--corner", point.corner, "--at", f"temp={point.temp_c:g}",
                 "--at", f"vdd={point.vdd_v:g}", "--samples", "0", "--out", str(folder / "signoff")])
        bench = json.loads(next((folder / "signoff/spec/tran").glob("*/record.json")).read_text())["figures"]
        own = transient((netlist, point, folder / "own", False))
        rows.append({"point": str(point), "bench": {name: bench[name] for name in FIGURES}, "own": {name: own[name] for name in FIGURES},
                     "largest_difference": max(abs(own[name] / bench[name] - 1) for name in FIGURES)})
    return rows


def ideal_summary(rows):
    """For each node and level: the least and greatest time below it at the 99 points, and how many lie outside the duty row."""
    nodes = {}
    for node in ("n1", "n2", "n3"):
        below = np.array([row["below"][node] for row in rows]) * 100
        outside = ((below < DUTY_PCT[0]) | (below > DUTY_PCT[1])).sum(axis=0)
        nodes[node] = [{"level": float(level), "least": float(below[:, k].min()), "greatest": float(below[:, k].max()),
                        "outside": int(outside[k])} for k, level in enumerate(LEVELS)]
    pairs = {pair: [100 * min(row["above"][pair] for row in rows), 100 * max(row["above"][pair] for row in rows)] for pair in rows[0]["above"]}
    return {"nodes": nodes, "pairs": pairs}


def margin(value, limits):
    low, high = limits
    found = [(value - low) / low] if low else []
    if high:
        found.append((high - value) / high)
    return min(found)


def summary(rows, disabled_na=None, area_um2=None):
    failed = [row["point"] for row in rows if row["no_clock"]]
    duty = np.array([row["duty_pct"] for row in rows])
    freq = np.array([row["freq_mhz"] for row in rows])
    tt = next(row for row in rows if row["point"] == str(TT))
    found = {"duty_least": duty.min(), "duty_greatest": duty.max(), "duty_outside": int(((duty < DUTY_PCT[0]) | (duty > DUTY_PCT[1])).sum()),
             "duty_least_at": rows[duty.argmin()]["point"], "duty_greatest_at": rows[duty.argmax()]["point"],
             "freq_least": freq.min(), "freq_greatest": freq.max(), "freq_least_at": rows[freq.argmin()]["point"],
             "freq_greatest_at": rows[freq.argmax()]["point"], "start_greatest": max(row["start_ns"] for row in rows),
             "idd_greatest": max(row["idd_ua"] for row in rows), "tt": {name: tt[name] for name in TT_FIGURES},
             "out_before_en_v": max(row["out_before_en_v"] for row in rows), "no_clock": failed,
             "shortest_pulse_ns": min(row["shortest_pulse_ns"] for row in rows if row["shortest_pulse_ns"] is not None),
             "shortest_pulse_at": min((row for row in rows if row["shortest_pulse_ns"] is not None), key=lambda row: row["shortest_pulse_ns"])["point"], "disabled_na": disabled_na, "area_um2": area_um2}
    found["margins"] = {"freq_tt": margin(tt["freq_mhz"], LIMITS["freq_tt"]),
                        "freq_corners": min(margin(found["freq_least"], LIMITS["freq_corners"]), margin(found["freq_greatest"], LIMITS["freq_corners"])),
                        "start": margin(found["start_greatest"], LIMITS["start"]), "idd_active": margin(found["idd_greatest"], LIMITS["idd_active"]),
                        "idd_disabled": margin(disabled_na, LIMITS["idd_disabled"]) if disabled_na is not None else None,
                        "area": margin(area_um2, LIMITS["area"]) if area_um2 is not None else None,
                        "duty": min(margin(found["duty_least"], DUTY_PCT), margin(found["duty_greatest"], DUTY_PCT))}
    return {name: float(value) if isinstance(value, np.floating) else value for name, value in found.items()}


def designs(today, doubled):
    """{name: (about, netlist, devices added, devices removed, drawn area or None)} of the designs run at the 99 points."""
    found = {"today": ("today's buffer, its first inverter on n2, nfet 0.42/4 and pfet 1.26/1 µm", today[0], 0, 0, today[1])}
    for name, (node, nfet, pfet) in TAPPED.items():
        found[name] = (f"the first inverter on {node}, nfet {nfet[0]:g}/{nfet[1]:g} and pfet {pfet[0]:g}/{pfet[1]:g} µm",
                       tapped(today[0], node, nfet, pfet), 0, 0, None)
    for name in COMPARED:
        kind, high, low, sizes = SCREEN_COMPARATORS[name]
        netlist, added, removed = compared(today[0], kind, high, low, sizes)
        skew = f", the nfet on {low} and the pfet on {high} {sizes['offset']:g} times as wide" if sizes["offset"] != 1 else ", its pairs equal"
        found[name] = (f"the {kind} comparator in place of the first inverter, OUT high while V({high}) > V({low}){skew}", netlist, added, removed, None)
    found["c_ring2x"] = ("the 2x ring alone, with its own buffer on n2", doubled[0], 0, 0, doubled[1])
    netlist, added = divided(doubled[0], DIVIDER)
    found["c_divided"] = ("the 2x ring's OUT, renamed ck, divided by two by a static master-slave flip-flop", netlist, added, 0, None)
    return found


def screen_netlists(today):
    found = {}
    for node in ("n1", "n2", "n3"):
        for nfet in SCREEN_NFETS:
            for pfet in SCREEN_PFETS:
                found[f"a_{node}_{nfet[0]:g}x{nfet[1]:g}_{pfet[0]:g}x{pfet[1]:g}"] = tapped(today, node, nfet, pfet)
    for name, (kind, high, low, sizes) in SCREEN_COMPARATORS.items():
        found[name] = compared(today, kind, high, low, sizes)[0]
    return found


def sizing_2x():
    """The 2x ring's sizing as its design file records it."""
    found = design.load(SIZED_2X).record
    chosen = found["chosen"]
    return {"command": SIZED_2X.read_text().split("`")[1], "nfet": chosen["nfet"], "res": chosen["res"], "mim": chosen["mim"],
            "tt_as_built_hz": found["tt_as_built_hz"], "window": {name: found["window"][name] for name in ("schematic", "extracted")},
            "greatest_current": found["window"]["greatest_current"], "least_gain": found["window"]["least_gain"], "misses": found["window"]["misses"]}


def run_record():
    commit = command(["git", "rev-parse", "--short", "HEAD"]).strip()
    changed = command(["git", "status", "--porcelain", "--", "bobtau", "benches", "signoff", "designs", str(HERE / "run.py")]).strip()
    version = re.search(r"ngspice-\S+", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    return {"script": "study/run.py", "commit": commit, "tree": "clean" if not changed else "with uncommitted changes: " + ", ".join(
        line[3:] for line in changed.split("\n")), "date": datetime.date.today().isoformat(), "ngspice": version[0] if version else None,
            "workers": WORKERS}


def main():
    if sys.argv[1:] == ["--report"]:
        (HERE / "duty.md").write_text(report(json.loads((HERE / "duty.json").read_text())))
        return 0
    started = time.perf_counter()
    record = {"run": run_record()}
    today = extracted("signoff/ring.toml", RUNS / "extracted/ring")
    doubled = extracted("signoff/design.toml", RUNS / "extracted/ring2x", BUILD_2X)
    record["check"] = bench_check(today[0])
    record["ring2x"] = sizing_2x()

    screened = screen_netlists(today[0])
    jobs = [(netlist, point, RUNS / "screen" / name / folder_name(point), False) for name, netlist in screened.items() for point in SCREEN_POINTS]
    results = iter(sweep(transient, jobs))
    record["screen"] = {"points": [str(point) for point in SCREEN_POINTS],
                        "rows": {name: [next(results) for _ in SCREEN_POINTS] for name in screened}}

    built = designs(today, doubled)
    points = sizing.spec_points()
    jobs = [(netlist, point, RUNS / name / folder_name(point), name == "today") for name, (_, netlist, *_) in built.items() for point in points]
    results = iter(sweep(transient, jobs))
    rows = {name: [next(results) for _ in points] for name in built}
    offs = dict(zip(built, sweep(disabled, [(netlist, TT, RUNS / name / "off") for name, (_, netlist, *_) in built.items()])))
    record["ideal"] = ideal_summary(rows["today"])
    for row in rows["today"]:
        row.pop("below", None)
        row.pop("above", None)
    record["designs"] = {}
    for name, (about, netlist, added, removed, area) in built.items():
        if name != "today":
            RUNS.mkdir(parents=True, exist_ok=True)
            (RUNS / f"{name}.spice").write_text(netlist.rstrip("\n") + "\n")
        record["designs"][name] = {"about": about, "netlist": "the extracted ring" if name == "today" else f"runs/{name}.spice",
                                   "added": added, "removed": removed, "off": offs[name],
                                   "summary": summary(rows[name], offs[name]["idd_na"], area), "rows": rows[name]}
    record["run"]["seconds"] = time.perf_counter() - started
    (HERE / "duty.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    (HERE / "duty.md").write_text(report(record))
    return 0


def percent(value):
    return f"{value * 100:+.1f} %" if value is not None else "not measured"


def screened_duty(rows):
    duty = [row["duty_pct"] for row in rows if not row["no_clock"]]
    outside = sum(not DUTY_PCT[0] <= row["duty_pct"] <= DUTY_PCT[1] for row in rows)
    failed = [row["point"] for row in rows if row["no_clock"]]
    return duty, outside, ("no clock at " + "; ".join(failed)) if failed else ""


def report(record):
    run = record["run"]
    made = f"run.py at {run['commit']} ({run['tree']}) on {run['date']}, {run['ngspice']}"
    lines = ["# Duty of OUT: three output designs", "",
             f"Every figure below comes from one run, {made}, which wrote duty.json beside this file. Each deck is the "
             "tran or off bench's own deck (benches/tran.py, benches/off.py) with the models of the point's corner, its `.temp` and "
             "the kit's resistor correction, on the subcircuit named in the tables: the extracted ring of signoff/ring.toml "
             "(today), the extracted ring of signoff/design.toml on build2x (c_ring2x), or a copy of one of them edited by run.py "
             "and written into runs/, which is not committed.", "",
             "## The script's deck against the project's bench", "",
             "| Point | Figure | signoff sim | run.py |", "|---|---|---|---|"]
    for row in record["check"]:
        for name in FIGURES:
            lines.append(f"| {row['point']} | {name} | {row['bench'][name]:.6g} | {row['own'][name]:.6g} |")
    lines += ["", f"The largest relative difference is {max(row['largest_difference'] for row in record['check']):.2g}.", "",
              "## Ideal thresholds on today's extracted ring", "",
              "The time that each node spends below a level, a fraction of VDD, over tran's measured periods at the 99 points. "
              "Through today's three inverting stages this is OUT's duty with an ideal first inverter on that node. The narrowest "
              "level is the one with the least spread among the levels that every point's node crosses.", "",
              "| Node | Narrowest level | Duty there (%) | Outside 45 to 55 % | Level with fewest outside | Duty there (%) | Outside |",
              "|---|---|---|---|---|---|---|"]
    for node, levels in record["ideal"]["nodes"].items():
        # a level above some point's swing leaves that point's node below it all the time
        crossed = [level for level in levels if 0 < level["least"] and level["greatest"] < 100]
        narrow = min(crossed, key=lambda level: (level["greatest"] - level["least"], level["outside"]))
        fewest = min(levels, key=lambda level: (level["outside"], level["greatest"] - level["least"]))
        lines.append(f"| {node} | {narrow['level']:.2f} | {narrow['least']:.2f} to {narrow['greatest']:.2f} | {narrow['outside']} | "
                     f"{fewest['level']:.2f} | {fewest['least']:.2f} to {fewest['greatest']:.2f} | {fewest['outside']} |")
    lines += ["", "The time that V(a) > V(b), the duty of an ideal comparator of two nodes:", "", "| a > b | Least (%) | Greatest (%) |", "|---|---|---|"]
    for pair, (least, greatest) in record["ideal"]["pairs"].items():
        lines.append(f"| {pair} | {least:.2f} | {greatest:.2f} |")

    screen = record["screen"]
    lines += ["", f"## Screen at {len(screen['points'])} points", "",
              "Points: " + "; ".join(screen["points"]) + ". A candidate a_NODE_NFET_PFET puts the first inverter on NODE with its "
              "nfet and pfet at W x L in µm. The b_ candidates are the comparators of the next section with their sizes in run.py.", "",
              "| Candidate | Duty least (%) | Duty greatest (%) | Outside 45 to 55 % | tt (%) | idd greatest (µA) | Note |", "|---|---|---|---|---|---|---|"]
    for name, rows in screen["rows"].items():
        duty, outside, note = screened_duty(rows)
        lines.append(f"| {name} | {min(duty):.2f} | {max(duty):.2f} | {outside} | {rows[0]['duty_pct']:.2f} | "
                     f"{max(row['idd_ua'] for row in rows):.2f} | {note} |")

    designs = record["designs"]
    lines += ["", "## Designs at the 99 points", ""]
    lines += [f"- {name}: {design['about']}, {design['netlist']}." for name, design in designs.items()]
    lines += ["", "The a_ designs move the first inverter's gate and resize its two devices in place, their diffusion as Magic "
              "would draw it; the tap's wiring stays as drawn on n2. The b_ and c_divided designs add schematic kit devices, with no "
              "diffusion or wiring capacitance of their own. In b_, b1 keeps its extracted wiring; the comparator's tails and its nfet "
              "mirror are switched by EN and ENB, and a pull-up on its output, gated by EN, holds b1 low, and OUT with it, while EN is "
              "low and as EN rises. "
              "In c_divided the 2x ring's OUT is renamed ck and keeps its extracted wiring.", "",
              "| Design | Devices added / removed | Duty (%) | Outside 45 to 55 % | Frequency (MHz) | Start greatest (ns) | idd greatest (µA) | "
              "EN low, tt (nA) | Area (µm²) |", "|---|---|---|---|---|---|---|---|---|"]
    for name, design in designs.items():
        found = design["summary"]
        area = f"{found['area_um2']:.1f}" if found["area_um2"] is not None else "not drawn"
        lines.append(f"| {name} | {design['added']} / {design['removed']} | {found['duty_least']:.2f} to {found['duty_greatest']:.2f} | "
                     f"{found['duty_outside']} | {found['freq_least']:.2f} to {found['freq_greatest']:.2f} | {found['start_greatest']:.2f} | "
                     f"{found['idd_greatest']:.2f} | {found['disabled_na']:.4g} | {area} |")
    lines += ["", "At tt, 27 °C, 1.8 V, and the shortest time between two full-swing OUT edges at any point, EN's rise included:", "",
              "| Design | Frequency (MHz) | First edge (ns) | Start (ns) | idd (µA) | Duty (%) | Shortest pulse (ns) | at |", "|---|---|---|---|---|---|---|---|"]
    for name, design in designs.items():
        found = design["summary"]
        tt = found["tt"]
        lines.append(f"| {name} | {tt['freq_mhz']:.3f} | {tt['first_edge_ns']:.2f} | {tt['start_ns']:.2f} | {tt['idd_ua']:.2f} | {tt['duty_pct']:.2f} | "
                     f"{found['shortest_pulse_ns']:.2f} | {found['shortest_pulse_at']} |")
    lines += ["", "Where the duty lies at its ends:", "", "| Design | Least at | Greatest at |", "|---|---|---|"]
    lines += [f"| {name} | {design['summary']['duty_least_at']} | {design['summary']['duty_greatest_at']} |" for name, design in designs.items()]

    lines += ["", "## Worst margins", "",
              "Each row's worst margin over its points, as a fraction of the limit it approaches; duty is the stretch row. "
              "c_ring2x is the 2x ring alone, whose own OUT is not meant to meet the frequency rows.", "",
              "| Design | freq_tt | freq_corners | start | idd_active | idd_disabled | area | duty |", "|---|---|---|---|---|---|---|---|"]
    for name, design in designs.items():
        margins = design["summary"]["margins"]
        lines.append(f"| {name} | " + " | ".join(percent(margins[row]) for row in (*LIMITS, "duty")) + " |")

    sized_2x, alone, halved = record["ring2x"], designs["c_ring2x"]["summary"], designs["c_divided"]["summary"]
    nfet, res, mim, window = sized_2x["nfet"], sized_2x["res"], sized_2x["mim"], sized_2x["window"]["extracted"]
    lines += ["", "## The 2x ring", "",
              f"Sized by `{sized_2x['command']}`, which exited with status 3 for the window misses it reported (ring2x.yaml beside this "
              f"file): nfet {nfet['w_um']:g}/{nfet['l_um']:g} µm, load {res['segments']} x {res['w_um']:g} x {res['l_um']:g} µm of "
              f"res_xhigh_po in series, MiM {mim['units']} x {mim['w_um']:g} x {mim['l_um']:g} µm in parallel, a stage; "
              f"{sized_2x['tt_as_built_hz'] / 1e6:.2f} MHz estimated at tt as built. Its start-up margin is {sized_2x['least_gain']['ratio']:.2f} "
              f"at {sized_2x['least_gain']['point']}.", "",
              "| Figure | Sizing's estimate, extracted | Measured, 2x ring alone | Measured, divided |", "|---|---|---|---|",
              f"| least frequency (MHz) | {window['least_hz'] / 1e6:.2f} at {window['least_at']} | {alone['freq_least']:.2f} at "
              f"{alone['freq_least_at']} | {halved['freq_least']:.2f} at {halved['freq_least_at']} |",
              f"| greatest frequency (MHz) | {window['greatest_hz'] / 1e6:.2f} at {window['greatest_at']} | {alone['freq_greatest']:.2f} at "
              f"{alone['freq_greatest_at']} | {halved['freq_greatest']:.2f} at {halved['freq_greatest_at']} |",
              f"| tt frequency (MHz) | {window['tt_hz'] / 1e6:.2f} | {alone['tt']['freq_mhz']:.3f} | {halved['tt']['freq_mhz']:.3f} |",
              f"| greatest current (µA) | {sized_2x['greatest_current']['with_buffer_a'] * 1e6:.2f} with the buffer allowance | "
              f"{alone['idd_greatest']:.2f} | {halved['idd_greatest']:.2f} |",
              "", "Every design kept OUT below "
              f"{max(design['summary']['out_before_en_v'] for design in designs.values()) * 1e3:.3g} mV before EN rose, and "
              f"the off bench read OUT at {max(abs(design['off']['out_v']) for design in designs.values()) * 1e3:.3g} mV at most.", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
