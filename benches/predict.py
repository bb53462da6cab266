#!/usr/bin/env python3
import dataclasses
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402
from bench import BenchError  # noqa: E402
import tran  # noqa: E402
from bobtau import design, ring, sizing, wiring  # noqa: E402
from bobtau.views import datasheet  # noqa: E402

CELL = "bobtau_ring"
# the load of the tran rows, so that the transient is theirs
CLOAD_F = 50e-15
FIGURES = ("f_pred_mhz", "f_sim_mhz", "err_pct")


def corner_name(process, res, cap):
    """bobtau's name of signoff's corner: ss and ff with their passives, as ss_rlow_chigh, or the process alone."""
    if process in ("ss", "ff"):
        if res not in ("low", "high") or cap not in ("low", "high"):
            raise BenchError(f"the corner {process} with resistor {res!r} and capacitor {cap!r} has no name in bobtau")
        return f"{process}_r{res}_c{cap}"
    if process not in ("tt", "sf", "fs"):
        raise BenchError(f"the process {process!r} has no corner in bobtau")
    return process


def as_drawn(layout, netlist, source):
    """The design file's ring with each node's wiring and each coupling between ring nodes as the extracted netlist holds them."""
    nodes = [f"n{k}" for k in range(1, len(layout.stages) + 1)]
    found = wiring.node_wiring(netlist, CELL, nodes, source)
    pairs = wiring.couplings(found, nodes)
    grounded = wiring.apart(found, pairs)
    stages = tuple(dataclasses.replace(stage, wiring_ff=grounded[node][0] * 1e15) for stage, node in zip(layout.stages, nodes))
    return dataclasses.replace(layout, stages=stages, couplings_ff=tuple((pair, farads * 1e15) for pair, farads in sorted(pairs.items())))


def error_pct(predicted, simulated):
    if not (math.isfinite(predicted) and predicted > 0 and math.isfinite(simulated) and simulated > 0):
        raise BenchError(f"no error of a prediction of {predicted!r} against {simulated!r}: both must be frequencies above zero")
    return abs(predicted - simulated) / simulated * 100


def worst(errors):
    """The (corner, error) of the greatest error; the first corner where two are equal."""
    if not errors:
        raise BenchError("no corner's error to judge")
    return max(errors.items(), key=lambda item: item[1])


def summary(folder):
    """Each corner's figures from a run's spec/predict folder, one folder a corner, and the greatest error."""
    corners = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not corners:
        raise BenchError(f"{folder}: no predict runs")
    try:
        rows = {corner.name: datasheet.figures(corner / "command.log", FIGURES) for corner in corners}
    except datasheet.DatasheetError as error:
        raise BenchError(str(error)) from None
    return rows, worst({corner: figures["err_pct"] for corner, figures in rows.items()})


def run_bench(path):
    run = bench.setting()
    text = bench.netlist(run)
    point = ring.Point(corner_name(run.process, run.res, run.cap), run.temp, run.vdd)
    layout = as_drawn(design.load(path), text, str(run.netlist))

    estimate = sizing.Estimates(cache=run.folder / "estimate", transients_folder=run.folder / "estimate" / "transients")
    predicted = estimate.steady(layout, point)["freq_hz"]
    _, folder = bench.simulate(tran.deck(run.header, bench.corrected(text, run), run.vdd, run.temp, CLOAD_F), run)
    record = tran.measure(tran.read_wave(folder / "wave.txt"), run.vdd)
    if record["no_clock"]:
        raise BenchError(f"the extracted ring runs no clock at {point}: {record['no_clock']}")
    simulated = record["figures"]["freq_mhz"] * 1e6
    found = {"f_pred_mhz": predicted / 1e6, "f_sim_mhz": simulated / 1e6, "err_pct": error_pct(predicted, simulated)}
    couplings = {design.coupling_key(pair): farads for pair, farads in layout.couplings_ff}
    (run.folder / "record.json").write_text(json.dumps(found | {"point": str(point), "wiring_ff": [stage.wiring_ff for stage in layout.stages],
                                                                  "couplings_ff": couplings, "launches": estimate.launches}) + "\n")
    return found


def main():
    if sys.argv[1:2] == ["--summary"]:
        try:
            if len(sys.argv) != 3:
                raise BenchError("give --summary FOLDER, the run's spec/predict")
            rows, (corner, error) = summary(sys.argv[2])
        except (BenchError, OSError) as error:
            print(f"predict: {error}", file=sys.stderr)
            return 1
        for name, figures in rows.items():
            print(f"{name:24} {figures['f_pred_mhz']:9.4f} MHz predicted  {figures['f_sim_mhz']:9.4f} MHz extracted  {figures['err_pct']:6.3f} %")
        print(f"greatest error {error:.3f} % at {corner}")
        return 0
    if len(sys.argv) != 2:
        print("predict: give the ring's design file, as designs/ring.yaml", file=sys.stderr)
        return 1
    return bench.main("predict", lambda: run_bench(sys.argv[1]), (design.DesignError, ring.RingError, wiring.WiringError, sizing.SizingError))


if __name__ == "__main__":
    sys.exit(main())
