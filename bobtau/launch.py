import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import tempfile
from pathlib import Path

import numpy as np

from . import design, kit, spice
from .ring import RingError, StageFigures, corner_parts

FREQUENCY_HZ = 1e6
# one table axis for every supply: -0.1 V to VDD_MAX_V + 0.12 V
TABLE_STEP_V = 0.04
TABLE_AXIS = np.round(-0.1 + TABLE_STEP_V * np.arange(56), 9)
CACHE_FORMAT = 5
# each nfet copy against its stage's current, and ngspice's resistor current against kit.py's R
SAME_CURRENT = 1e-4
RESISTOR_AGREES = 0.01


def _nfet(name, drain, gate, size):
    return f"{name} {drain} {gate} 0 0 {design.NFET_MODEL} w={size.w_um:.9g} l={size.l_um:.9g} nf={size.nf}"


def _charge(device):
    return f"@m.{device}.msky130_fd_pr__nfet_01v8"


def nfet_sizes(ring):
    """The distinct nfet sizes of the ring, in ring order."""
    sizes = []
    for stage in ring.stages:
        if stage.nfet not in sizes:
            sizes.append(stage.nfet)
    return sizes


def _mos(name, drain, gate, source, body, model, size):
    return f"{name} {drain} {gate} {source} {body} {model} w={size.w_um:.9g} l={size.l_um:.9g} nf={size.nf}"


def _periphery_card(card, nets, suffix):
    """A start or buffer device of design.periphery_cards with its nets renamed: nets maps the
    ring's nets, and every other net takes suffix."""
    name, *terminals, model, size = card
    return " ".join([f"{name.lower()}{suffix}", *(nets.get(net, f"{net.lower()}{suffix}") for net in terminals), model, size])


def _core(ring, point, capacitors, wiring_ff, tag=""):
    """One copy of the ring's core, its names ending in tag, with its supply and its resistors corrected for point's temperature.

    A ring with its periphery feeds each load through its header, held on, and with capacitors the
    copy also holds the start and buffer devices with EN high, and the couplings between ring nodes."""
    _, res, _ = corner_parts(point.corner)
    n = len(ring.stages)
    core = []
    header = ring.periphery["enable"]["header"] if ring.periphery else None
    for k, stage in enumerate(ring.stages, 1):
        gate = f"n{n if k == 1 else k - 1}{tag}"
        segments = [f"r{k}{tag}", *(f"s{k}_{j}{tag}" for j in range(1, stage.res.segments)), f"n{k}{tag}"]
        core.append(_nfet(f"xm{k}{tag}", f"n{k}{tag}", gate, stage.nfet))
        if header:
            core += [_mos(f"xmh{k}{tag}", f"h{k}{tag}", "0", f"vdd{tag}", f"vdd{tag}", design.PFET_MODEL, header),
                     f"vr{k}{tag} h{k}{tag} r{k}{tag} dc 0"]
        else:
            core.append(f"vr{k}{tag} vdd{tag} r{k}{tag} dc 0")
        core += [f"xr{k}_{j}{tag} {segments[j - 1]} {segments[j]} 0 {design.RES_MODEL} w={stage.res.w_um:.9g} l={stage.res.l_um:.9g}"
                 for j in range(1, stage.res.segments + 1)]
        wiring = stage.wiring_ff if wiring_ff is None else wiring_ff
        if capacitors:
            core += [f"xc{k}_{u}{tag} n{k}{tag} 0 {design.MIM_MODEL} w={stage.mim.w_um:.9g} l={stage.mim.l_um:.9g}"
                     for u in range(1, stage.mim.units + 1)]
        if capacitors and wiring:
            core.append(f"cw{k}{tag} n{k}{tag} 0 {wiring * 1e-15:.9g}")
    if capacitors:
        core += [f"cc{j + 1}_{k + 1}{tag} n{j + 1}{tag} n{k + 1}{tag} {farads * 1e-15:.9g}" for (j, k), farads in ring.couplings_ff if farads]
        nets = {"VDD": f"vdd{tag}", "EN": f"vdd{tag}", "VSS": "0", "ENB": "0", **{f"n{k}": f"n{k}{tag}" for k in range(1, n + 1)}}
        cards = dict.fromkeys(card for cards in design.periphery_cards(ring, behind=True).values() for card in cards)
        core += [_periphery_card(card, nets, tag) for card in cards]
    try:
        corrected, _ = kit.correct_resistors("\n".join(core), point.temp_c, res)
    except kit.KitError as error:
        raise RingError(f"the ring's resistors: {error}") from None
    return [f"vdd{tag} vdd{tag} 0 {point.vdd_v:.9g}", corrected]


