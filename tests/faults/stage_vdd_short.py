# Deliberate test bug: draws a met1 bridge from the stage's OUT to VDD into the copy's
# build/gds/bobtau_cs_stage.gds, from the load resistor's VDD head straight up to the nearest OUT
# metal above it. signoff runs it from the copy's root as a fault's build step, and lvs must then fail.
import sys

import klayout.db as db

from metal_nets import MET1, metal_nets

GDS = "build/gds/bobtau_cs_stage.gds"

layout = db.Layout()
layout.read(GDS)
top = layout.cell("bobtau_cs_stage")
if top is None:
    sys.exit(f"{GDS}: no cell bobtau_cs_stage")

# nets of the metal, named by the port labels
_, met1, probe = metal_nets(layout, top)


def net_of(polygon):
    net = probe(polygon)
    return net.name if net else None


# the VDD head and the nearest OUT metal straight above it
plates = [polygon for polygon in met1.merged().each()]
vdd = [polygon.bbox() for polygon in plates if net_of(polygon) == "VDD"]
if len(vdd) != 1:
    sys.exit(f"{GDS}: {len(vdd)} met1 shapes on VDD, not 1")
vdd = vdd[0]
above = [polygon.bbox() for polygon in plates if net_of(polygon) == "OUT" and polygon.bbox().bottom > vdd.top
         and min(polygon.bbox().right, vdd.right) - max(polygon.bbox().left, vdd.left) >= 140]
if not above:
    sys.exit(f"{GDS}: no OUT metal above the VDD head")
out = min(above, key=lambda box: box.bottom)
left, right = max(out.left, vdd.left), min(out.right, vdd.right)
bridge = db.Box(left, vdd.top - 10, right, out.bottom + 10)

# the bridge may touch nothing but VDD and OUT
touched = {net_of(polygon) for polygon in met1.merged().interacting(db.Region(bridge)).each()}
if touched != {"VDD", "OUT"}:
    sys.exit(f"{GDS}: the bridge would touch {sorted(map(str, touched))}, not only VDD and OUT")
top.shapes(layout.layer(*MET1)).insert(bridge)
layout.write(GDS)
print(f"bridged VDD to OUT on met1 at {bridge}")
