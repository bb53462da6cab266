case1 lin: small-signal decay or growth per cycle of the three rings about their equilibrium
* Measures the linear envelope rate that the case reasons with ((-1 + A e^(+-j pi/3))/RC predicts
* 0.911 per cycle at A = 1.95): each ring starts 10 mV off its equilibrium (op_gain.sp), so it
* stays in its linear range; analyse.py reads n3's peak-to-peak per period. Not a row; it explains
* the tran decks. ss / R low / 125 C / 1.62 V; the three rings are independent circuits.
.lib sky130_ss_rlow.lib.spice ss_rlow
.include cells.sp
.param vdd=1.62 cload=50f
.temp 125
VDD vdd 0 {vdd}
XA1 a3 a1 vdd 0 case1_stage l_n=1.71
XA2 a1 a2 vdd 0 case1_stage l_n=1.71
XA3 a2 a3 vdd 0 case1_stage l_n=1.71
XBA a3 outa vdd 0 case1_buf
CLA outa 0 {cload}
XB1 b3 b1 vdd 0 case1_stage l_n=1.34
XB2 b1 b2 vdd 0 case1_stage l_n=1.34
XB3 b2 b3 vdd 0 case1_stage l_n=1.34
XBB b3 outb vdd 0 case1_buf
CLB outb 0 {cload}
XC1 c3 c1 vdd 0 case1_stage l_n=1.75
XC2 c1 c2 vdd 0 case1_stage l_n=1.75
XC3 c2 c3 vdd 0 case1_stage l_n=1.75
XBC c3 outc vdd 0 case1_buf
CLC outc 0 {cload}
* n1 held 10 mV above V* during the initial op, released at t = 0
.ic v(a1)=1.0435 v(b1)=1.0045 v(c1)=1.0474
.control
set num_threads=1
shell mkdir -p runs/lin
* 1300 ns, 0.1 ns step and step limit (13008 points), as the tran decks
tran 0.1n 1300n 0 0.1n
wrdata runs/lin/wave.txt v(a3) v(b3) v(c3)
.endc
.end