def _models(corner):
    try:
        return spice.models(*corner_parts(corner))
    except spice.SpiceError as error:
        raise RingError(str(error)) from None


def core_deck(ring, point, capacitors=True, wiring_ff=None):
    """The deck's title, the models at point, the supply and the ring's core with its resistors corrected for point's temperature.

    Without capacitors the core holds the nfets and the resistors alone, which is all that its
    DC operating point depends on. wiring_ff, where given, stands for every stage's wiring_ff.
    """
    title = f"* bobtau ring: the core of {ring.cell} ({len(ring.stages)} stages) at {point}"
    return [title, *_models(point.corner), *_core(ring, point, capacitors, wiring_ff)]


def _copy_key(ring, point):
    header = ring.periphery["enable"]["header"] if ring.periphery else None
    return tuple((stage.nfet, stage.res) for stage in ring.stages), header, point.temp_c


def _probe_key(ring, point):
    return repr(design.periphery_cards(ring)), point.temp_c, point.vdd_v


def probe_sets(jobs):
    """{probe key: (index, ring, point)} of the jobs with their periphery, one set a periphery, temperature and supply."""
    found = {}
    for ring, point in jobs:
        if ring.periphery:
            found.setdefault(_probe_key(ring, point), (len(found), ring, point))
    return found


def _probes(index, ring, point):
    """The start and buffer devices on each ring node that has them, one copy at each voltage of
    TABLE_AXIS, driven by an AC source there, with their own supply at point's and EN high. Another
    ring node that a device reaches is held at ground. The buffer's first inverter is taken without
    the gates behind it: they draw no DC current, so its output's level is its own, and a chain of
    gains in every copy made the operating point slow to converge."""
    n = len(ring.stages)
    lines = [f"vddp{index} vddp{index} 0 {point.vdd_v:.9g}"]
    for k, cards in design.periphery_cards(ring).items():
        for g, volts in enumerate(TABLE_AXIS):
            node = f"p{index}_{k}_{g}"
            nets = {"VDD": f"vddp{index}", "EN": f"vddp{index}", "VSS": "0", "ENB": "0",
                    **{f"n{j}": "0" for j in range(1, n + 1)}, f"n{k + 1}": node}
            lines += [f"v{node} {node} 0 dc {volts:.9g} ac 1", *(_periphery_card(card, nets, f"_{node}") for card in cards)]
    return lines


