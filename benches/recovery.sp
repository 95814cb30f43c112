recovery: cold power-up with the settle pin held, then released
* ----------------------------------------------------------------------------
* recovery.sp  100 us supply ramp from the fixture's node guesses, f = 19, q = 16
* ----------------------------------------------------------------------------
* settle is held for 1 ms after the ramp and released at 1.1 ms. The filter
* nodes are judged over the two periods of the 1 kHz input that start 10 ms
* after the release. The supply current and vcm over the same window show
* where the bias came to rest after the ramp.
* With uic ngspice starts every node that the fixture names in a .nodeset
* at that value, so the run does not start from discharged capacitors.
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0 sin(0 75m 1k)
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice
.param supply_start   = 0
.param supply_ramp    = 100u
.param settle_level   = 1
.param settle_release = 1.1m

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
save v(lp) v(bp) v(hp) v(notch) v(xdut.a) v(xdut.r) v(vcm) v(vsig) v(vsrc_dc) v(settle) v(vdd_source) i(vsupply)
tran 5u 13.2m 0 5u uic
wrdata recovery.txt v(lp) v(bp) v(hp) v(notch) v(xdut.a) v(xdut.r) v(vcm) v(vsig) v(vsrc_dc) v(settle) v(vdd_source) i(vsupply)
.endc
.end
