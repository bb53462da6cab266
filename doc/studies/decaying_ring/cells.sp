* cells.sp: the case-1 ring cells (stage and output buffer), SKY130 kit devices only.
* One device per line, kit name and sizes in um. Ports in the order of bobtau_cs_stage
* (architecture.md 3.3): IN OUT VDD VSS.

* case1_stage: one resistor-loaded common-source stage (architecture.md 3.1).
* l_n sets the loop gain per stage; W stays 1 um as in the plan's first estimate.
* The load is res_xhigh_po 0.35 x 10.5 um in the design. ngspice 45 drops the kit's body
* temperature coefficient, so this 125 C study draws it 8.36 um long instead: at 125 C that
* length reads the kit's 25 C value of the 10.5 um resistor times (1 + tc1*100 + tc2*100^2),
* tc1 = -1.47e-3 - 5e-7*rs with rs = 1700 ohm/sq at resistor low (op_res.sp finds and checks it).
.subckt case1_stage IN OUT VDD VSS l_n=1.71
XM OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l={l_n}
XR VDD OUT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8.36
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends case1_stage

* case1_buf: two-inverter output buffer from the ring node. The first inverter is narrow and
* small (0.61 um2 of gate, about 5 fF on a 250 fF node, so the buffer barely unbalances the
* ring), with its nfet 1 um long for little crowbar current on the slow RC edge. The first pfet,
* wp x lp, sets its threshold at ss/125 C/1.62 V (op_gain.sp):
*   "mid", wp = 1.26, lp = 0.15 (the default): 0.948 V, near the mid-swing of the live ring's
*   node (0.56 to 1.32 V, gain-2.3 control), the buffer a designer aiming at 50 % duty would draw;
*   "low", wp = 0.84, lp = 0.25: 0.795 V, the lower bracket, about 0.2 V below the rings'
*   equilibria (0.99 to 1.04 V), with the same gate area.
* The second inverter drives cload.
.subckt case1_buf IN OUT VDD VSS wp=1.26 lp=0.15
XP1 B IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp}
XN1 B IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XP2 OUT B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends case1_buf