def deck(corner, jobs, tabulated=()):
    """One launch at corner for jobs, (ring, point) pairs with distinct operating points at its
    process and resistor corner (the deck holds no capacitor, so the capacitor corner is not read): the
    operating point of each ring, terminal AC of a copy of each stage's nfet at its stage's bias,
    and the large-signal tables of the nfet sizes in tabulated at each of its temperatures,
    ((size, temp_c) pairs).

    Each ring and temperature is one copy of the core with its own supply. One op solves every
    copy, so a copy's supplies take a round each. Figures print as j<job>_<name>."""
    copies, turns, rounds, probes = {}, {}, {}, probe_sets(jobs)
    for index, (ring, point) in enumerate(jobs):
        if corner_parts(point.corner)[:2] != corner_parts(corner)[:2]:
            raise RingError(f"a launch at {corner} can't hold a point at {point.corner}")
        key = _copy_key(ring, point)
        if key not in copies:
            copies[key] = (len(copies), ring, point)
        copy = copies[key][0]
        turn = turns.get(copy, 0)
        turns[copy] = turn + 1
        rounds.setdefault((point.temp_c, turn), []).append((index, copy))

    lines = [f"* bobtau ring: {len(copies)} ring cores at {corner}", *_models(corner)]
    # Two copies of each stage's nfet follow its gate and drain through unit-gain sources, one
    # driven at the gate and one at the drain, so one op and one AC run serve a round.
    for copy, ring, point in copies.values():
        tag = f"_{copy}"
        n = len(ring.stages)
        lines += _core(ring, point, capacitors=False, wiring_ff=None, tag=tag)
        for k, stage in enumerate(ring.stages, 1):
            for drive in "gd":
                name = f"{drive}{k}{tag}"
                lines += [f"eg{name} bg{name} 0 n{n if k == 1 else k - 1}{tag} 0 1", f"vg{name} g{name} bg{name} dc 0 ac {int(drive == 'g')}",
                          f"ed{name} bd{name} 0 n{k}{tag} 0 1", f"vd{name} d{name} bd{name} dc 0 ac {int(drive == 'd')}",
                          _nfet(f"xt{name}", f"d{name}", f"g{name}", stage.nfet)]
    for probe, ring, point in probes.values():
        lines += _probes(probe, ring, point)
    sizes = list(dict.fromkeys(size for size, _ in tabulated))
    if tabulated:
        lines.append("vdtab dtab 0 dc 0")
        lines += [f"vgs{g} gs{g} 0 dc {volts:.9g}" for g, volts in enumerate(TABLE_AXIS)]
    for j, size in enumerate(sizes):
        for g in range(TABLE_AXIS.size):
            lines += [f"vtab{j}_{g} dtab ds{j}_{g} dc 0", _nfet(f"xs{j}_{g}", f"ds{j}_{g}", f"gs{g}", size)]

    omega = 2 * math.pi * FREQUENCY_HZ
    rings = {copy: ring for copy, ring, _ in copies.values()}
    control = [".control"]
    probed = set()
    for (temp, _), members in rounds.items():
        control.append(f"option temp={temp:.9g}")
        for index, copy in members:
            control.append(f"alter vdd_{copy} dc = {jobs[index][1].vdd_v:.9g}")
        control.append("op")
        for index, copy in members:
            n = len(rings[copy].stages)
            control += [f"let j{index}_idd = -i(vdd_{copy})", f"print j{index}_idd"]
            for k in range(1, n + 1):
                control += [f"let j{index}_vn{k} = v(n{k}_{copy})", f"let j{index}_ir{k} = i(vr{k}_{copy})",
                            f"let j{index}_it{k} = -i(vdg{k}_{copy})", f"print j{index}_vn{k}", f"print j{index}_ir{k}",
                            f"print j{index}_it{k}"]
                if rings[copy].periphery:
                    control += [f"let j{index}_vr{k} = v(r{k}_{copy})", f"print j{index}_vr{k}"]
        control.append(f"ac lin 1 {FREQUENCY_HZ:.9g} {FREQUENCY_HZ:.9g}")
        for index, copy in members:
            for k in range(1, len(rings[copy].stages) + 1):
                for drive in "gd":
                    for terminal in "gd":
                        name = f"j{index}_y{terminal}{drive}{k}"
                        control += [f"let {name}_re = real(-i(v{terminal}{drive}{k}_{copy}))",
                                    f"let {name}_im = imag(-i(v{terminal}{drive}{k}_{copy}))/{omega:.12g}",
                                    f"print {name}_re", f"print {name}_im"]
        for probe, ring, point in probes.values():
            if point.temp_c == temp and probe not in probed:
                probed.add(probe)
                for k in design.periphery_cards(ring):
                    for g in range(TABLE_AXIS.size):
                        name = f"p{probe}_cp{k + 1}_{g}"
                        control += [f"let {name} = imag(-i(vp{probe}_{k}_{g}))/{omega:.12g}", f"print {name}"]

    # A save limits every analysis after it, so the tables come last. ngspice 45 wrote charges that
    # stood still over the sweep when one save line named the copies of seven sizes, so each size
    # has a save line of its own.
    first, last = TABLE_AXIS[0], TABLE_AXIS[-1]
    saved = [[vector for g in range(TABLE_AXIS.size) for vector in (f"i(vtab{j}_{g})", f"{_charge(f'xs{j}_{g}')}[qg]",
                                                                    f"{_charge(f'xs{j}_{g}')}[qd]")] for j in range(len(sizes))]
    control += [f"save {' '.join(vectors)}" for vectors in saved]
    for t, temp in enumerate(dict.fromkeys(temp for _, temp in tabulated)):
        control += [f"option temp={temp:.9g}", f"dc vdtab {first:.9g} {last:.9g} {TABLE_STEP_V:.9g}"]
        control += [f"wrdata table{t}_{j}.txt {' '.join(vectors)}" for j, vectors in enumerate(saved)]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


PRINTED = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]\d+)?)\s*$", re.M)


