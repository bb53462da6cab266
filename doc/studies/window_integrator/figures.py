import json
import sys
import time
from pathlib import Path

import numpy as np

from bobtau import design, large_signal, sizing


def main():
    """The large-signal figures of a ring design file at the specification's 99 points, schematic and
    extracted, from the bobtau on sys.path: --each takes the points one at a time and keeps the
    last waveform that each point's measurement read, --batch takes them all together, and
    --batch-tight does so with Newton's update limit at 0.1 uV."""
    mode, path, cache, out = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4])
    layout = design.load(path)
    model = sizing.Estimates(cache=cache)
    jobs = [(variant, point) for variant in ("schematic", "extracted") for point in sizing.spec_points()]
    shown = {variant: sizing.variant(layout, variant, layout.stages[0].wiring_ff) for variant in ("schematic", "extracted")}
    read = []
    measure = large_signal.measure_steady

    def kept(t, v, r, vdd, **options):
        read.append((t, v, r, vdd))
        return measure(t, v, r, vdd, **options)

    started = time.perf_counter()
    if mode == "--each":
        large_signal.measure_steady = kept
        found, waves = [], []
        for variant, point in jobs:
            found.append(model.steady(shown[variant], point))
            waves.append(read[-1])
    elif mode in ("--batch", "--batch-tight"):
        if mode == "--batch-tight":
            large_signal.NEWTON_TOLERANCE_V = 1e-7
        found = model.steady_many([(shown[variant], point) for variant, point in jobs])
    else:
        raise SystemExit(f"figures.py: {mode}: give --each, --batch or --batch-tight")
    seconds = time.perf_counter() - started
    rows = [{"variant": variant, "point": str(point), "freq_hz": item["freq_hz"], "idd_a": item["idd_a"],
             "peak_v": max(high for _, high in item["swing_v"]) if "swing_v" in item else None}
            for (variant, point), item in zip(jobs, found)]
    out.write_text(json.dumps({"mode": mode, "design": str(path), "bobtau": large_signal.__file__, "seconds": seconds, "launches": model.launches,
                               "rows": rows}, indent=1) + "\n")
    if mode == "--each":
        np.savez_compressed(out.with_suffix(".npz"), t=np.array([t for t, _, _, _ in waves]), v=np.array([v for _, v, _, _ in waves]),
                            r=np.array([r for _, _, r, _ in waves]), vdd=np.array([vdd for _, _, _, vdd in waves]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
