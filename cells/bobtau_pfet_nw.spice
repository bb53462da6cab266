* bobtau_pfet_nw: schematic netlist written by `bobtau layout` from designs/pfet_nw.yaml; do not edit, regenerate.
* One pfet_01v8 in its n-well; the well's n-tap and the body are on the source net S.
.subckt bobtau_pfet_nw D G S
XM1 D G S S sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2
.ends
