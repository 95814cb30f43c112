bpthd: BP distortion at f0
* ----------------------------------------------------------------------------
* bpthd.sp  150 mVpp at 10 kHz through the sensor, q = 16 and q = 47
* ----------------------------------------------------------------------------
* At f0 the TA inputs carry Q times the input, so the TA range shows here and
* not in the 1 kHz LP test.
.param fcode = 19
.param qcode = 16
.param vamp  = 75m
vsig vsig vsrc_dc dc 0 sin(0 {vamp} 10k)
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(bp) v(vcm) v(vsig) v(vsrc_dc)
echo "measured operating point"
tran 0.2u 1.2m 0 0.2u
wrdata bpthd_q16.txt v(bp) v(vcm) v(vsig) v(vsrc_dc)
alterparam qcode = 47
reset
echo "measured operating point"
tran 0.2u 2m 0 0.2u
wrdata bpthd_q47.txt v(bp) v(vcm) v(vsig) v(vsrc_dc)
.endc
.end
