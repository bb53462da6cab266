#!/usr/bin/env python3
import os
import platform
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CS = ["cs", "--gm", "2m", "--rd", "25k", "--rs", "10k", "--cgs", "40f", "--cgd", "8f", "--cl", "100f"]
# the stage's nfet at its tt operating point
OP = ["op", "--dev", "nfet_01v8", "--w", "1", "--l", "0.5", "--id", "12u", "--vds", "0.86", "--corner", "tt"]
RING = ["ring", "--check", str(ROOT / "tests/cases/ring_first.yaml")]
RUNS = {"cs": 5, "op_cold": 3, "op_warm": 5, "ring_cold": 2, "ring_warm": 3, "route": 5, "dense": 3, "views": 3}


class TimingError(Exception):
    """A timed step that failed; one line."""


def command(args, where=ROOT):
    result = subprocess.run(args, cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        raise TimingError(f"{' '.join(map(str, args))} exited with {result.returncode}: {last}")


def timed(step, runs):
    """Wall times (s) of runs calls of step."""
    if runs < 1:
        raise TimingError(f"{runs} runs asked; at least one is needed")
    times = []
    for _ in range(runs):
        started = time.perf_counter()
        step()
        times.append(time.perf_counter() - started)
    return times


def summary(times):
    if not times:
        raise TimingError("no times to sum up")
    return min(times), statistics.median(times), max(times)


def routing(runs):
    """Wall times of the router's one call while the stage is drawn, and its expanded nodes."""
    from bobtau import design
    from bobtau.layout import cells, route

    stage = design.load(ROOT / "designs/cs_stage.yaml")
    drawn, times = route.route, []

    def watched(*args, **kwargs):
        stats = {}
        started = time.perf_counter()
        routed = drawn(*args, **kwargs, stats=stats)
        times.append((time.perf_counter() - started, stats["expanded"]))
        return routed

    route.route = watched
    try:
        for _ in range(runs):
            cells.draw(stage)
    finally:
        route.route = drawn
    if len(times) != runs:
        raise TimingError(f"drawing the stage {runs} times called the router {len(times)} times")
    return [seconds for seconds, _ in times], times[0][1]


def dense(runs, passes):
    """Wall times of routing every case of tests/cases/dense_routes.json with at most passes passes,
    and how many of the cases routed."""
    import json

    import klayout.db as db

    from bobtau.layout import layers, route

    cases = json.loads((ROOT / "tests/cases/dense_routes.json").read_text())["cases"]
    metals = {"met1": layers.MET1, "met2": layers.MET2}
    problems = [({name: [(metals[metal], db.Box(*box)) for metal, *box in pins] for name, pins in case["nets"].items()},
                 db.Box(*case["area_nm"])) for case in cases]
    counts = []

    def all_cases():
        routed = 0
        for nets, area in problems:
            layout = db.Layout()
            layout.dbu = 0.001
            try:
                route._route(layout.create_cell("case"), nets, [], area, None, passes)
                routed += 1
            except route.RouteError:
                pass
        counts.append(routed)

    times = timed(all_cases, runs)
    if len(set(counts)) != 1:
        raise TimingError(f"the dense set routed {sorted(set(counts))} cases in different runs")
    return times, counts[0], len(problems)


def window(scratch):
    """Wall times of the estimate at the specification's 99 points, all stepped together, and of the 99
    transients it stands for, on the schematic core of designs/ring.yaml, one after the other in this
    process: the estimate with nothing cached, with the nfet tables cached (a new design of a known
    nfet) and with everything cached, then the transients. Returns ({case: seconds}, launches of the cold window)."""
    from bobtau import design, launch, sizing

    shown = sizing.variant(design.load(ROOT / "designs/ring.yaml"), "schematic", 0.0)
    jobs = [(shown, point) for point in sizing.spec_points()]
    times, cache = {}, scratch / "window"

    def estimate(case):
        model = sizing.Estimates(cache=cache)
        started = time.perf_counter()
        found = model.steady_many(jobs)
        times[case] = time.perf_counter() - started
        failed = [str(point) for (_, point), item in zip(jobs, found) if isinstance(item, Exception)]
        if failed:
            raise TimingError(f"the estimate does not oscillate at {failed[0]}")
        return found, model.launches

    found, launches = estimate("cold")
    shutil.rmtree(cache / "bias")
    estimate("tables cached")
    estimate("all cached")
    started = time.perf_counter()
    for k, ((_, point), item) in enumerate(zip(jobs, found)):
        launch.transient(shown, point, item["freq_hz"], scratch / f"transient{k}")
    times["transients"] = time.perf_counter() - started
    return times, launches


def table(rows):
    lines = [f"{'step':<42} {'runs':>4} {'min s':>8} {'median s':>9} {'max s':>8}"]
    for name, times in rows:
        low, middle, high = summary(times)
        lines.append(f"{name:<42} {len(times):>4} {low:>8.3f} {middle:>9.3f} {high:>8.3f}")
    return "\n".join(lines)


def main():
    bobtau = ROOT / ".venv/bin/bobtau"
    if not bobtau.exists():
        print("timing: .venv/bin/bobtau is missing: run make setup first", file=sys.stderr)
        return 1
    print(f"{platform.node()}: {len(os.sched_getaffinity(0))} cores usable, {platform.processor() or platform.machine()}, "
          f"load average {os.getloadavg()[0]:.2f} at the start, Python {platform.python_version()}")
    rows = []
    try:
        with tempfile.TemporaryDirectory(prefix="bobtau-timing-") as scratch:
            scratch = Path(scratch)
            rows.append(("bobtau cs, start-up", timed(lambda: command([bobtau, *CS]), RUNS["cs"])))

            cold = iter(range(RUNS["op_cold"]))
            rows.append(("bobtau op, cache cold (one launch)",
                         timed(lambda: command([bobtau, *OP, "--cache", scratch / f"op{next(cold)}"]), RUNS["op_cold"])))
            rows.append(("bobtau op, cache warm", timed(lambda: command([bobtau, *OP, "--cache", scratch / "op0"]), RUNS["op_warm"])))

            cold = iter(range(RUNS["ring_cold"]))
            rows.append(("bobtau ring --check, cache cold",
                         timed(lambda: command([bobtau, *RING, "--cache", scratch / f"ring{next(cold)}"]), RUNS["ring_cold"])))
            rows.append(("bobtau ring --check, cache warm",
                         timed(lambda: command([bobtau, *RING, "--cache", scratch / "ring0"]), RUNS["ring_warm"])))

            seconds, expanded = routing(RUNS["route"])
            rows.append((f"stage routing ({expanded} nodes)", seconds))

            from bobtau.layout import route
            fixed, fixed_routed, cases = dense(RUNS["dense"], 1)
            rows.append((f"dense set, fixed order ({fixed_routed} of {cases})", fixed))
            negotiated, negotiated_routed, _ = dense(RUNS["dense"], route.PASSES)
            rows.append((f"dense set, negotiated ({negotiated_routed} of {cases})", negotiated))

            windows, launches = window(scratch)
            rows.append((f"estimate, 99 points, cold ({launches} launches)", [windows["cold"]]))
            rows.append(("estimate, 99 points, tables cached", [windows["tables cached"]]))
            rows.append(("estimate, 99 points, all cached", [windows["all cached"]]))
            rows.append(("99 transients of the same points", [windows["transients"]]))

            views = iter(range(RUNS["views"]))
            rows.append(("make views",
                         timed(lambda: command(["make", "--no-print-directory", "-s", "views", f"BUILD={scratch / f'views{next(views)}'}"]),
                               RUNS["views"])))
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"the negotiated router takes {statistics.median(negotiated) / statistics.median(fixed):.3g} times as long as the "
          "fixed-order router on the dense set")
    for case in ("cold", "tables cached", "all cached"):
        print(f"the 99 transients take {windows['transients'] / windows[case]:.3g} times as long as the estimate's window, {case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
