case1 op_gain: loop gain per stage at the ring's DC equilibrium, ss / R low / 125 C / 1.62 V
* Measures, for each design, the equilibrium the ring rests at when it does not oscillate
* (all three nodes equal; a .op without .ic finds it) and the small-signal gain per stage there:
* gain = gm * (R || 1/gds), R = (VDD - V*)/Id the load's value at that point. Three stages need 2.
* Also the switching thresholds of the two output buffers (input at which the first inverter's
* output crosses VDD/2). Feeds the sizes in the tran decks (rows freq_corners, start, idd_active).
.lib sky130_ss_rlow.lib.spice ss_rlow
.include cells.sp
.param vdd=1.62 cload=50f
.temp 125
VDD vdd 0 {vdd}
* design A: gain 1.95 (the case's ring, just below 2)
XA1 a3 a1 vdd 0 case1_stage l_n=1.71
XA2 a1 a2 vdd 0 case1_stage l_n=1.71
XA3 a2 a3 vdd 0 case1_stage l_n=1.71
XBA a3 outa vdd 0 case1_buf
CLA outa 0 {cload}
* design B: gain 2.3 (control, sustains)
XB1 b3 b1 vdd 0 case1_stage l_n=1.34
XB2 b1 b2 vdd 0 case1_stage l_n=1.34
XB3 b2 b3 vdd 0 case1_stage l_n=1.34
XBB b3 outb vdd 0 case1_buf
CLB outb 0 {cload}
* design C: gain 1.92, sized so that its measured small-signal decay is the case's 9 % per cycle
XC1 c3 c1 vdd 0 case1_stage l_n=1.75
XC2 c1 c2 vdd 0 case1_stage l_n=1.75
XC3 c2 c3 vdd 0 case1_stage l_n=1.75
XBC c3 outc vdd 0 case1_buf
CLC outc 0 {cload}
* the two buffers on their own, for their thresholds
VIN in 0 0.9
XTM in tm vdd 0 case1_buf wp=1.26 lp=0.15
XTL in tl vdd 0 case1_buf wp=0.84 lp=0.25
.control
set num_threads=1
op
foreach d a b c
  let vstar = v($d{1})
  let vn2 = v($d{2})
  let vn3 = v($d{3})
  let gm = @m.x$d{1}.xm.msky130_fd_pr__nfet_01v8[gm]
  let gds = @m.x$d{1}.xm.msky130_fd_pr__nfet_01v8[gds]
  let id = @m.x$d{1}.xm.msky130_fd_pr__nfet_01v8[id]
  let r = (1.62 - vstar)/id
  let gain = gm*r/(1 + gds*r)
  let gm_us = gm*1e6
  let gds_us = gds*1e6
  let id_ua = id*1e6
  let r_kohm = r/1e3
  echo "design $d: vstar_v = $&vstar  (n1)  $&vn2  (n2)  $&vn3  (n3)"
  echo "design $d: gm_us = $&gm_us  gds_us = $&gds_us  id_ua = $&id_ua  r_kohm = $&r_kohm  gain = $&gain"
end
dc VIN 0.5 1.3 0.5m
meas dc vth_buf_mid_v when v(xtm.b)=0.81
meas dc vth_buf_low_v when v(xtl.b)=0.81
.endc
.end
