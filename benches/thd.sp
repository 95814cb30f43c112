thd: LP distortion and passband gain
* ----------------------------------------------------------------------------
* thd.sp  150 mVpp at 1 kHz through the sensor, f = 19, q = 16
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
.param vamp  = 75m
vsig vsig vsrc_dc dc 0 sin(0 {vamp} 1k)
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(lp) v(vcm) v(vsig) v(vsrc_dc)
echo "measured operating point"
tran 2u 6m 0 2u
wrdata thd.txt v(lp) v(vcm) v(vsig) v(vsrc_dc)
.endc
.end
