qstep: f0 as Q steps from 0.708 to 2
* ----------------------------------------------------------------------------
* qstep.sp  AC at f = 19 with q = 16 and q = 47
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
ac dec 100 1k 100k
wrdata qstep_q16.txt v(lp) v(vsig)
alterparam qcode = 47
reset
echo "measured operating point"
ac dec 100 1k 100k
wrdata qstep_q47.txt v(lp) v(vsig)
.endc
.end
