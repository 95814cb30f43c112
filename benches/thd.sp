thd: LP distortion and passband gain
* ----------------------------------------------------------------------------
* thd.sp  150 mVpp at 1 kHz through the sensor, f = 19, q = 16
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0 sin(0 75m 1k)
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
save v(lp) v(vcm) v(vsig) v(vsrc_dc)
echo "warm-up operating point"
op
echo "measured operating point"
tran 2u 6m 0 2u
wrdata thd.txt v(lp) v(vcm) v(vsig) v(vsrc_dc)
.endc
.end
