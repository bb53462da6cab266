* bobtau_mim: schematic netlist written by `bobtau layout` from designs/mim.yaml; do not edit, regenerate.
* One cap_mim_m3_1; TOP is the met4 plate, BOT the met3 plate.
.subckt bobtau_mim TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends
