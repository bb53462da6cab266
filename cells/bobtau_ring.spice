* bobtau_ring: schematic netlist written by `bobtau layout` from designs/ring.yaml; do not edit, regenerate.
* 3 common-source stages, each fed through a pfet header (gate ENB); with EN low n1 is held low and n2 high, and OUT is low. OUT is n2 through an inverter, a NAND with EN and an inverter.
.subckt bobtau_ring VDD VSS EN OUT
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMH1 r1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XR1_1 r1 s1_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR1_2 s1_1 n1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XM1 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1
XC1_1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC1_2 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XMH2 r2 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XR2_1 r2 s2_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR2_2 s2_1 n2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XM2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1
XC2_1 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC2_2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XMH3 r3 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XR3_1 r3 s3_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XR3_2 s3_1 n3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XM3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=6 nf=1
XC3_1 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XC3_2 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
XMS1 n1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMS2 n2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMB1N b1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
XMB1P b1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=1 nf=1
XMB2NA b2 b1 x2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XMB2NB x2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
XMB2PA b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMB2PB b2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMB3N OUT b2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMB3P OUT b2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
.ends
