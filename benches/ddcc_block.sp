ddcc block figures: current, loop, bandwidth, offset, wells, RMOS, noise
* ddcc_block.sp
* ----------------------------------------------------------------
* DDCC loop, bias and noise characterisation
* ----------------------------------------------------------------

.control
set num_threads=1

* the pseudo-resistor nodes need more than the default 100 DC iterations
option itl1=1000

* ---------------------------------------------------------------- operating point
op
let vcm_dc = v(vcm)
set vcm_value = "$&vcm_dc"
let x_offset_mv  = 1000*(v(x) - v(vcm))
let s_v          = v(xdut.s)
let wella_v      = v(wella)
let wellb_v      = v(wellb)
let d1_v         = v(d1)
let d2_v         = v(xdut.d2)
let gp_v         = v(xdut.gp)
let vbg_v        = v(vbg)
let vsw_fwd_a_v  = v(xdut.s) - v(wella)
let vsw_fwd_b_v  = v(xdut.s) - v(wellb)
let vsw_fwd_v    = (vsw_fwd_a_v + vsw_fwd_b_v + abs(vsw_fwd_a_v - vsw_fwd_b_v))/2
print x_offset_mv s_v wella_v wellb_v d1_v d2_v gp_v vbg_v
print vsw_fwd_a_v vsw_fwd_b_v vsw_fwd_v

* ---------------------------------------------------------------- loop gain
* xloop has its x feedback into well B cancelled above 1 mHz by yn1, so
* x over yn2 is the return ratio of the loop.
ac dec 20 10 100meg
let loop = -v(xl)/v(ynl2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity_hz when loop_db=0
meas ac loop_phase_deg find loop_deg at=f_unity_hz
meas ac loop_1khz_db find loop_db at=1k
let pm_deg = 180 + loop_phase_deg
print pm_deg

* follower bandwidth from yp1 of xdut
let follow_db = db(v(x)/v(yp1))
meas ac follow_peak_db max follow_db
meas ac f3db_hz when follow_db=-3 fall=1
let bw_mhz = f3db_hz/1e6
print bw_mhz

* ---------------------------------------------------------------- RMOS
* yp1 branch in place, from the real part of its admittance at 1 uHz
ac lin 1 1u 1u
let rmos_ohm = 1/real(-i(vsig_yp1)/(v(yp1) - v(wella)))
let rmos_gohm = rmos_ohm/1e9
print rmos_gohm

* ---------------------------------------------------------------- noise
noise v(x) vsig_yp1 dec 20 10 20k
let vn_in_uvrms  = 1e6*inoise_total
let vn_out_uvrms = 1e6*onoise_total
print vn_in_uvrms vn_out_uvrms

* ---------------------------------------------------------------- output swing
* 0.6 Vpp at 1 kHz on yp1 takes x over 0.5 V to 1.1 V at vdd = 1.6 V
alter @vsig_yp1[sin] = [ $vcm_value 0.3 1k ]
tran 1u 3m
meas tran x_min_v  min v(x)   from=2m to=3m
meas tran x_max_v  max v(x)   from=2m to=3m
meas tran yp1_min  min v(yp1) from=2m to=3m
meas tran yp1_max  max v(yp1) from=2m to=3m
let swing_gain = (x_max_v - x_min_v)/(yp1_max - yp1_min)
print swing_gain
alter @vsig_yp1[sin] = [ $vcm_value 0 1k ]

* ---------------------------------------------------------------- idle current
tran 0.1u 40u
meas tran isupply avg i(vsupply) from=20u to=40u
let iq_ua = -1e6*isupply
print iq_ua
.endc

* ---------------------------------------------------------------- supplies and bias
vsupply  vdd  0   {vdd}
vsupl    vddl 0   {vdd}
vmid     vcm  0   {vdd/2}
ibias    ib   0   1u
ibiasl   ibl  0   1u

* vbg from a replica pair device at 1 uA with source and well at vcm
xrep1 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep2 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep3 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
xrep4 vbg vbg vcm vcm sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
irep     vbg  0   1u

* ---------------------------------------------------------------- follower under test
vsig_yp1 yp1s 0   dc {vdd/2} ac 1 sin({vdd/2} 0 1k)
rsrc_yp1 yp1s yp1 10k
xdut yp1 vcm vcm vcm x x d1 d1 wella wellb ib vbg vcm 0 vdd 0 ddcc
dwa 0 wella sky130_fd_pr__model__parasitic__diode_ps2nw area=160 pj=60 off
dwb 0 wellb sky130_fd_pr__model__parasitic__diode_ps2nw area=160 pj=60 off
xcload x   0   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcnext vcm x   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ---------------------------------------------------------------- loop break
vsig_yn2 ynl2 0   dc {vdd/2} ac 1
xloop vcm vcm ynl1 ynl2 xl xl d1l d1l wellal wellbl ibl vbg vcm 0 vddl 0 ddcc
dwal 0 wellal sky130_fd_pr__model__parasitic__diode_ps2nw area=160 pj=60 off
dwbl 0 wellbl sky130_fd_pr__model__parasitic__diode_ps2nw area=160 pj=60 off
xcloadl xl  0  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcnextl vcm xl sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
ebuffer xbuf  0  xl 0 1
rslow   xbuf xslow 1
cslow   xslow 0  1000
ecancel ynl1 vcm xslow xl 1

.end
