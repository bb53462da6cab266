#!/usr/bin/env python3
"""Writes dense_routes.json beside it: 48 routing cases, one a seed, of 12 nets of 3 pins in a
12 x 12 um area, each pin a terminal bar centred on a point of a 0.92 um lattice, half on met1
(410 x 230 nm) and half on met2 (230 x 410 nm)."""
import json
import random
from pathlib import Path

SEEDS = range(1, 49)
NETS, PINS = 12, 3
AREA_NM = 12000
LATTICE_NM = 920
FIRST_NM = 460


def case(seed):
    draw = random.Random(seed)
    points = [(FIRST_NM + i * LATTICE_NM, FIRST_NM + j * LATTICE_NM) for i in range(13) for j in range(13)]
    chosen = draw.sample(points, NETS * PINS)
    metals = ["met1"] * (NETS * PINS // 2) + ["met2"] * (NETS * PINS // 2)
    draw.shuffle(metals)
    nets = {}
    for n in range(NETS):
        pins = []
        for k in range(PINS):
            (x, y), metal = chosen[n * PINS + k], metals[n * PINS + k]
            half_w, half_h = (205, 115) if metal == "met1" else (115, 205)
            pins.append([metal, x - half_w, y - half_h, x + half_w, y + half_h])
        nets[f"N{n + 1}"] = pins
    return {"seed": seed, "area_nm": [0, 0, AREA_NM, AREA_NM], "nets": nets}


if __name__ == "__main__":
    cases = [case(seed) for seed in SEEDS]
    text = json.dumps({"written_by": "tests/cases/dense_routes.py", "cases": cases}, indent=None, separators=(",", ":"))
    Path(__file__).with_name("dense_routes.json").write_text(text + "\n")
