* A three-stage ring as Magic writes an extracted netlist, with wiring capacitors only, for tests/test_wiring.py.
.subckt bobtau_ring VDD VSS EN OUT
X0 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=6
X1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=6
X2 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=6
Cw0 n1 VSS 5e-15
Cw1 n1 n2 2e-15
Cw2 n2 VSS 4.5e-15
Cw3 n2 EN 0.5e-15
Cw4 n3 VSS 6.7e-15
Cw5 n1 VSS 0.5e-15
.ends bobtau_ring
