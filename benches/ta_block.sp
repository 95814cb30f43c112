ta block bench
* ta_block.sp
* ----------------------------------------------------------------
* transconductor figures with both outputs held at vcm
* ----------------------------------------------------------------

.param iset  = 100n
.param vpeak = 0.1

* ---------------------------------------------------------------- circuit
vdd    vdd  0    {vdd}
vcm    cm   0    {vdd/2}
vshift cmi  cm   0
vd     tp   cmi  dc 0 ac 1 sin(0 {vpeak} 1k)
vtn    tn   cmi  0
vop    op   cm   dc 0 ac 0
von    on   cm   dc 0 ac 0
iset   iset 0    {iset}
xdut   tp tn op on iset vdd 0 ta

.control
set num_threads=1

* ---------------------------------------------------------------- THD at vpeak, 1 kHz
* Two whole periods after one settling period. The harmonics are projections
* onto sines and cosines over that window, and the input amplitude is
* projected the same way, so no number is copied from the netlist.
tran 1u 3m 1m
linearize v(tp) v(cmi) i(vop) i(von)
let npts = length(time) - 1
let t    = time[0,npts-1]
let w    = 2*pi*1e3
let u    = v(tp)[0,npts-1] - v(cmi)[0,npts-1]
let vin1 = sqrt((2*mean(u*sin(w*t)))^2 + (2*mean(u*cos(w*t)))^2)
let x    = i(vop)[0,npts-1]
let a1 = 2*mean(x*sin(w*t))
let b1 = 2*mean(x*cos(w*t))
let a2 = 2*mean(x*sin(2*w*t))
let b2 = 2*mean(x*cos(2*w*t))
let a3 = 2*mean(x*sin(3*w*t))
let b3 = 2*mean(x*cos(3*w*t))
let a4 = 2*mean(x*sin(4*w*t))
let b4 = 2*mean(x*cos(4*w*t))
let a5 = 2*mean(x*sin(5*w*t))
let b5 = 2*mean(x*cos(5*w*t))
let thd_pct = 100*sqrt(a2^2+b2^2+a3^2+b3^2+a4^2+b4^2+a5^2+b5^2)/sqrt(a1^2+b1^2)
let y  = i(von)[0,npts-1]
let c1 = 2*mean(y*sin(w*t))
let d1 = 2*mean(y*cos(w*t))
let c2 = 2*mean(y*sin(2*w*t))
let d2 = 2*mean(y*cos(2*w*t))
let c3 = 2*mean(y*sin(3*w*t))
let d3 = 2*mean(y*cos(3*w*t))
let thd_on_pct = 100*sqrt(c2^2+d2^2+c3^2+d3^2)/sqrt(c1^2+d1^2)
let vin_mv   = 1e3*vin1
let g_tran_us = 1e6*sqrt(a1^2+b1^2)/vin1
echo "vin_mv = $&vin_mv"
echo "thd_pct = $&thd_pct"
echo "thd_on_pct = $&thd_on_pct"
echo "g_tran_us = $&g_tran_us"

* ---------------------------------------------------------------- idle current and offsets
* The sine is set to zero here, so this is the quiescent state.
alter @vd[sin] = [ 0 0 1k ]
tran 2u 400u
meas tran idd_avg avg i(vdd) from=200u to=400u
meas tran ioff_op avg i(vop) from=200u to=400u
meas tran ioff_on avg i(von) from=200u to=400u
meas tran viset avg v(iset) from=200u to=400u
let idd_ua     = -idd_avg*1e6
let ioff_op_na = ioff_op*1e9
let ioff_on_na = ioff_on*1e9
echo "idd_ua = $&idd_ua"
echo "ioff_op_na = $&ioff_op_na"
echo "ioff_on_na = $&ioff_on_na"
let v_iset = viset
echo "v_iset = $&v_iset"
set quiet_op = "$&ioff_op"
set quiet_on = "$&ioff_on"

* ---------------------------------------------------------------- transconductance
dc vd -0.15 0.15 1m
let gop = deriv(i(vop))
let gon = deriv(i(von))
meas dc g0 find gop at=0
meas dc gon0 find gon at=0
meas dc iop_pos find i(vop) at=0.1
meas dc iop_neg find i(vop) at=-0.1
let isetv        = @iset[dc]
let g_us         = g0*1e6
let g_per_iset   = g0/isetv
let k_on         = -gon0/g0
let g100_dev_pct = 100*((iop_pos-iop_neg)/0.2/g0 - 1)
echo "g_us = $&g_us"
echo "g_per_iset = $&g_per_iset"
echo "k_on = $&k_on"
echo "g100_dev_pct = $&g100_dev_pct"
set g_mid = "$&g0"

