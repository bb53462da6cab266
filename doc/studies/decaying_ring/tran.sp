case1 tran: the six rings of the study, ss / R low / 125 C / 1.62 V
* Measures what the plan's tran bench measures (architecture.md 6; rows freq_corners, start,
* idd_active) on three rings and two output buffers, one run each, in one launch:
*   a_mid, a_low  ring A, loop gain per stage 1.95 at its equilibrium (the case: just below the
*                 gain three stages need), buffer "mid" (threshold 0.948 V) or "low" (0.795 V);
*   b_mid, b_low  ring B, gain 2.30, the control that sustains;
*   c_mid, c_low  ring C, gain 1.92, whose small-signal decay is the case's 9 % per cycle (lin.sp).
* The question: does OUT stop before the stop time, and would figures taken only over the periods
* that occur still pass? Start state (0, 1, 0): .ic holds n1 = 0, n2 = VDD, n3 = 0 during the
* initial op (the EN-low state of architecture.md 3.1) and releases them at t = 0, where the
* bench's EN rises. Stop 1300 ns = 300 ns plus five periods at 5 MHz; 0.1 ns step and step limit
* (13008 points). analyse.py reads runs/tran_RUN/wave.txt for edges, periods, swing and current.
.lib sky130_ss_rlow.lib.spice ss_rlow
.include cells.sp
.param vdd=1.62 cload=50f l_n=1.71 wp=1.26 lp=0.15
.temp 125
VDD vdd 0 {vdd}
* the buffer has its own source so that ring and buffer currents read apart
VBUF vbuf 0 {vdd}
X1 n3 n1 vdd 0 case1_stage l_n={l_n}
X2 n1 n2 vdd 0 case1_stage l_n={l_n}
X3 n2 n3 vdd 0 case1_stage l_n={l_n}
XB n3 out vbuf 0 case1_buf wp={wp} lp={lp}
CL out 0 {cload}
.ic v(n1)=0 v(n2)=1.62 v(n3)=0
.control
set num_threads=1
* one run for each (ring, buffer): the nfet's L of the ring, the first pfet of the buffer. The
* tables and the counter live in the const plot, which every run's new plot can read.
setplot const
compose runs_l_n values 1.71 1.71 1.34 1.34 1.75 1.75
compose runs_wp  values 1.26 0.84 1.26 0.84 1.26 0.84
compose runs_lp  values 0.15 0.25 0.15 0.25 0.15 0.25
let k = 0
foreach run a_mid a_low b_mid b_low c_mid c_low
  let l_n_now = const.runs_l_n[const.k]
  let wp_now = const.runs_wp[const.k]
  let lp_now = const.runs_lp[const.k]
  alterparam l_n = $&l_n_now
  alterparam wp = $&wp_now
  alterparam lp = $&lp_now
  reset
  shell mkdir -p runs/tran_$run
  tran 0.1n 1300n 0 0.1n
  let idd_ring = -i(VDD)
  let idd_buf = -i(VBUF)
  let idd = idd_ring + idd_buf
  meas tran idd_run avg idd from=0 to=1300n
  meas tran idd_last100 avg idd from=1200n to=1300n
  let idd_run_ua = idd_run*1e6
  let idd_last100_ua = idd_last100*1e6
  echo "$run: l_n = $&l_n_now um, first pfet $&wp_now / $&lp_now um"
  echo "$run: idd_run_ua     = $&idd_run_ua   (mean over 0 to 1300 ns, ring and buffer)"
  echo "$run: idd_last100_ua = $&idd_last100_ua   (mean over 1200 to 1300 ns)"
  wrdata runs/tran_$run/wave.txt v(n1) v(n2) v(n3) v(out) idd_ring idd_buf
  let const.k = const.k + 1
end
.endc
.end
