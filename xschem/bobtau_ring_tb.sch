v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bobtau_ring from EN rising at 20 ns, OUT loaded by 50 fF, tt, 27 C, 1.8 V} -300 -200 0 0 0.4 0.4 {}
C {bobtau_ring.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=p1 lab=VDD}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {lab_pin.sym} -100 0 0 0 {name=p2 lab=EN}
C {lab_pin.sym} 100 0 0 1 {name=p3 lab=OUT}
C {vsource.sym} -300 0 0 0 {name=VDD value=1.8}
C {lab_pin.sym} -300 -30 0 0 {name=p4 lab=VDD}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -200 0 0 0 {name=VEN value="pwl(0 0 20n 0 21n 1.8)"}
C {lab_pin.sym} -200 -30 0 0 {name=p5 lab=EN}
C {gnd.sym} -200 30 0 0 {name=l3 lab=GND}
C {capa.sym} 200 30 0 0 {name=C1 value=50f m=1}
C {lab_pin.sym} 200 0 0 0 {name=p6 lab=OUT}
C {gnd.sym} 200 60 0 0 {name=l4 lab=GND}
C {sky130_fd_pr/corner.sym} -300 150 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 0 150 0 0 {name=s1 only_toplevel=false value="
.option temp=27
.tran 0.1n 1300n 0 0.1n
.control
run
meas tran t5 when v(OUT)=0.9 rise=5
meas tran t20 when v(OUT)=0.9 rise=20
let freq_mhz = 15 / (t20 - t5) / 1e6
print freq_mhz
.endc
"}
