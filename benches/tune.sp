tune: f0 at the lowest and highest f0 codes
* ----------------------------------------------------------------------------
* tune.sp  AC at f = 0 and f = 63, q = 16
* ----------------------------------------------------------------------------
.param fcode = 0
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
ac dec 60 20 1meg
wrdata tune_low.txt v(lp) v(vsig)
alterparam fcode = 63
reset
echo "measured operating point"
ac dec 60 100 2meg
wrdata tune_high.txt v(lp) v(vsig)
.endc
.end
