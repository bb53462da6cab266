#!/usr/bin/env python3
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402
from bench import BenchError  # noqa: E402

PRINTED = ("idd_na", "n1_v", "n2_v", "n3_v", "out_v")


def deck(header, corrected, vdd, temp, cload):
    control = [f"option temp={temp:.9g}", "op", "let idd_na = -i(vdd) * 1e9", "let n1_v = v(xdut.n1)", "let n2_v = v(xdut.n2)",
               "let n3_v = v(xdut.n3)", "let out_v = v(out)", *(f"print {name}" for name in PRINTED)]
    return bench.ring_deck("* off: bobtau_ring held by EN low, at its operating point", header, corrected, vdd, "ven en 0 0", cload, control)


def read_log(log):
    """The values that the deck printed, each once and a number."""
    found = bench.printed(log, PRINTED)
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"ngspice printed {name} = {value}")
    return found


def run_bench():
    run = bench.setting(("cload",))
    corrected = bench.corrected(bench.netlist(run), run)
    log, _ = bench.simulate(deck(run.header, corrected, run.vdd, run.temp, run.parameters["cload"]), run)
    found = read_log(log)
    record = found | {"corner": run.corner, "temp_c": run.temp, "vdd_v": run.vdd, "cload_f": run.parameters["cload"]}
    (run.folder / "record.json").write_text(json.dumps(record) + "\n")
    return {"idd_na": found["idd_na"]}


def main():
    return bench.main("off", run_bench)


if __name__ == "__main__":
    sys.exit(main())
