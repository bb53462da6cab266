* bobtau_res_xhp: schematic netlist written by `bobtau layout` from designs/res_xhp.yaml; do not edit, regenerate.
* One res_xhigh_po inside a p-tap guard ring; the ring is SUB, the resistor's substrate terminal.
.subckt bobtau_res_xhp A B SUB
XR1 A B SUB sky130_fd_pr__res_xhigh_po w=0.35 l=10.5
.ends