def read_printed(text):
    """{name: number} of every name = value line; a name printed twice fails."""
    read = {}
    for name, number in PRINTED.findall(text):
        if name in read:
            raise RingError(f"ngspice printed {name} twice")
        read[name] = float(number)
    return read


def figure_names(ring):
    """The names of one ring's printed figures: its operating point, its nfets' AC figures and, with
    its periphery, each rail's voltage behind its header and the periphery's capacitance over TABLE_AXIS."""
    n = len(ring.stages)
    names = ["idd"] + [f"vn{k}" for k in range(1, n + 1)] + [f"ir{k}" for k in range(1, n + 1)] + [f"it{k}" for k in range(1, n + 1)]
    names += [f"y{a}{b}{k}_{part}" for k in range(1, n + 1) for a in "gd" for b in "gd" for part in ("re", "im")]
    if ring.periphery:
        names += [f"vr{k}" for k in range(1, n + 1)]
        names += [f"cp{k + 1}_{g}" for k in design.periphery_cards(ring) for g in range(TABLE_AXIS.size)]
    return names


def figures_of(read, ring, prefix="", probe=None):
    """The figures of one ring from read, {name: number} without prefix; a missing or garbled one fails.

    The periphery's capacitances are read under probe's prefix where it is given."""
    names = figure_names(ring)
    if probe is not None:
        read = {**read, **{prefix + name[len(probe):]: value for name, value in read.items() if name.startswith(probe + "cp")}}
    missing = [name for name in names if prefix + name not in read]
    if missing:
        raise RingError(f"ngspice printed no {', '.join(prefix + name for name in missing[:4])}{' and more' if len(missing) > 4 else ''}")
    if not all(math.isfinite(read[prefix + name]) for name in names):
        raise RingError("ngspice printed a figure that is not finite")
    return {name: read[prefix + name] for name in names}


def parse(text, ring):
    """The printed figures of one ring without prefix: {name: number}; a missing, doubled or garbled one fails."""
    return figures_of(read_printed(text), ring)


def read_table(path):
    """(id, qg, qd) from one table file of the launch, each an array over (vg, vd) on TABLE_AXIS.

    A charge that does not move over the sweep was not saved at each point, and fails."""
    axis = TABLE_AXIS
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RingError(f"can't read the device table {path}: {error}") from None
    columns = 2 * 3 * axis.size
    if rows.shape != (axis.size, columns):
        raise RingError(f"the device table {path} has {rows.shape[0]} rows of {rows.shape[1]} columns, not {axis.size} of {columns}")
    if not np.allclose(rows[:, 0::2], axis[:, None], atol=1e-9):
        raise RingError(f"the device table {path} does not sweep VD over {axis[0]:g} to {axis[-1]:g} V")
    # i(vtab) is the current into the ammeter's + node, which is the drain current
    values = rows[:, 1::2].reshape(axis.size, axis.size, 3)
    if np.any(np.ptp(values[..., 1:], axis=0) == 0):
        raise RingError(f"the device table {path} holds a charge that stands still over the VD sweep")
    return tuple(values[..., m].T.copy() for m in range(3))


