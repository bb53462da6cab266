#!/usr/bin/env python3
"""Which rings bobtau layout draws: the sizing's screen (its seven nfets, six loads and five MiM
sides) at 3, 5 and 7 stages with the periphery of designs/ring.yaml, and 150 hand sizings drawn
at random from a fixed seed (unequal stages, nfets of 1 to 4 fingers, other headers). Each ring
goes through views.build, as bobtau layout draws it, and a refusal is kept with its one line.
Writes stage_counts.md and stage_counts.json beside this script.

    .venv/bin/python doc/studies/ring_stage_counts/run.py     (from the project's root)
"""
import concurrent.futures
import copy
import itertools
import json
import os
import random
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import yaml

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from bobtau import design, views  # noqa: E402

NFETS = [(1, 0.5), (1, 1), (1, 2), (2, 3), (3, 4), (4, 5), (5, 6)]
LOADS_UM = [5, 7, 10.5, 15, 21, 30]
SIDES_UM = [1.0, 1.565, 2.6, 4.1, 6.3]
STAGE_COUNTS = [3, 5, 7]
RANDOM_SEED, RANDOM_COUNT = 1, 150


def default():
    data = yaml.safe_load((ROOT / "designs/ring.yaml").read_text())
    data.pop("sizing")
    return data


def screen():
    base = default()
    for n, (w, l), load, side in itertools.product(STAGE_COUNTS, NFETS, LOADS_UM, SIDES_UM):
        stage = {"nfet": {"w_um": w, "l_um": l, "nf": 1}, "res": {"w_um": 0.35, "l_um": load / 2, "segments": 2},
                 "mim": {"w_um": side, "l_um": side, "units": 2}}
        yield "screen", f"{n} stages, nfet {w}/{l}, load {load}, MiM {side}", dict(copy.deepcopy(base), stages=[copy.deepcopy(stage) for _ in range(n)])


def hand():
    base = default()
    rng = random.Random(RANDOM_SEED)
    for trial in range(RANDOM_COUNT):
        data = copy.deepcopy(base)
        n = rng.choice([3, 3, 5, 7])
        segments, units = rng.choice([2, 2, 4]), rng.choice([2, 2, 4])
        stages = []
        for _ in range(n):
            nf = rng.choice([1, 1, 2, 4])
            w = max(rng.choice([0.42, 1, 2, 5, 8, 12]), 0.42 * nf)
            stages.append({"nfet": {"w_um": w, "l_um": rng.choice([0.15, 0.5, 1, 3, 6]), "nf": nf},
                           "res": {"w_um": rng.choice([0.35, 0.35, 0.69, 1.41]), "l_um": rng.choice([1, 3, 5.25, 10, 20]), "segments": segments},
                           "mim": {"w_um": rng.choice([1, 1.565, 3, 6, 10]), "l_um": rng.choice([1, 1.565, 3, 6, 10]), "units": units}})
        data["stages"] = stages
        if rng.random() < 0.5:
            data["enable"]["header"] = {"w_um": rng.choice([0.42, 1, 4, 10]), "l_um": rng.choice([0.15, 1]), "nf": rng.choice([1, 2])}
        yield "hand", f"{n} stages, trial {trial}", data


def drawn(job):
    kind, name, data = job
    found = {"set": kind, "stages": len(data["stages"]), "name": name}
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "ring.yaml"
        path.write_text(yaml.safe_dump(data, sort_keys=False))
        try:
            written = views.build([path])
        except design.DesignError as error:
            return {**found, "result": "design", "why": str(error).split(": ", 1)[1]}
        except views.ViewError as error:
            return {**found, "result": "refused", "why": str(error).split(": ", 1)[1], "sizes": data["stages"],
                    "header": data["enable"]["header"]}
        gds = Path(scratch) / "bobtau_ring.gds"
        gds.write_bytes(written[Path("gds/bobtau_ring.gds")])
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
    return {**found, "result": "drawn", "area_um2": box.width() * box.height()}


def main():
    jobs = list(screen()) + list(hand())
    with concurrent.futures.ProcessPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        found = list(pool.map(drawn, jobs, chunksize=8))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    state = "with uncommitted changes" if changed else "clean"
    # one ring a line
    rings = ",\n".join("  " + json.dumps(one) for one in found)
    (HERE / "stage_counts.json").write_text(f'{{"commit": "{commit}", "state": "{state}", "rings": [\n{rings}\n]}}\n')

    rows = ["| set | stages | rings | drawn | refused by the layout | refused by the design file | largest area (µm²) |",
            "|---|---|---|---|---|---|---|"]
    for label in ("screen", "hand"):
        for n in STAGE_COUNTS:
            some = [one for one in found if one["set"] == label and one["stages"] == n]
            areas = [one["area_um2"] for one in some if one["result"] == "drawn"]
            rows.append(f"| {label} | {n} | {len(some)} | {len(areas)} | {sum(one['result'] == 'refused' for one in some)} | "
                        f"{sum(one['result'] == 'design' for one in some)} | {max(areas):.0f} |")
    lines = ["# Ring stage counts: which rings bobtau layout draws", "",
             f"Written by run.py (commit {commit}, {state}). Each ring is drawn as `bobtau layout` draws it: the sizing's screen "
             f"(nfet W/L {', '.join(f'{w}/{l}' for w, l in NFETS)} µm, loads of {', '.join(f'{load:g}' for load in LOADS_UM)} µm in two "
             f"segments, MiM units of {', '.join(f'{side:g}' for side in SIDES_UM)} µm) with the periphery of designs/ring.yaml, and "
             f"{RANDOM_COUNT} hand sizings drawn at random (seed {RANDOM_SEED}).", ""]
    lines += rows + ["", "Refused by the layout:", ""]
    lines += [f"- {one['set']}, {one['name']}: {one['why']}" for one in found if one["result"] == "refused"] or ["- none"]
    (HERE / "stage_counts.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
