* bobtau_nfet_gr: schematic netlist written by `bobtau layout` from designs/nfet_gr.yaml; do not edit, regenerate.
* One nfet_01v8 inside a p-tap guard ring; the ring and the body are on the source net S.
.subckt bobtau_nfet_gr D G S
XM1 D G S S sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2
.ends
