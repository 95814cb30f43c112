* ----------------------------------------------------------------------------
* biquad.spice  tunable gm-C biquad, LP BP HP notch outputs
* ----------------------------------------------------------------------------
.subckt biquad vin lp bp hp notch vcm iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 settle vdd vss

* ------------------------------------------------------------ summers and integrators
* The unused TA outputs (on of U1, op of U3) go to vss, where their current
* loads no signal node; the mirror feeding each has no path back into its TA.
*   yp1 yp2 yn1 yn2 x     tp tn  op on    ib  iset  vbg vcm
xu1 vin r   lp  vcm hp    hp vcm a  vss   ib1 iset1 vbg vcm settle vdd vss ddccta
xu2 vin r   vcm vcm notch a  vcm lp r     ib2 iset2 vbg vcm settle vdd vss ddccta
xu3 a   vcm vcm vcm bp    r  vcm vss r     ib3 iset3 vbg vcm settle vdd vss ddccta

* ------------------------------------------------------------ integrating capacitors
* Four repeated 2.5 pF units each, bottom plate on vss, so that C1 and C2 match
* and the plate's substrate capacitance loads no signal node.
xc1a a  vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc1b a  vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc1c a  vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc1d a  vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc2a lp vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc2b lp vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc2c lp vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36
xc2d lp vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* ------------------------------------------------------------ bias
xbank iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3 iset1 iset2 iset3 ibias settle vdd vss tune_bank
xbias ibias vcm vbg vdd vss bias_loops

* ------------------------------------------------------------ wire estimates
* Routes between the three cells and across the capacitor arrays.
cw_a     a     vss 40f
cw_lp    lp    vss 40f
cw_r     r     vss 20f
cw_hp    hp    vss 20f
cw_bp    bp    vss 20f
cw_notch notch vss 20f
cw_vcm   vcm   vss 60f
cw_vbg   vbg   vss 30f
.ends biquad
