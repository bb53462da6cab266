import concurrent.futures
import datetime
import json
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from bobtau import design, launch, ring, sizing  # noqa: E402

RUNS = HERE / "runs"


def one(job):
    """The estimate and the transient of the schematic core at one point."""
    layout, point, index = job
    model = sizing.Estimates(cache=RUNS / "cache")
    shown = sizing.variant(layout, "schematic", 0.0)
    started = time.perf_counter()
    estimate = model.steady(shown, point)
    estimated = time.perf_counter() - started
    started = time.perf_counter()
    measured = launch.transient(shown, point, estimate["freq_hz"], RUNS / f"{index:02d}_{point.corner}_{point.temp_c:g}_{point.vdd_v:g}")
    simulated = time.perf_counter() - started
    return {"point": str(point), "estimate_hz": estimate["freq_hz"], "transient_hz": float(measured["freq_hz"]),
            "estimate_idd_a": estimate["idd_a"], "transient_idd_a": float(measured["idd_a"]),
            "error": estimate["freq_hz"] / measured["freq_hz"] - 1, "idd_error": estimate["idd_a"] / measured["idd_a"] - 1,
            "estimate_s": estimated, "transient_s": simulated}


def table(rows, run):
    worst = max(rows, key=lambda row: abs(row["error"]))
    worst_idd = max(rows, key=lambda row: abs(row["idd_error"]))
    lines = ["# Window of the default design: estimate against transient", "",
             f"Written by run.py (run of {run['date']}, commit {run['commit']}, {run['tree']}). The schematic core of "
             "designs/ring.yaml (no wiring) at the specification's 99 points; the transient is ngspice from the defined start, "
             f"{launch.TRANSIENT_PERIODS} periods, the last {launch.TRANSIENT_MEASURED} measured.", "",
             f"Largest frequency error: {worst['error'] * 100:+.3f} % at {worst['point']}. Largest current error: "
             f"{worst_idd['idd_error'] * 100:+.3f} % at {worst_idd['point']}.", "",
             "| point | estimate (MHz) | transient (MHz) | error | estimate idd (µA) | transient idd (µA) | error |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['point']} | {row['estimate_hz'] / 1e6:.4f} | {row['transient_hz'] / 1e6:.4f} | {row['error'] * 100:+.3f} % | "
                     f"{row['estimate_idd_a'] * 1e6:.3f} | {row['transient_idd_a'] * 1e6:.3f} | {row['idd_error'] * 100:+.3f} % |")
    return "\n".join(lines) + "\n"


def main():
    layout = design.load(ROOT / "designs/ring.yaml")
    points = sizing.spec_points()
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    status = subprocess.run(["git", "status", "--porcelain", "--", str(ROOT / "designs"), str(ROOT / "bobtau"), str(HERE / "run.py")],
                            capture_output=True, text=True, cwd=ROOT).stdout
    run = {"date": datetime.date.today().isoformat(), "commit": subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                                                              text=True, cwd=ROOT).stdout.strip(),
           "tree": "clean" if not status else "with uncommitted changes", "workers": workers}
    started = time.perf_counter()
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(one, [(layout, point, k) for k, point in enumerate(points, 1)]))
    run["seconds"] = time.perf_counter() - started
    (HERE / "window.json").write_text(json.dumps({"run": run, "rows": rows}, indent=1) + "\n")
    (HERE / "window.md").write_text(table(rows, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
