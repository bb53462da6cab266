case1 op_res: res_xhigh_po 0.35 um value at 25 C and 125 C, ss / resistor low
* Measures the kit's 25 C value of the design resistor (0.35 x 10.5 um), the flat reading
* ngspice 45 gives at 125 C, and the length that reads the kit's stated 125 C value
* R25 * (1 + tc1*100 + tc2*100^2), tc1 = -1.47e-3 - 5e-7*rs, tc2 = 2.7e-6 (models_resistors.spice,
* .model resbody), rs = 1700 ohm/sq at resistor low (parameters_res_low.spice).
* Feeds the resistor length in cells.sp. R = V/I at 0.82 V across, the drop in the ring near
* its equilibrium; r0 at VDD, r1 at the node, substrate at VSS, as in the stage.
.lib sky130_ss_rlow.lib.spice ss_rlow
VTOP top 0 1.62
VBOT bot 0 0.80
VA top a 0
XRA a bot 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10.5
VB top b 0
XRB b bot 0 sky130_fd_pr__res_xhigh_po w=0.35 l=8.0
VC top c 0
XRC c bot 0 sky130_fd_pr__res_xhigh_po w=0.35 l=8.36
.control
set num_threads=1
option temp=25
op
option temp=125
op
* the 25 C op is plot op1, the 125 C op is plot op2
let r25_kohm = 0.82/op1.i(VA)/1e3
let r125_flat_kohm = 0.82/op2.i(VA)/1e3
let r125_l8_kohm = 0.82/op2.i(VB)/1e3
let r125_applied_kohm = 0.82/op2.i(VC)/1e3
let tc1 = -1.47e-3 - 5e-7*1700
let tc2 = 2.7e-6
let factor = 1 + tc1*100 + tc2*100*100
let r125_target_kohm = r25_kohm*factor
* R is linear in length to well under 0.1 % over 8 to 10.5 um (heads and voltco are small)
let l_applied_um = 8.0 + 2.5*(r125_target_kohm - r125_l8_kohm)/(r125_flat_kohm - r125_l8_kohm)
let err_pct = 100*(r125_applied_kohm/r125_target_kohm - 1)
echo "r25_kohm          = $&r25_kohm"
echo "r125_flat_kohm    = $&r125_flat_kohm"
echo "factor            = $&factor"
echo "r125_target_kohm  = $&r125_target_kohm"
echo "l_applied_um      = $&l_applied_um"
echo "r125_applied_kohm = $&r125_applied_kohm   (l = 8.36 um)"
echo "err_pct           = $&err_pct"
.endc
.end