def stage_figures(ring, point, printed):
    """Each stage's figures at the operating point. A header's channel, nearly linear at the few tens
    of millivolts that it drops, adds its resistance there to the load's."""
    process, res, cap = corner_parts(point.corner)
    n = len(ring.stages)
    couplings = [[0.0] * n for _ in range(n)]
    for (j, k), farads in ring.couplings_ff:
        couplings[j][k] = couplings[k][j] = farads * 1e-15
    figures = []
    for k, stage in enumerate(ring.stages, 1):
        r = kit.res_xhigh_po(stage.res.w_um, stage.res.l_um, process, res, point.temp_c, segments=stage.res.segments)
        c_mim = kit.cap_mim_m3_1(stage.mim.w_um, stage.mim.l_um, cap, units=stage.mim.units)
        through, copy = printed[f"ir{k}"], printed[f"it{k}"]
        if abs(through - copy) > SAME_CURRENT * abs(through) + 1e-15:
            raise RingError(f"stage {k}: the nfet copy carries {copy:.6g} A where the ring's stage carries {through:.6g} A")
        rail = printed.get(f"vr{k}", point.vdd_v)
        drop = rail - printed[f"vn{k}"]
        if abs(through - drop / r) > RESISTOR_AGREES * abs(drop / r):
            raise RingError(f"stage {k}: ngspice's resistor carries {through:.6g} A, where kit.py's R gives {drop / r:.6g} A")
        if ring.periphery:
            if not through > 0:
                raise RingError(f"stage {k}: its header carries {through:.6g} A, so its channel's resistance can't be read")
            r += (point.vdd_v - rail) / through
        probed = [printed.get(f"cp{k}_{g}") for g in range(TABLE_AXIS.size)]
        periphery = tuple(probed) if probed[0] is not None else ()
        c_periphery = float(np.interp(printed[f"vn{k}"], TABLE_AXIS, periphery)) if periphery else 0.0
        y = {name: complex(printed[f"y{name}{k}_re"], printed[f"y{name}{k}_im"]) for name in ("gg", "gd", "dg", "dd")}
        figures.append(StageFigures(gm=y["dg"].real, gds=y["dd"].real, cgg=y["gg"].imag, cgd=-y["gd"].imag, cdg=-y["dg"].imag,
                                    cdd=y["dd"].imag, r_ohm=r, c_ext=c_mim + stage.wiring_ff * 1e-15, v_out=printed[f"vn{k}"],
                                    ggg=y["gg"].real, ggd=y["gd"].real, c_periphery=c_periphery, periphery_c=periphery,
                                    couplings=tuple(couplings[k - 1]) if ring.couplings_ff else ()))
    return figures


def _key(*parts):
    words = json.dumps({"format": CACHE_FORMAT, "kit": os.environ.get("PDK_ROOT", ""), "parts": parts}, sort_keys=True, default=str)
    return hashlib.sha256(words.encode()).hexdigest()[:20]


def _bias_key(ring, point):
    process, res, _ = corner_parts(point.corner)
    probes = _probes(0, ring, point) if ring.periphery else []
    return _key("bias", process, res, point.temp_c, point.vdd_v, _core(ring, point, capacitors=False, wiring_ff=None), probes)


def _table_key(size, process, temp_c):
    return _key("table", dataclasses.asdict(size), process, temp_c, TABLE_AXIS.tolist())


def _stored_table(path):
    try:
        with np.load(path) as saved:
            table = tuple(saved[name] for name in ("id", "qg", "qd"))
    except (OSError, ValueError, KeyError):
        return None
    if any(part.shape != (TABLE_AXIS.size, TABLE_AXIS.size) for part in table):
        return None
    return table


def _stored_bias(path, ring):
    try:
        stored = json.loads(path.read_text())
        return parse("\n".join(f"{name} = {value!r}" for name, value in stored.items()), ring)
    except (OSError, ValueError, AttributeError, RingError):
        return None


def _write(path, write):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, staged = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(handle)
    write(Path(staged))
    Path(staged).replace(path)


def _save_table(path, table):
    with open(path, "wb") as stream:
        np.savez(stream, id=table[0], qg=table[1], qd=table[2])


def _run(corner, jobs, tabulated, cache):
    """One launch: the printed figures of each job and {(size, temperature): table}."""
    cache.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=cache))
    text = deck(corner, jobs, tabulated)
    try:
        read = read_printed(spice.run(text, folder))
        probes = probe_sets(jobs)
        printed = [figures_of(read, ring, f"j{index}_", f"p{probes[_probe_key(ring, point)][0]}_" if ring.periphery else None)
                   for index, (ring, point) in enumerate(jobs)]
        sizes = list(dict.fromkeys(size for size, _ in tabulated))
        tables = {}
        for t, temp in enumerate(dict.fromkeys(temp for _, temp in tabulated)):
            tables.update({(size, temp): read_table(folder / f"table{t}_{j}.txt") for j, size in enumerate(sizes)})
    except spice.SpiceError as error:
        raise RingError(str(error)) from None
    shutil.rmtree(folder, ignore_errors=True)
    return printed, tables


