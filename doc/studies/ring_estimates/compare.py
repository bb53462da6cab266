import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from bobtau import design, ring  # noqa: E402

POINTS = {"tt": ("tt", 27.0, 1.8), "ss_cold": ("ss_rhigh_chigh", -40.0, 1.62), "ff_hot": ("ff_rlow_clow", 125.0, 1.98)}


class CompareError(ValueError):
    pass


def error_pct(estimate, measured):
    if not measured:
        raise CompareError(f"no measured figure to compare {estimate!r} with")
    return (estimate - measured) / measured * 100


def records(path):
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CompareError(f"can't read {path}: {error}") from None
    if not isinstance(found, list) or not found:
        raise CompareError(f"{path} holds no records")
    for record in found:
        for key in ("sizing", "point", "pz", "steady", "op"):
            if key not in record:
                raise CompareError(f"a record of {path} has no {key}")
        if record["point"]["corner"] not in POINTS:
            raise CompareError(f"a record of {path} is at the unknown point {record['point']['corner']!r}")
    return found


def compare(record, cache):
    corner, temp, vdd = POINTS[record["point"]["corner"]]
    loaded = design.load(ROOT / "tests/cases" / f"{record['sizing']}.yaml")
    found = ring.check(loaded, ring.Point(corner, temp, vdd), cache=cache)
    pz, steady = record["pz"], record["steady"]
    return {
        "sizing": record["sizing"], "point": record["point"]["corner"],
        "gain": min(stage["gain"] for stage in found["stages"]), "critical_gain": found["start_margin"]["critical_gain"],
        "pz_hz": pz["freq_hz"], "pz_growth": pz["growth_per_s"],
        "chain_hz": found["chain"]["freq_hz"], "chain_growth": found["chain"]["growth_per_s"],
        "nodal_hz": found["nodal"]["freq_hz"], "nodal_growth": found["nodal"]["growth_per_s"],
        "describing_hz": found["describing"]["freq_hz"], "large_hz": found["steady"]["freq_hz"],
        "steady_hz": steady["freq_hz"],
        "large_idd_ua": found["steady"]["idd_ua"], "steady_idd_ua": steady["idd_a"] * 1e6,
        "op_idd_ua": found["idd_ua"], "spice_op_idd_ua": record["op"]["idd_a"] * 1e6,
        "errors_pct": {
            "chain_hz": error_pct(found["chain"]["freq_hz"], pz["freq_hz"]),
            "chain_growth": error_pct(found["chain"]["growth_per_s"], pz["growth_per_s"]),
            "nodal_hz": error_pct(found["nodal"]["freq_hz"], pz["freq_hz"]),
            "nodal_growth": error_pct(found["nodal"]["growth_per_s"], pz["growth_per_s"]),
            "describing_hz": error_pct(found["describing"]["freq_hz"], steady["freq_hz"]),
            "large_hz": error_pct(found["steady"]["freq_hz"], steady["freq_hz"]),
            "nodal_hz_against_steady": error_pct(found["nodal"]["freq_hz"], steady["freq_hz"]),
            "large_idd": error_pct(found["steady"]["idd_ua"], steady["idd_a"] * 1e6),
        },
    }


def tables(rows, run):
    lines = [f"Written by compare.py from ngspice.json and `bobtau ring --check` at each sizing and point "
             f"(run of {run['date']}, commit {run['commit']}, {run['tree']}).", "",
             "## Start-up root against ngspice's .pz", "",
             "| sizing | point | least gain | critical gain | .pz f (MHz) | chain f | nodal f | .pz growth (1/µs) | chain growth | nodal growth |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        e = row["errors_pct"]
        lines.append(f"| {row['sizing']} | {row['point']} | {row['gain']:.3f} | {row['critical_gain']:.3f} | {row['pz_hz'] / 1e6:.3f} | "
                     f"{row['chain_hz'] / 1e6:.3f} ({e['chain_hz']:+.2f} %) | {row['nodal_hz'] / 1e6:.3f} ({e['nodal_hz']:+.2f} %) | "
                     f"{row['pz_growth'] / 1e6:.2f} | {row['chain_growth'] / 1e6:.2f} ({e['chain_growth']:+.2f} %) | "
                     f"{row['nodal_growth'] / 1e6:.2f} ({e['nodal_growth']:+.2f} %) |")
    lines += ["", "## Steady frequency and current against the steady transient", "",
              "| sizing | point | transient f (MHz) | describing f | large-signal f | nodal start-up f | transient idd (µA) | large-signal idd |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        e = row["errors_pct"]
        lines.append(f"| {row['sizing']} | {row['point']} | {row['steady_hz'] / 1e6:.3f} | {row['describing_hz'] / 1e6:.3f} ({e['describing_hz']:+.1f} %) | "
                     f"{row['large_hz'] / 1e6:.3f} ({e['large_hz']:+.2f} %) | {row['nodal_hz'] / 1e6:.3f} ({e['nodal_hz_against_steady']:+.0f} %) | "
                     f"{row['steady_idd_ua']:.2f} | {row['large_idd_ua']:.2f} ({e['large_idd']:+.2f} %) |")
    return "\n".join(lines) + "\n"


def main():
    try:
        found = records(HERE / "ngspice.json")
        run = found[0]["run"]
        rows = [compare(record, HERE / "runs/cache") for record in found]
    except (CompareError, design.DesignError, ring.RingError, KeyError) as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1
    (HERE / "comparison.json").write_text(json.dumps(rows, indent=1) + "\n")
    (HERE / "comparison.md").write_text("# Estimates against ngspice\n\n" + tables(rows, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