* ---------------------------------------------------------------- gain and phase, input capacitance
ac dec 20 10 10meg
let gmag = mag(i(vop))
let gph  = 180/pi*cph(i(vop))
let onph = 180/pi*cph(-i(von))
let ctp  = -imag(i(vd))/(2*pi*frequency)
meas ac glow find gmag at=100
meas ac ph_op find gph at=10k
meas ac ph_on find onph at=10k
meas ac f3db when gmag=glow/sqrt(2) fall=1
meas ac ctp1k find ctp at=1k
let f3db_khz = f3db/1e3
let c_tp_ff  = ctp1k*1e15
let g_ph10k_deg  = ph_op
let on_ph10k_deg = ph_on
echo "g_ph10k_deg = $&g_ph10k_deg"
echo "on_ph10k_deg = $&on_ph10k_deg"
echo "f3db_khz = $&f3db_khz"
echo "c_tp_ff = $&c_tp_ff"

* ---------------------------------------------------------------- output resistance and capacitance
alter @vd[acmag] = 0
alter @vop[acmag] = 1
ac dec 20 10 10meg
let gyop = -real(i(vop))
let byop = -imag(i(vop))
meas ac gout_op find gyop at=10
meas ac bop find byop at=100k
let rout_gohm = 1e-9/gout_op
let c_op_ff   = bop/(2*pi*100e3)*1e15
echo "rout_gohm = $&rout_gohm"
echo "c_op_ff = $&c_op_ff"
alter @vop[acmag] = 0
alter @von[acmag] = 1
ac dec 20 10 10meg
let gyon = -real(i(von))
let byon = -imag(i(von))
meas ac gout_on find gyon at=10
meas ac bon find byon at=100k
let rout_on_gohm = 1e-9/gout_on
let c_on_ff      = bon/(2*pi*100e3)*1e15
echo "rout_on_gohm = $&rout_on_gohm"
echo "c_on_ff = $&c_on_ff"

* ---------------------------------------------------------------- output compliance, vcm +- 0.3 V
* Largest change of each output current from its quiescent value.
dc vop -0.3 0.3 10m
meas dc iop_lo find i(vop) at=-0.3
meas dc iop_hi find i(vop) at=0.3
let op_swing_na = 1e9*max(abs(iop_lo-$quiet_op), abs(iop_hi-$quiet_op))
echo "op_swing_na = $&op_swing_na"
dc von -0.3 0.3 10m
meas dc ion_lo find i(von) at=-0.3
meas dc ion_hi find i(von) at=0.3
let on_swing_na = 1e9*max(abs(ion_lo-$quiet_on), abs(ion_hi-$quiet_on))
echo "on_swing_na = $&on_swing_na"

* g with op held at either end of its range
alter vop dc = -0.3
dc vd -0.02 0.02 1m
let gx = deriv(i(vop))
meas dc gop_lo find gx at=0
let dev_lo = abs(gop_lo/$g_mid - 1)
set dev_lo = "$&dev_lo"
alter vop dc = 0.3
dc vd -0.02 0.02 1m
let gx = deriv(i(vop))
meas dc gop_hi find gx at=0
alter vop dc = 0
let g_out_dev_pct = 100*max($dev_lo, abs(gop_hi/$g_mid - 1))
echo "g_out_dev_pct = $&g_out_dev_pct"

* g with both inputs moved 0.15 V off vcm
alter vshift dc = -0.15
dc vd -0.02 0.02 1m
let gx = deriv(i(vop))
meas dc gcm_lo find gx at=0
let dev_lo = abs(gcm_lo/$g_mid - 1)
set dev_lo = "$&dev_lo"
alter vshift dc = 0.15
dc vd -0.02 0.02 1m
let gx = deriv(i(vop))
meas dc gcm_hi find gx at=0
let g_cm_dev_pct = 100*max($dev_lo, abs(gcm_hi/$g_mid - 1))
echo "g_cm_dev_pct = $&g_cm_dev_pct"
.endc
.end
