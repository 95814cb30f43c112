gpbias: pull-up current against leakage into the pull-up gate
* ----------------------------------------------------------------------------
* gpbias.sp  class-AB stage current against 10 fA into gp
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

* One amp of AC into every pull-up gate at 1 mHz gives the DC resistance
* that a leakage current there sees; the cells couple far too weakly to
* disturb each other's figure. 10 fA through it moves gp by that many volts.
* No MOS changes its current by more than the factor exp(dV / U_T), so the
* figure takes U_T as its bound on n U_T and reads only nets, which an
* extracted cell keeps. DC solves with the current altered took minutes each
* at -40 C, and the small-signal answer is exact for shifts of microvolts.
igp1 0 xdut.xu1.xddcc.gp dc 0 ac 1
igp2 0 xdut.xu2.xddcc.gp dc 0 ac 1
igp3 0 xdut.xu3.xddcc.gp dc 0 ac 1

.control
set num_threads=1

echo "measured operating point"
ac lin 1 1m 1m
let thermal = 8.617333e-5 * ($temp + 273.15)
let resistance = vector(3)
let resistance[0] = mag(v(xdut.xu1.xddcc.gp))
let resistance[1] = mag(v(xdut.xu2.xddcc.gp))
let resistance[2] = mag(v(xdut.xu3.xddcc.gp))
let gp_ohm = vecmax(resistance)
let gp_shift_pct = 100 * (exp(10e-15 * gp_ohm / thermal) - 1)
print gp_ohm gp_shift_pct
.endc
.end
