v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bobtau_cs_stage at its operating point with IN at 0.9 V, tt, 27 C, 1.8 V} -300 -200 0 0 0.4 0.4 {}
C {bobtau_cs_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=p1 lab=VDD}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -100 0 0 0 {name=p2 lab=IN}
C {lab_pin.sym} 100 0 0 1 {name=p3 lab=OUT}
C {vsource.sym} -300 0 0 0 {name=VDD value=1.8}
C {lab_pin.sym} -300 -30 0 0 {name=p4 lab=VDD}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -200 0 0 0 {name=VIN value=0.9}
C {lab_pin.sym} -200 -30 0 0 {name=p5 lab=IN}
C {gnd.sym} -200 30 0 0 {name=l3 lab=GND}
C {sky130_fd_pr/corner.sym} -300 150 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 0 150 0 0 {name=s1 only_toplevel=false value="
.option temp=27
.control
op
print v(OUT) i(VDD)
.endc
"}
