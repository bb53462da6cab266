ring_near_critical at tt, res typ, cap typ, 27 C, 1.8 V: equilibrium, poles, small kick, full kick
* written by decks.py from tests/cases/ring_near_critical.yaml; do not edit
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option temp=27
* At the default reltol the .op can land 0.16 uV away from the equilibrium that the transient
* holds (ring_slow at tt), far more than the kick.
.option reltol=1e-5

* res_xhigh_po lengths set by kit.correct_resistors for this temperature and corner
.subckt ring_core VDD VSS n1 n2 n3
XM1 n1 n3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3.9 nf=1
XR1 VDD n1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.4485352
XC1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XM2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3.9 nf=1
XR2 VDD n2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.4485352
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XM3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3.9 nf=1
XR3 VDD n3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10.4485352
XC3 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends ring_core

VDD vdd 0 1.8
X1 vdd 0 n1 n2 n3 ring_core
.param ic1=0 ic2=1.8 ic3=0 fine1=0 fine2=0 fine3=0
.ic v(n1)={ic1+fine1} v(n2)={ic2+fine2} v(n3)={ic3+fine3}

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* equilibrium
op
let idd_a = -i(vdd)
let v_n1 = v(n1)
let r1 = (1.8 - v(n1))/@m.x1.xm1.msky130_fd_pr__nfet_01v8[id]
let gain1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]*r1/(1 + @m.x1.xm1.msky130_fd_pr__nfet_01v8[gds]*r1)
let v_n2 = v(n2)
let r2 = (1.8 - v(n2))/@m.x1.xm2.msky130_fd_pr__nfet_01v8[id]
let gain2 = @m.x1.xm2.msky130_fd_pr__nfet_01v8[gm]*r2/(1 + @m.x1.xm2.msky130_fd_pr__nfet_01v8[gds]*r2)
let v_n3 = v(n3)
let r3 = (1.8 - v(n3))/@m.x1.xm3.msky130_fd_pr__nfet_01v8[id]
let gain3 = @m.x1.xm3.msky130_fd_pr__nfet_01v8[gm]*r3/(1 + @m.x1.xm3.msky130_fd_pr__nfet_01v8[gds]*r3)
let held1 = v(n1) + 1e-08
let coarse1 = floor(held1*1e5)*1e-5
let fine1 = held1 - coarse1
let held2 = v(n2)
let coarse2 = floor(held2*1e5)*1e-5
let fine2 = held2 - coarse2
let held3 = v(n3)
let coarse3 = floor(held3*1e5)*1e-5
let fine3 = held3 - coarse3
print v_n1 v_n2 v_n3 idd_a gain1 gain2 gain3 > op.txt

* poles of the ring linearised there
pz n1 0 n1 0 cur pol
print all > poles.txt

* full kick from (0, VDD, 0), 60 expected periods
tran 0.3995n 4794n 0 0.3995n
let idd = -i(vdd)
wrdata full.txt v(n1) v(n2) v(n3) idd

* small kick, 10 nV on n1, 40.3 expected start-up periods
setplot op1
alterparam ic1 = $&coarse1
alterparam fine1 = $&fine1
alterparam ic2 = $&coarse2
alterparam fine2 = $&fine2
alterparam ic3 = $&coarse3
alterparam fine3 = $&fine3
reset
tran 0.361n 2909.66n 0 0.361n
wrdata small.txt v(n1) v(n2) v(n3)
.endc
.end
