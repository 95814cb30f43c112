bias_block: bulk_bias levels, impedance, replica and supply current
* bias_block.sp
* ----------------------------------------------------------------
* bulk_bias vcm, vbg, impedance and supply current
* ----------------------------------------------------------------

.param vdd = {vdd}
.csparam vddc = {vdd}

* ---------------------------------------------------------------- supply and bias
VDD   vdd   0     {vdd}
IBIAS ibias 0     0.42u

XDUT  ibias vcm vcm vbg vbg vdd 0 bulk_bias

* ---------------------------------------------------------------- loads
* Nine CB inputs on vcm (4.5 pF) and six pair gates on vbg (about 5 pF,
* estimated from the gate area).
XCL   vcm   0     sky130_fd_pr__cap_mim_m3_1 w=47.43 l=47.43
CGBG  vbg   0     5p
* Current steps at 250 us into vcm and vbg show how each loop settles.
IAC   0     vcm   dc 0 ac 1 pulse(0 20n 250u 1u 1u 1 2)
IVB   0     vbg   dc 0 pulse(0 2n 250u 1u 1u 1 2)

* ---------------------------------------------------------------- replica check
* Four 5/5 fingers, as in one DDCC pair device, with source and well on a
* copy of vcm and gate on vbg. The first set has its drain on a copy of the
* replica drain, the second holds it at 0.4 V.
ECM   cmcopy 0 vcm 0 1
EDR   drcopy 0 xdut.dr 0 1
VPS   cmcopy ps 0
XMK1  drcopy vbg ps ps sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMK2  drcopy vbg ps ps sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMK3  drcopy vbg ps ps sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMK4  drcopy vbg ps ps sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935

VPD   pd     0 0.4
VPS2  cmcopy ps2 0
XMK5  pd vbg ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMK6  pd vbg ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMK7  pd vbg ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMK8  pd vbg ps2 ps2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=0.725 as=1.0875 pd=5.29 ps=7.935

.control
set num_threads=1
let vddv = vddc

* ---------------------------------------------------------------- levels
op
let vcm_v        = v(vcm)
let vbg_v        = v(vbg)
let vcm_err_mv   = (v(vcm) - vddv / 2) * 1000
let pair_ua      = i(VPS) * 1e6
let pair_err_pct = (i(VPS) / 1e-6 - 1) * 100
let pair_d04_ua  = i(VPS2) * 1e6
let vdr_v        = v(xdut.dr)
let vibias_v     = v(ibias)
print vcm_v vbg_v vcm_err_mv pair_ua pair_err_pct pair_d04_ua vdr_v vibias_v
destroy all

* ---------------------------------------------------------------- impedance
ac dec 10 10 10meg
meas ac zout_ohm find vm(vcm) at=1k
meas ac zout_peak_ohm max vm(vcm)
let zout_kohm      = zout_ohm / 1000
let zout_peak_kohm = zout_peak_ohm / 1000
print zout_kohm zout_peak_kohm
destroy all

* ---------------------------------------------------------------- noise
* KLU has no noise analysis in this ngspice
option sparse
noise v(vcm) IAC dec 20 10 20k
setplot noise2
let vcm_noise_uvrms = onoise_total * 1e6
print vcm_noise_uvrms
destroy all

* ---------------------------------------------------------------- idle supply and step
tran 0.1u 400u
meas tran supply_a avg i(VDD) from=100u to=240u
let isupply_ua = -supply_a * 1e6
print isupply_ua

meas tran vcm_before find v(vcm) at=249u
meas tran vcm_after  find v(vcm) at=399u
meas tran vcm_top    max  v(vcm) from=250u to=400u
let vcm_half = (vcm_top + vcm_after) / 2
meas tran vcm_fall   when v(vcm)=$&vcm_half fall=1 from=250u
meas tran vcm_low    min  v(vcm) from=$&vcm_fall to=400u
meas tran vbg_before find v(vbg) at=249u
meas tran vbg_after  find v(vbg) at=399u
meas tran vbg_top    max  v(vbg) from=250u to=400u
let vbg_half = (vbg_top + vbg_after) / 2
meas tran vbg_fall   when v(vbg)=$&vbg_half fall=1 from=250u
meas tran vbg_low    min  v(vbg) from=$&vbg_fall to=400u
let vcm_ring_pct = (vcm_after - vcm_low) / (vcm_top - vcm_after) * 100
let vbg_ring_pct = (vbg_after - vbg_low) / (vbg_top - vbg_after) * 100
print vcm_ring_pct vbg_ring_pct
.endc
.end
