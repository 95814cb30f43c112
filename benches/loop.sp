loop: return ratio of every feedback loop in place
* ----------------------------------------------------------------------------
* loop.sp  Tian probes in the x, FVF, vcm and vbg loops
* ----------------------------------------------------------------------------
* The two wrappers ddccta and bias_loops are given here with a probe at each
* tie that they make, so every loop is opened with its real loads while the
* biquad wiring is the product's own. Each probe points from the driving node
* to the sense port. The x probe turned the other way round failed to
* converge in about half of the solves.
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0 ac 0
.include fixture.sp
.include ../cells/ddcc_wells.spice
.include ../cells/biquad.spice

* Node a is held to vss, so the filter's own two-integrator loop through U1
* (hp, TA1, a, TA2, lp, U1) stays out of the return ratios. Note that a hold
* to vcm would send TA1's output current into the vcm buffer. lp is held too:
* with a held, TA2 no longer sets lp, and lp left on C2 and TA2's output
* resistance put a resonance near 1 Hz into U1's x loop through U1's input
* capacitors. At the x crossing C2 already holds lp.
chold    xdut.a 0 1
chold_lp lp     0 1

* ------------------------------------------------------------ probed wrappers
.subckt ddccta yp1 yp2 yn1 yn2 x tp tn op on ib iset vbg vcm settle vdd vss
xddcc     yp1 yp2 yn1 yn2 x xs d1 d1s wella wellb ib vbg vcm settle vdd vss ddcc
xwells    wella wellb vdd vss ddcc_wells
vprobe_x  x   xs  dc 0 ac 0
iprobe_x  0   x   dc 0 ac 0
vprobe_d1 d1  d1s dc 0 ac 0
iprobe_d1 0   d1  dc 0 ac 0
xta       tp tn op on iset vdd vss ta
.ends ddccta

.subckt bias_loops ibias vcm vbg vdd vss
xbulk      ibias vcm vcms vbg vbgs vdd vss bulk_bias
vprobe_vcm vcm   vcms dc 0 ac 0
iprobe_vcm 0     vcm  dc 0 ac 0
vprobe_vbg vbg   vbgs dc 0 ac 0
iprobe_vbg 0     vbg  dc 0 ac 0
.ends bias_loops

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
echo "measured operating point"

* ------------------------------------------------------------ DDCC loops
* Each probe holds its driving node 1 V above the sense port in the voltage run.
* The sweeps start at 10 Hz, above the pole and zero of the wells, which
* lie near 1 mHz when cold and lift the phase there by about 50 deg.
foreach cell u1 u2 u3
  foreach node x d1
    alter @v.xdut.x{$cell}.vprobe_{$node}[acmag] = 1
    ac dec 40 10 100meg
    let load = v(xdut.x{$cell}.{$node}s)
    let driver = load + 1
    wrdata loop_{$node}_{$cell}_v.txt driver load
    alter @v.xdut.x{$cell}.vprobe_{$node}[acmag] = 0
    alter @i.xdut.x{$cell}.iprobe_{$node}[acmag] = 1
    ac dec 40 10 100meg
    let into_load = i(v.xdut.x{$cell}.vprobe_{$node})
    wrdata loop_{$node}_{$cell}_i.txt into_load
    alter @i.xdut.x{$cell}.iprobe_{$node}[acmag] = 0
  end
end

* ------------------------------------------------------------ bias loops
* The holds on a and lp come off here, because with a held lp integrates
* every move of vcm at low frequency, and the supply current that this draws
* returns to the buffer through vdd and the half-supply divider. Both
* amplifiers have their dominant pole below 1 Hz, so these sweeps start at
* 1 mHz.
alter chold = 1f
alter chold_lp = 1f
foreach node vcm vbg
  alter @v.xdut.xbias.vprobe_{$node}[acmag] = 1
  ac dec 40 1m 100meg
  let load = v(xdut.xbias.{$node}s)
  let driver = load + 1
  wrdata loop_{$node}_v.txt driver load
  alter @v.xdut.xbias.vprobe_{$node}[acmag] = 0
  alter @i.xdut.xbias.iprobe_{$node}[acmag] = 1
  ac dec 40 1m 100meg
  let into_load = i(v.xdut.xbias.vprobe_{$node})
  wrdata loop_{$node}_i.txt into_load
  alter @i.xdut.xbias.iprobe_{$node}[acmag] = 0
end
.endc
.end
