* ----------------------------------------------------------------------------
* noise_body.sp  LP noise deck after the codes are set
* ----------------------------------------------------------------------------
* BSIM4 gives the source and drain junctions no shot noise, so the junction
* current of each of the six pair wells is read at the operating point, and
* the transimpedance from each well to lp is taken with a 1 A AC current
* injected into it. The post script adds the shot noise of those junctions.
vsig vsig vsrc_dc dc 0 ac 1
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/ddcc_wells.spice
.include ../cells/bias_loops.spice
.include ../cells/biquad.spice

* ------------------------------------------------------------ well injection
iu1a 0 xdut.xu1.wella dc 0 ac 0
iu1b 0 xdut.xu1.wellb dc 0 ac 0
iu2a 0 xdut.xu2.wella dc 0 ac 0
iu2b 0 xdut.xu2.wellb dc 0 ac 0
iu3a 0 xdut.xu3.wella dc 0 ac 0
iu3b 0 xdut.xu3.wellb dc 0 ac 0

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
echo "measured operating point"
op

* ------------------------------------------------------------ junction currents
* At DC the forward source and pseudo-resistor junctions of a well carry what
* its n-well diode leaks, so each well's table holds that diode current at
* the source-to-well bias, the smallest forward bias of the well. The diodes
* sit in the DDCCTA wrapper and the sources are named nets, so the same lines
* read an extracted cell.
foreach cell u1 u2 u3
  foreach well a b
    let current = @d.xdut.x{$cell}.xwells.dw{$well}[id]
    let bias = v(xdut.x{$cell}.xddcc.s) - v(xdut.x{$cell}.well{$well})
    echo "current voltage" > noise_junctions_{$cell}{$well}.txt
    echo "$&current $&bias" >> noise_junctions_{$cell}{$well}.txt
  end
end

* ------------------------------------------------------------ well transimpedance
foreach well u1a u1b u2a u2b u3a u3b
  alter @i{$well}[acmag] = 1
  ac dec 20 10 20k
  let transimpedance = v(lp) - v(vcm)
  wrdata noise_well_{$well}.txt transimpedance
  alter @i{$well}[acmag] = 0
end

* ------------------------------------------------------------ circuit noise
* The KLU solver of this ngspice has no noise analysis, so the last solve
* goes back to the Sparse solver.
option sparse
noise v(lp, vcm) vsig dec 20 10 20k
let vn_circuit = onoise_total
wrdata noise_total.txt vn_circuit

* spectrum for the datasheet's plot, from the analysis's first plot; the
* plots are numbered on from earlier analyses, so it is named by place
setplot previous
wrdata noise_spectrum.txt onoise_spectrum

* ------------------------------------------------------------ band-pass noise
* Circuit noise of bp over the same band, so that the BP range at f0 can be
* stated. The well shot term is taken for lp alone.
noise v(bp, vcm) vsig dec 20 10 20k
let vn_bp_circuit = onoise_total
wrdata noise_bp_total.txt vn_bp_circuit
.endc
.end
