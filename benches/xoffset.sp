xoffset: DDCC x offset with every input at mid-supply
* ----------------------------------------------------------------------------
* xoffset.sp  x less vcm of one DDCC, for the mismatch run
* ----------------------------------------------------------------------------
.param vydc = {vdd / 2}

.control
set num_threads=1
option itl1=1000
op
let x_offset_mv = 1e3 * (v(x) - v(vcm))
print x_offset_mv
.endc

.include ddcc_fixture.sp
.end
