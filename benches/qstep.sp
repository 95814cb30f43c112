qstep: f0 as Q steps from 0.708 to 2
* ----------------------------------------------------------------------------
* qstep.sp  AC at f = 19 with q = 16 and q = 47
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0 ac 1
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1

* A shunt of 1e-15 S on every node lets the operating point converge when
* warm. Below 0 C it would outweigh the cut-off resistors, so it stays off.
if $temp > 0
  option rshunt=1e15
end
set wr_singlescale
set wr_vecnames
echo "warm-up operating point"
op
echo "measured operating point"
ac dec 100 1k 100k
wrdata qstep_q16.txt v(lp) v(vsig)
alterparam qcode = 47
reset
echo "warm-up operating point"
op
echo "measured operating point"
ac dec 100 1k 100k
wrdata qstep_q47.txt v(lp) v(vsig)
.endc
.end
