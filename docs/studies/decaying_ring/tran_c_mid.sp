case1 tran_c_mid: ring C (gain 1.92) with case1_buf_mid, ss / R low / 125 C / 1.62 V
* Measures what the plan's tran bench measures (architecture.md 6; rows freq_corners, start,
* idd_active) on a ring of loop gain per stage 1.92, whose measured small-signal decay is the
* case's 9 % per cycle (lin.sp); output buffer case1_buf_mid (threshold 0.948 V, near the live
* ring's mid-swing). The question: does OUT stop before the stop time, and would figures taken
* only over the periods that occur still pass? Start state (0, 1, 0): .ic holds n1 = 0, n2 = VDD,
* n3 = 0 during the initial op (the EN-low state of architecture.md 3.1) and releases them at t =
* 0, where the bench's EN rises. Stop 1300 ns = 300 ns plus five periods at 5 MHz; fixed 0.1 ns
* step and step limit (13008 points). analyse.py reads runs/tran_c_mid/wave.txt for edges,
* periods, swing and current.
.lib sky130_ss_rlow.lib.spice ss_rlow
.include cells.sp
.param vdd=1.62 cload=50f
.temp 125
VDD vdd 0 {vdd}
* the buffer has its own source so that ring and buffer currents read apart
VBUF vbuf 0 {vdd}
X1 n3 n1 vdd 0 case1_stage l_n=1.75
X2 n1 n2 vdd 0 case1_stage l_n=1.75
X3 n2 n3 vdd 0 case1_stage l_n=1.75
XB n3 out vbuf 0 case1_buf_mid
CL out 0 {cload}
.ic v(n1)=0 v(n2)=1.62 v(n3)=0
.control
set num_threads=1
shell mkdir -p runs/tran_c_mid
tran 0.1n 1300n 0 0.1n
let idd_ring = -i(VDD)
let idd_buf = -i(VBUF)
let idd = idd_ring + idd_buf
meas tran idd_run_a avg idd from=0 to=1300n
meas tran idd_last100_a avg idd from=1200n to=1300n
let idd_run_ua = idd_run_a*1e6
let idd_last100_ua = idd_last100_a*1e6
echo "idd_run_ua     = $&idd_run_ua   (mean over 0 to 1300 ns, ring and buffer)"
echo "idd_last100_ua = $&idd_last100_ua   (mean over 1200 to 1300 ns)"
wrdata runs/tran_c_mid/wave.txt v(n1) v(n2) v(n3) v(out) idd_ring idd_buf
.endc
.end
