* bobtau_cs_stage: schematic netlist written by `bobtau layout` from designs/cs_stage.yaml; do not edit, regenerate.
* One common-source stage: the nfet and the resistor each in a p-tap guard ring on VSS, the MiM's met3 plate on VSS.
.subckt bobtau_cs_stage IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XR1 VDD OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.5
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
