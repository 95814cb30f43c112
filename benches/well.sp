well: pair wells and sources of the three DDCCs at the operating point
* ----------------------------------------------------------------------------
* well.sp  source-to-well bias and well DC error, f = 19, q = 16
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
echo "measured operating point"
op

* source above well is forward bias
let fwd_u1a = v(xdut.xu1.xddcc.s) - v(xdut.xu1.wella)
let fwd_u1b = v(xdut.xu1.xddcc.s) - v(xdut.xu1.wellb)
let fwd_u2a = v(xdut.xu2.xddcc.s) - v(xdut.xu2.wella)
let fwd_u2b = v(xdut.xu2.xddcc.s) - v(xdut.xu2.wellb)
let fwd_u3a = v(xdut.xu3.xddcc.s) - v(xdut.xu3.wella)
let fwd_u3b = v(xdut.xu3.xddcc.s) - v(xdut.xu3.wellb)

* well DC minus the mean of its three inputs
let err_u1a = v(xdut.xu1.wella) - (v(vin) + v(xdut.r) + v(vcm)) / 3
let err_u1b = v(xdut.xu1.wellb) - (v(lp) + v(vcm) + v(hp)) / 3
let err_u2a = v(xdut.xu2.wella) - (v(vin) + v(xdut.r) + v(vcm)) / 3
let err_u2b = v(xdut.xu2.wellb) - (v(vcm) + v(vcm) + v(notch)) / 3
let err_u3a = v(xdut.xu3.wella) - (v(xdut.a) + v(vcm) + v(vcm)) / 3
let err_u3b = v(xdut.xu3.wellb) - (v(vcm) + v(vcm) + v(bp)) / 3

wrdata well.txt fwd_u1a fwd_u1b fwd_u2a fwd_u2b fwd_u3a fwd_u3b err_u1a err_u1b err_u2a err_u2b err_u3a err_u3b
.endc
.end
