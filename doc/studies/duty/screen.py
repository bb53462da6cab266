"""The buffer's first inverter, on n2 or n3 and at each pair of sizes of run.py's screen, on the
extracted ring of a signoff run, at run.py's 13 screening points.

    .venv/bin/python doc/studies/duty/screen.py RUN

RUN is a signoff run folder of signoff/ring.toml (its netlists/bobtau_ring.spice). Writes
screen.json and screen.md beside this file; the decks go into runs/screen_ring/."""
import itertools
import json
import sys
from pathlib import Path

import run as study

NFETS = ((0.42, 4), (0.42, 1), (0.42, 0.5), (1, 1))
PFETS = ((1.26, 1), (2, 0.5), (4, 0.5), (8, 0.5))
TAPS = ("n2", "n3")


def main():
    folder = Path(sys.argv[1])
    netlist = (folder / "netlists/bobtau_ring.spice").read_text()
    candidates = [(tap, nfet, pfet) for tap, nfet, pfet in itertools.product(TAPS, NFETS, PFETS)]
    jobs = [(study.tapped(netlist, tap, nfet, pfet), point,
             study.RUNS / "screen_ring" / f"{tap}_{nfet[0]:g}x{nfet[1]:g}_{pfet[0]:g}x{pfet[1]:g}" / study.folder_name(point), False)
            for tap, nfet, pfet in candidates for point in study.SCREEN_POINTS]
    found = study.sweep(study.transient, jobs)
    count = len(study.SCREEN_POINTS)
    rows = []
    for k, (tap, nfet, pfet) in enumerate(candidates):
        runs = found[k * count:(k + 1) * count]
        duty = [row["duty_pct"] for row in runs]
        rows.append({"tap": tap, "nfet": nfet, "pfet": pfet, "duty_least": min(duty), "duty_greatest": max(duty),
                     "outside": sum(not study.DUTY_PCT[0] <= value <= study.DUTY_PCT[1] for value in duty),
                     "freq_least": min(row["freq_mhz"] for row in runs), "freq_greatest": max(row["freq_mhz"] for row in runs),
                     "idd_greatest": max(row["idd_ua"] for row in runs), "runs": runs})
    record = {"run": study.run_record(), "netlist": str(folder / "netlists/bobtau_ring.spice"), "rows": rows}
    (study.HERE / "screen.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    made = f"screen.py at {record['run']['commit']} ({record['run']['tree']}) on {record['run']['date']}, {record['run']['ngspice']}"
    lines = ["# The first inverter on the ring as sized again", "",
             f"Every figure below comes from one run, {made}, on the extracted ring of the signoff run in {folder}, which wrote "
             "screen.json beside this file. Each row is the buffer's first inverter moved to the tap and sized as given, its "
             "wiring as drawn, at run.py's 13 screening points.", "",
             "| Tap | nfet W/L (µm) | pfet W/L (µm) | Duty (%) | Spread (points) | Outside 45 to 55 % | Frequency (MHz) | idd greatest (µA) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['tap']} | {row['nfet'][0]:g}/{row['nfet'][1]:g} | {row['pfet'][0]:g}/{row['pfet'][1]:g} | "
                     f"{row['duty_least']:.2f} to {row['duty_greatest']:.2f} | {row['duty_greatest'] - row['duty_least']:.2f} | "
                     f"{row['outside']} of {count} | {row['freq_least']:.2f} to {row['freq_greatest']:.2f} | {row['idd_greatest']:.2f} |")
    (study.HERE / "screen.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
