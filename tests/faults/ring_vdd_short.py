# Deliberate test bug: draws a met1 bridge from the ring node n2 to VDD into the copy's
# build/gds/bobtau_ring.gds, with no label: the shortest vertical met1 strip between a met1 shape
# of n2 and one of VDD that touches no other net. signoff runs it from the copy's root as a
# fault's build step, and lvs must then fail.
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

import klayout.db as db  # noqa: E402

from bobtau import design  # noqa: E402
from bobtau.layout import ring  # noqa: E402
from metal_nets import MET1, metal_nets  # noqa: E402

GDS = "build/gds/bobtau_ring.gds"

layout = db.Layout()
layout.read(GDS)
top = layout.cell("bobtau_ring")
if top is None:
    sys.exit(f"{GDS}: no cell bobtau_ring")

# n2 is found where the copy's own drawing put the drain bar of the start pull-up XMS2
scratch = db.Layout()
scratch.dbu = layout.dbu
found = ring.ring_cell(scratch.create_cell("bobtau_ring"), design.load("designs/ring.yaml"))
drain = found["devices"]["XMS2"].first("D")

netlist, met1, net_of = metal_nets(layout, top)
node = netlist.probe_net(met1, drain.center())
if node is None or node.name:
    sys.exit(f"{GDS}: XMS2's drain bar is on {'no net' if node is None else node.name}, not on the unlabelled n2")
pieces = list(met1.merged().each())
mine = [polygon for polygon in pieces if net_of(polygon).cluster_id == node.cluster_id]
supply = [polygon for polygon in pieces if net_of(polygon).name == "VDD"]

bridges = []
for a in mine:
    for b in supply:
        for low, high in ((a, b), (b, a)):
            lower, upper = low.bbox(), high.bbox()
            left, right = max(lower.left, upper.left), min(lower.right, upper.right)
            if right - left < 140 or upper.bottom <= lower.top:
                continue
            bridge = db.Box(left, lower.top - 10, right, upper.bottom + 10)
            touched = {net_of(polygon).cluster_id for polygon in met1.merged().interacting(db.Region(bridge)).each()}
            if touched == {net_of(a).cluster_id, net_of(b).cluster_id}:
                bridges.append((bridge.height(), bridge.left, bridge.bottom, bridge))
if not bridges:
    sys.exit(f"{GDS}: no met1 strip joins n2 to VDD without touching another net")
bridge = min(bridges)[-1]
top.shapes(layout.layer(*MET1)).insert(bridge)
layout.write(GDS)
print(f"bridged n2 to VDD on met1 at {bridge}")
