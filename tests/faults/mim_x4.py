# Deliberate test bug: stage 2's MiM units at twice the side, four times the area, written into the
# copy's designs/ring.yaml, after which the copy's views are drawn again from it, so that its
# schematic and its MiM array (and, once the ring is drawn, the ring's layout) carry the fault.
# signoff runs it from the copy's root as a fault's build step, and the frequency rows must then fail.
import subprocess
import sys
from pathlib import Path

import yaml

path = Path("designs/ring.yaml")
data = yaml.safe_load(path.read_text())
mim = data["stages"][1]["mim"]
data["stages"][1]["mim"] = dict(mim, w_um=2 * mim["w_um"], l_um=2 * mim["l_um"])
path.write_text(yaml.safe_dump(data, sort_keys=False))

designs = sorted(str(design) for design in Path("designs").glob("*.yaml"))
drawn = subprocess.run([".venv/bin/bobtau", "layout", *designs, "-o", "build"], capture_output=True, text=True)
if drawn.returncode != 0:
    sys.exit(f"mim_x4: bobtau layout failed: {drawn.stderr.strip()}")
netlist = Path("build/cells/bobtau_ring.spice").read_text()
side = f"w={2 * mim['w_um']:g} l={2 * mim['l_um']:g}"
if not any(line.startswith("XC2") and line.endswith(f"n2 VSS sky130_fd_pr__cap_mim_m3_1 {side}") for line in netlist.splitlines()):
    sys.exit(f"mim_x4: build/cells/bobtau_ring.spice has no stage-2 MiM of {side}")
