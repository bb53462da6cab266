#!/usr/bin/env python3
"""The MiM x4 fault against the window margin over the sizing's candidates: every screened pair of
designs/ring.yaml that reaches the target, as sized (its MiM side and the file's wiring), is
estimated extracted at tt and at the slow point with stage 2's MiM units at twice the side, and
the chosen design is checked with two transients. Writes trade.md and trade.json beside this script.

    .venv/bin/python doc/studies/mim_x4_trade/run.py     (from the project's root)
"""
import dataclasses
import json
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from bobtau import design, launch, ring, sizing  # noqa: E402
from bobtau.layout.devices import NfetSize  # noqa: E402
from bobtau.table import aligned  # noqa: E402

TT_LOW_HZ, WINDOW_LOW_HZ = sizing.TT_HZ[0], sizing.WINDOW_HZ[0]


def faulted(layout):
    stage = layout.stages[1]
    mim = dataclasses.replace(stage.mim, w_um=2 * stage.mim.w_um, l_um=2 * stage.mim.l_um)
    return dataclasses.replace(layout, stages=(layout.stages[0], dataclasses.replace(stage, mim=mim), *layout.stages[2:]))


def main():
    loaded = design.load(ROOT / "designs/ring.yaml")
    record = loaded.record
    wiring = record["wiring_ff"]
    request = sizing.Request(record["stages"], record["target_hz"], record["vdd_v"], wiring_ff=tuple(wiring) if isinstance(wiring, list) else wiring,
                             segments=record["segments"], units=record["units"])
    reached = [found for found in record["candidates"] if found["reach"] == "ok"]
    layouts = [request.ring(NfetSize(**found["nfet"]), found["load_l_um"], found["side_um"]) for found in reached]
    model = sizing.Estimates(cache=ROOT / "build/ring", workers=1)
    started = time.perf_counter()
    jobs = [(sizing.variant(faulted(layout), "extracted"), point) for layout in layouts for point in (request.tt, sizing.SLOW_POINT)]
    answers = model.steady_many(jobs)
    estimate_s = time.perf_counter() - started

    rows = []
    for k, (found, layout) in enumerate(zip(reached, layouts)):
        tt, slow = answers[2 * k], answers[2 * k + 1]
        figures = {name: (None if isinstance(answer, Exception) else answer["freq_hz"]) for name, answer in (("tt_hz", tt), ("slow_hz", slow))}
        caught = [row for row, value, limit in (("freq_tt", figures["tt_hz"], TT_LOW_HZ), ("freq_corners", figures["slow_hz"], WINDOW_LOW_HZ))
                  if value is None or value < limit]
        rows.append({"nfet": found["nfet"], "load_l_um": found["load_l_um"], "side_um": found["side_um"], "worst": found["worst"],
                     "faulted_tt_hz": figures["tt_hz"], "faulted_slow_hz": figures["slow_hz"], "caught_by": caught,
                     "chosen": found["nfet"] == record["chosen"]["nfet"] and found["load_l_um"] == record["chosen"]["load_l_um"]})

    # two transients of the chosen design under the fault
    chosen = next(k for k, row in enumerate(rows) if row["chosen"])
    checks = []
    for point in (request.tt, sizing.SLOW_POINT):
        shown = sizing.variant(faulted(layouts[chosen]), "extracted")
        estimate = rows[chosen]["faulted_tt_hz" if point == request.tt else "faulted_slow_hz"]
        measured = launch.transient(shown, point, estimate, ROOT / "build/mim_x4_trade" / str(point).replace(" ", "").replace(",", "_"))
        checks.append({"point": str(point), "estimate_hz": estimate, "transient_hz": float(measured["freq_hz"]),
                       "difference": estimate / float(measured["freq_hz"]) - 1})

    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "bobtau", "designs", "doc/studies/mim_x4_trade"],
                           capture_output=True, text=True).stdout.strip()
    run = f"{commit} with uncommitted changes" if dirty else commit
    (HERE / "trade.json").write_text(json.dumps({"run": run, "estimate_s": estimate_s, "launches": model.launches,
                                                 "candidates": rows, "transients": checks}, indent=1) + "\n")

    def mhz(hz):
        return f"{hz / 1e6:.3f}" if hz is not None else "no steady oscillation"

    table = [("nfet W/L um", "load um", "MiM unit um", "worst screened margin", "faulted tt MHz", "faulted slow MHz", "caught by")]
    for row in sorted(rows, key=lambda row: -row["worst"]):
        table.append((f"{row['nfet']['w_um']:g}/{row['nfet']['l_um']:g}" + (" (chosen)" if row["chosen"] else ""), f"{row['load_l_um']:g}",
                      f"{row['side_um']:g}", f"{row['worst']:+.1%}", mhz(row["faulted_tt_hz"]), mhz(row["faulted_slow_hz"]),
                      ", ".join(row["caught_by"]) or "nothing"))
    caught = [row for row in rows if row["caught_by"]]
    lines = [f"Written by run.py at {run}: the {len(rows)} candidates of designs/ring.yaml's sizing that reach the target, each as sized, "
             f"estimated extracted with stage 2's MiM units at twice the side at {request.tt} and {sizing.SLOW_POINT} "
             f"({estimate_s:.1f} s, {model.launches} launches).", "", *["    " + line for line in aligned(table)], "",
             f"{len(caught)} of the {len(rows)} candidates catch the fault."]
    if caught:
        best = max(caught, key=lambda row: row["worst"])
        lines.append(f"The best of them has a worst screened margin of {best['worst']:+.1%}, against {rows[chosen]['worst']:+.1%} for the chosen design.")
    lines += ["", "Transients of the chosen design under the fault:", ""]
    lines += ["    " + line for line in aligned([("point", "estimate MHz", "transient MHz", "difference")] +
                                                 [(check["point"], mhz(check["estimate_hz"]), mhz(check["transient_hz"]), f"{check['difference']:+.2%}")
                                                  for check in checks])]
    (HERE / "trade.md").write_text("# The MiM x4 fault against the window margin\n\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
