* bobtau_res_array: schematic netlist written by `bobtau layout` from designs/ring.yaml; do not edit, regenerate.
* The loads of the 3 ring stages, Rk at the header's end and Nk at the ring node, in one common-centroid row with a dummy segment on VSS at each end.
.subckt bobtau_res_array R1 N1 R2 N2 R3 N3 VSS
XR1_1 R1 s1_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR1_2 s1_1 N1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR2_1 R2 s2_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR2_2 s2_1 N2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR3_1 R3 s3_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR3_2 s3_1 N3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
.ends
