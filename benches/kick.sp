kick: decay of a current kick into each DDCC in place
* ----------------------------------------------------------------------------
* kick.sp  ring-down of the FVF and x loops of U1, U2 and U3
* ----------------------------------------------------------------------------
* A 20 pA, 5 ns pulse goes into d1 and x of every cell at 0.5 us. A stable
* cell rings down within a few hundred ns, so the late window holds almost
* nothing; a cell that oscillates keeps its swing there.
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

ikd1 0 xdut.xu1.d1       dc 0 pulse(0 20p 0.5u 1n 1n 5n 10)
ikd2 0 xdut.xu2.d1       dc 0 pulse(0 20p 0.5u 1n 1n 5n 10)
ikd3 0 xdut.xu3.d1       dc 0 pulse(0 20p 0.5u 1n 1n 5n 10)
ikx1 0 hp                dc 0 pulse(0 20p 0.5u 1n 1n 5n 10)
ikx2 0 notch             dc 0 pulse(0 20p 0.5u 1n 1n 5n 10)
ikx3 0 bp                dc 0 pulse(0 20p 0.5u 1n 1n 5n 10)

.control
set num_threads=1

save v(xdut.xu1.xddcc.s) v(xdut.xu2.xddcc.s) v(xdut.xu3.xddcc.s) v(hp) v(notch) v(bp)
echo "measured operating point"
tran 0.2n 2u 0 0.2n
let ratios = vector(6)
let index = 0
foreach node xdut.xu1.xddcc.s xdut.xu2.xddcc.s xdut.xu3.xddcc.s hp notch bp
  meas tran early pp v($node) from=0.52u to=0.72u
  meas tran late pp v($node) from=1.8u to=2u
  let ratios[index] = late / early
  let index = index + 1
end
let kick_ratio = vecmax(ratios)
print kick_ratio
.endc
.end
