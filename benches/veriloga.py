#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402
from bench import BenchError  # noqa: E402
import tran  # noqa: E402

# the model card, and the Verilog-A module that the compiled model holds
MODEL = "bobtau_ring_va"
MODULE = "bobtau_ring"
# the cell that the model stands for, and the model's ports, in its module's order
CELL = "bobtau_ring"
PORTS = ("VDD", "VSS", "EN", "OUT")
PROBES = ("v(out)", "v(en)", "i(vdd)")


def same_ports(netlist):
    """Refuse a run whose netlist gives the ring other ports, or another order, than the model's: a deck that
    places the model in the cell's stead must connect it the same way."""
    found = re.findall(rf"(?im)^\.subckt\s+{CELL}\s+(.*)$", netlist)
    if len(found) != 1:
        raise BenchError(f"the netlist holds {len(found)} .subckt {CELL}, not one")
    names = tuple(name.upper() for name in found[0].split())
    if names != PORTS:
        raise BenchError(f".subckt {CELL} has the ports {' '.join(found[0].split())}, the model {' '.join(PORTS)}")


def deck(header, vdd, temp, cload):
    """The model's deck. The compiled model is loaded by the .spiceinit that signoff's [spice] osdi writes."""
    control = [f"option temp={temp:.9g}", f"tran {tran.STEP_S:.9g} {tran.STOP_S:.9g} 0 {tran.STEP_S:.9g}", f"wrdata wave.txt {' '.join(PROBES)}"]
    lines = ["* veriloga: the Verilog-A model of bobtau_ring from EN rising at 20 ns, OUT loaded by cload", f".include {header}",
             f".model {MODEL} {MODULE}", f"vdd vdd 0 {vdd:.9g}",
             f"ven en 0 pwl(0 0 {tran.EN_AT_S:.9g} 0 {tran.EN_AT_S + tran.EN_EDGE_S:.9g} {vdd:.9g})",
             f"ndut vdd 0 en out {MODEL}", f"cload out 0 {cload:.9g}", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """tran's Wave of the model: OUT is also the node whose swing shows that the clock still runs."""
    time, (out, en, idd) = tran.read_columns(path, PROBES)
    return tran.Wave(time, out, en, {"out": out}, -idd)


def run_bench():
    run = bench.setting(("cload",))
    same_ports(bench.netlist(run))
    _, folder = bench.simulate(deck(run.header, run.vdd, run.temp, run.parameters["cload"]), run)
    record = tran.measure(read_wave(folder / "wave.txt"), run.vdd)
    record |= {"corner": run.corner, "temp_c": run.temp, "vdd_v": run.vdd, "cload_f": run.parameters["cload"]}
    (run.folder / "record.json").write_text(json.dumps(record) + "\n")
    return record["figures"]


def main():
    return bench.main("veriloga", run_bench)


if __name__ == "__main__":
    sys.exit(main())
