# Shared by the GDS short faults (deliberate test bugs, applied to a copy): the met1 and met2 of a
# cell joined through via1 and named by their labels, as a fault script finds the nets to bridge.
import klayout.db as db

MET1, MET1_LABEL, VIA, MET2, MET2_LABEL = (68, 20), (68, 5), (68, 44), (69, 20), (69, 5)


def metal_nets(layout, top):
    """(netlist, met1, net_of): the extracted metal of top, its met1 region and a function giving a met1 polygon's net."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    met1, via, met2 = (netlist.make_layer(layout.layer(*layer)) for layer in (MET1, VIA, MET2))
    labels = [netlist.make_text_layer(layout.layer(*layer)) for layer in (MET1_LABEL, MET2_LABEL)]
    for metal in (met1, met2):
        netlist.connect(metal)
    netlist.connect(met1, via)
    netlist.connect(via, met2)
    netlist.connect(met1, labels[0])
    netlist.connect(met2, labels[1])
    netlist.extract_netlist()

    def net_of(polygon):
        # the centre of a trapezoid of the polygon lies inside it, which its bounding box's need not
        return netlist.probe_net(met1, polygon.decompose_trapezoids()[0].bbox().center())

    return netlist, met1, net_of
