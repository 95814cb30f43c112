qhigh: Q at the highest f0 code
* ----------------------------------------------------------------------------
* qhigh.sp  AC of bp at f = 63, q = 47
* ----------------------------------------------------------------------------
* The follower poles weigh most against f0 here (1/Q grows by f0 / f_u).
.param fcode = 63
.param qcode = 47
vsig vsig vsrc_dc dc 0 ac 1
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
ac dec 200 5k 200k
wrdata qmatch.txt v(bp) v(vsig)
.endc
.end
