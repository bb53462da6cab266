* bobtau_mim_array: schematic netlist written by `bobtau layout` from designs/ring.yaml; do not edit, regenerate.
* The MiMs of the 3 ring stages in two mirrored rows on one met3 bottom plate on VSS; Nk is stage k's top plates.
.subckt bobtau_mim_array N1 N2 N3 VSS
XC1_1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC1_2 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC2_1 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC2_2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC3_1 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC3_2 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
.ends
