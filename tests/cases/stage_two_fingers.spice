* a stage as Magic writes it after extraction, with a two-finger nfet whose first finger has its
* drain and source the other way round
.subckt bobtau_cs_stage IN OUT VDD VSS
X0 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.14 ps=1.28 w=1 l=0.5
X1 OUT VDD VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.5
X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.28 ps=2.56 w=1 l=0.5
Cw0 IN OUT 2.2692e-16
Cw1 IN VDD 3.87e-18
Cw2 IN VSS 6.8161e-16
Cw3 OUT VDD 8.176e-17
Cw4 OUT VSS 1.73193e-14
Cw5 VDD VSS 6.3854e-16
.ends bobtau_cs_stage
