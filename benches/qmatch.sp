qmatch: Q at q = 47 under mismatch
* ----------------------------------------------------------------------------
* qmatch.sp  AC of bp at f = 19, q = 47
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 47
vsig vsig vsrc_dc dc 0 ac 1
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1
* Under mismatch the gmin steps need more iterations each. With a limit of
* 100, 17 of the 30 samples fell back to a transient point; with the
* configuration's 1000, one did (sample 3), and it solves with 3000.
option itl1=3000

set wr_singlescale
set wr_vecnames
echo "measured operating point"
ac dec 200 2k 50k
wrdata qmatch.txt v(bp) v(vsig)
.endc
.end