def launch(jobs, cache=Path("build/ring"), workers=1):
    """The printed figures and the nfet tables of each (ring, point) job: ([(printed, {size: table})], launches made).

    The operating point depends on the nfets, the resistors and the point only, and a table on the
    nfet, the process and the temperature only, so each is cached on its own. What is missing is
    found in one launch a corner, up to workers of them at once.
    """
    cache = Path(cache)
    bias_paths = [cache / "bias" / f"{_bias_key(ring, point)}.json" for ring, point in jobs]
    printed = {path: _stored_bias(path, ring) for path, (ring, _) in zip(bias_paths, jobs)}
    table_paths, tables = {}, {}
    for ring, point in jobs:
        process = corner_parts(point.corner)[0]
        for size in nfet_sizes(ring):
            key = (size, process, point.temp_c)
            if key not in table_paths:
                table_paths[key] = cache / "tables" / f"{_table_key(*key)}.npz"
                tables[key] = _stored_table(table_paths[key])

    # the operating point and the nfet tables do not depend on the capacitor corner
    groups, corners = {}, {}
    for path, (ring, point) in zip(bias_paths, jobs):
        if printed[path] is None:
            corner = corners.setdefault(corner_parts(point.corner)[:2], point.corner)
            groups.setdefault(corner, ({}, []))[0].setdefault(path, (ring, point))
    for (size, process, temp), table in tables.items():
        if table is not None:
            continue
        corner = next((corner for corner in groups if corner_parts(corner)[0] == process), None)
        if corner is None:
            corner = next(point.corner for _, point in jobs if corner_parts(point.corner)[0] == process)
        groups.setdefault(corner, ({}, []))[1].append((size, temp))

    def one(corner):
        members, tabulated = groups[corner]
        found, fresh = _run(corner, list(members.values()), tabulated, cache)
        for path, figures in zip(members, found):
            _write(path, lambda staged, figures=figures: staged.write_text(json.dumps(figures, indent=1) + "\n"))
        process = corner_parts(corner)[0]
        for (size, temp), table in fresh.items():
            _write(table_paths[(size, process, temp)], lambda staged, table=table: _save_table(staged, table))
        return dict(zip(members, found)), {(size, process, temp): table for (size, temp), table in fresh.items()}

    if workers > 1 and len(groups) > 1:
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(one, groups))
    else:
        results = [one(corner) for corner in groups]
    for found, fresh in results:
        printed.update(found)
        tables.update(fresh)

    answers = []
    for path, (ring, point) in zip(bias_paths, jobs):
        process = corner_parts(point.corner)[0]
        answers.append((printed[path], {size: tables[(size, process, point.temp_c)] for size in nfet_sizes(ring)}))
    return answers, len(groups)


TRANSIENT_PERIODS = 40
TRANSIENT_MEASURED = 10


def transient(ring, point, guess_hz, folder):
    """An ngspice transient of the ring's core, wiring included, from the defined start: steady frequency,
    supply current and swing over the last TRANSIENT_MEASURED whole periods of the last node.

    The run is TRANSIENT_PERIODS periods of guess_hz at a step of a SAMPLES_PER_PERIOD-th of one.
    """
    from . import large_signal

    n = len(ring.stages)
    period = 1 / guess_hz
    step, stop = period / large_signal.SAMPLES_PER_PERIOD, TRANSIENT_PERIODS * period
    start = " ".join(f"v(n{k})={volts:.9g}" for k, volts in enumerate(large_signal.start_state(n, point.vdd_v), 1))
    nodes = " ".join(f"v(n{k})" for k in range(1, n + 1))
    text = "\n".join(core_deck(ring, point) + [f".ic {start}", ".control", f"option temp={point.temp_c:.9g}",
                                              f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", "let idd = -i(vdd)",
                                              f"wrdata wave.txt {nodes} idd", ".endc", ".end"])
    try:
        spice.run(text, folder)
        rows = np.loadtxt(Path(folder) / "wave.txt", ndmin=2)
    except spice.SpiceError as error:
        raise RingError(str(error)) from None
    except (OSError, ValueError) as error:
        raise RingError(f"can't read the transient's waves in {folder}: {error}") from None
    if rows.shape[1] != 2 * (n + 1) or rows.shape[0] < TRANSIENT_PERIODS * large_signal.SAMPLES_PER_PERIOD // 2:
        raise RingError(f"the transient's waves in {folder} hold {rows.shape[0]} rows of {rows.shape[1]} columns")
    process, res, _ = corner_parts(point.corner)
    r = np.array([kit.res_xhigh_po(stage.res.w_um, stage.res.l_um, process, res, point.temp_c, segments=stage.res.segments)
                  for stage in ring.stages])
    return large_signal.measure_steady(rows[:, 0], rows[:, 1::2][:, :n].T, r, point.vdd_v, measured=TRANSIENT_MEASURED,
                                       supply=rows[:, -1], source="the transient")
