lowcode: filter nodes at the lowest codes
* ----------------------------------------------------------------------------
* lowcode.sp  operating point at f = 0, q = 0
* ----------------------------------------------------------------------------
* At the lowest codes every TA runs on one unit leg (5 nA, and 0.2 nA for the
* Q path), so any offset current rails a node first here.
.param fcode = 0
.param qcode = 0
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

.control
set num_threads=1

echo "measured operating point"
op
let offsets = vector(6)
let offsets[0] = abs(v(xdut.a) - v(vcm))
let offsets[1] = abs(v(lp) - v(vcm))
let offsets[2] = abs(v(xdut.r) - v(vcm))
let offsets[3] = abs(v(hp) - v(vcm))
let offsets[4] = abs(v(bp) - v(vcm))
let offsets[5] = abs(v(notch) - v(vcm))
let node_offset_mv = 1e3 * vecmax(offsets)
print node_offset_mv
.endc
.end
