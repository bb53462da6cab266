import json
import sys
from pathlib import Path

import numpy as np

from bobtau import large_signal, launch


def main():
    """present.json (with its waveforms), batch.json and tight.json side by side: comparison.json and comparison.md in the folder given."""
    present = json.loads(Path(sys.argv[1]).read_text())
    batch = json.loads(Path(sys.argv[2]).read_text())
    tight = json.loads(Path(sys.argv[3]).read_text())
    out, present_commit, batch_commit = Path(sys.argv[4]), sys.argv[5], sys.argv[6]
    if present["mode"] != "--each" or batch["mode"] != "--batch" or tight["mode"] != "--batch-tight" or "present" not in present["bobtau"]:
        raise SystemExit("compare.py: give the present tree's --each figures, then the batch and the tight batch figures")
    waves = np.load(Path(sys.argv[1]).with_suffix(".npz"))
    remeasured = [large_signal.measure_steady(t, v, r, vdd) for t, v, r, vdd in zip(waves["t"], waves["v"], waves["r"], waves["vdd"])]
    rows = []
    for old, again, new, close in zip(present["rows"], remeasured, batch["rows"], tight["rows"]):
        if not (old["variant"], old["point"]) == (new["variant"], new["point"]) == (close["variant"], close["point"]):
            raise SystemExit(f"compare.py: the runs list their points in another order at {old['point']}")
        rows.append({"variant": old["variant"], "point": old["point"], "present_hz": old["freq_hz"], "batch_hz": new["freq_hz"],
                     "present_idd_a": old["idd_a"], "remeasured_idd_a": again["idd_a"], "batch_idd_a": new["idd_a"],
                     "freq_error": new["freq_hz"] / old["freq_hz"] - 1, "idd_error_printed": new["idd_a"] / old["idd_a"] - 1,
                     "idd_error": new["idd_a"] / again["idd_a"] - 1, "window_shift": again["idd_a"] / old["idd_a"] - 1,
                     "tight_freq": new["freq_hz"] / close["freq_hz"] - 1, "tight_idd": new["idd_a"] / close["idd_a"] - 1,
                     "peak_v": new["peak_v"]})
    run = {"present": present_commit, "batch": batch_commit, "design": present["design"].split("/runs/present/")[-1],
           "present_seconds": present["seconds"], "batch_seconds": batch["seconds"], "present_launches": present["launches"],
           "batch_launches": batch["launches"], "tight_seconds": tight["seconds"]}
    (out / "comparison.json").write_text(json.dumps({"run": run, "rows": rows}, indent=1) + "\n")

    def span(key):
        values = [row[key] * 100 for row in rows]
        return f"{min(values):+.4f} to {max(values):+.4f} %"

    def largest(key):
        return max(abs(row[key]) for row in rows)

    peak = max(rows, key=lambda row: row["peak_v"])
    above = sum(row["peak_v"] > launch.TABLE_AXIS[-1] for row in rows)

    lines = ["# Batch integration against LSODA", "",
             f"Written by compare.py from run.sh: {run['design']} of commit {run['present']} at the specification's 99 points, "
             f"schematic and extracted, by the LSODA integration of that commit point by point ({run['present_seconds']:.1f} s, "
             f"{run['present_launches']} launches) and by the batch integration of commit {run['batch']} ({run['batch_seconds']:.1f} s, "
             f"{run['batch_launches']} launches), one process each.", "",
             f"Frequency, batch against LSODA: {span('freq_error')}. Current, batch against the LSODA waveforms measured by the "
             f"present measure_steady: {span('idd_error')}; against the LSODA figures as printed: {span('idd_error_printed')}, "
             f"of which the measurement's window accounts for {span('window_shift')}.", "",
             f"Newton's update limit of {large_signal.NEWTON_TOLERANCE_V * 1e3:g} mV against 0.1 µV ({run['tight_seconds']:.1f} s): the "
             f"frequency moves by at most {largest('tight_freq'):.2g} and the current by at most {largest('tight_idd'):.2g}.", "",
             f"The highest node voltage is {peak['peak_v']:.3f} V ({peak['variant']}, {peak['point']}). {above} of the "
             f"{len(rows)} runs take a node above the tables' {launch.TABLE_AXIS[-1]:g} V.", "",
             "| variant | point | LSODA (MHz) | batch (MHz) | error | LSODA idd, remeasured (µA) | batch idd (µA) | error |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['variant']} | {row['point']} | {row['present_hz'] / 1e6:.5f} | {row['batch_hz'] / 1e6:.5f} | "
                     f"{row['freq_error'] * 100:+.4f} % | {row['remeasured_idd_a'] * 1e6:.4f} | {row['batch_idd_a'] * 1e6:.4f} | "
                     f"{row['idd_error'] * 100:+.4f} % |")
    (out / "comparison.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
