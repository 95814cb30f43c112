resp: biquad responses at the nominal codes
* ----------------------------------------------------------------------------
* resp.sp  AC of every output at f = 19, q = 16
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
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
ac dec 60 100 10meg
wrdata resp.txt v(lp) v(bp) v(hp) v(notch) v(vsig)
.endc
.end
