power: supply power of the idle filter
* ----------------------------------------------------------------------------
* power.sp  mean supply current over an idle transient, f = 19
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1

save i(vsupply) v(vdd_source)
echo "measured operating point"
tran 10u 2m 0 10u
meas tran supply_current avg i(vsupply) from=1m to=2m
let p_uw = -1e6 * v(vdd_source)[0] * supply_current
print p_uw
.endc
.end
