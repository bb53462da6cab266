"""bobtau's estimate of designs/ring.yaml as drawn against the extracted transient at the 11
corners, before and after the couplings and the periphery entered the estimate.

    .venv/bin/python doc/studies/prediction/run.py RUN

RUN is a run folder of the predict bench (signoff sim signoff/ring.toml predict --out RUN, or a
whole signoff run): each corner's f_sim_mhz and the extracted netlist are read from it, so the
transients are that run's. Writes prediction.json and prediction.md beside this file."""
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import predict  # noqa: E402
from bobtau import design, ring, sizing  # noqa: E402
from bobtau.views import datasheet  # noqa: E402
from bobtau.table import aligned  # noqa: E402

HERE = Path(__file__).resolve().parent


def variants(drawn):
    """The design as drawn under each estimate: the core alone with every coupling to ground (as
    before), with the couplings between nodes, with the periphery, and with both (as now)."""
    totals = [stage.wiring_ff + sum(farads for pair, farads in drawn.couplings_ff if k in pair) for k, stage in enumerate(drawn.stages)]
    grounded = tuple(dataclasses.replace(stage, wiring_ff=total) for stage, total in zip(drawn.stages, totals))
    return {"before": dataclasses.replace(drawn, stages=grounded, periphery=None, couplings_ff=()),
            "couplings": dataclasses.replace(drawn, periphery=None),
            "periphery": dataclasses.replace(drawn, stages=grounded, couplings_ff=()),
            "after": drawn}


def main():
    run = Path(sys.argv[1]) / "spec" / "predict"
    text = (run.parents[1] / "netlists/bobtau_ring.spice").read_text()
    corners = sorted(path.name for path in run.iterdir() if (path / "command.log").is_file())
    loaded = design.load(ROOT / "designs/ring.yaml")
    model = sizing.Estimates(cache=ROOT / "build/prediction_study")
    rows = []
    for corner in corners:
        figures = datasheet.figures(run / corner / "command.log", predict.FIGURES)
        point = ring.Point(corner, 27.0, 1.8)
        drawn = predict.as_drawn(loaded, text, corner)
        found = {name: model.steady(layout, point)["freq_hz"] / 1e6 for name, layout in variants(drawn).items()}
        rows.append({"corner": corner, "f_sim_mhz": figures["f_sim_mhz"], **{f"{name}_mhz": value for name, value in found.items()},
                     **{f"{name}_pct": (value / figures["f_sim_mhz"] - 1) * 100 for name, value in found.items()}})
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    (HERE / "prediction.json").write_text(json.dumps({"run": str(run), "commit": commit, "rows": rows}, indent=1) + "\n")
    table = [("corner", "extracted", "before", "couplings", "periphery", "after")]
    for row in rows:
        table.append((row["corner"], f"{row['f_sim_mhz']:.3f} MHz",
                      *(f"{row[f'{name}_mhz']:.3f} MHz ({row[f'{name}_pct']:+.2f} %)" for name in ("before", "couplings", "periphery", "after"))))
    lines = [f"Written by run.py at {commit} from the predict runs of the signoff run in {sys.argv[1]} "
             "(27 C, 1.8 V, 50 fF on OUT): bobtau's large-signal estimate of designs/ring.yaml with the extracted netlist's "
             "wiring, beside the extracted transient. Before: the core alone, every coupling counted to ground. Couplings: the "
             "couplings between ring nodes as capacitors between them. Periphery: the headers in series with the loads and the "
             "start and buffer devices' capacitance on their nodes. After: both, the estimate that the predict bench prints.", "",
             *aligned(table), ""]
    (HERE / "prediction.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
