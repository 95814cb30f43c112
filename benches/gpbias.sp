gpbias: pull-up current against leakage into the pull-up gate
* ----------------------------------------------------------------------------
* gpbias.sp  class-AB stage current against 10 fA into gp
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/biquad.spice

* One amp of AC into each pull-up gate in turn, at 1 mHz, gives the DC
* resistance that a leakage current there sees. 10 fA through it moves gp by
* that many volts and the pull-up current by gm / id of it. The DC solves with
* the current altered took minutes each at -40 C; the small-signal answer is
* exact for shifts of microvolts.
igp1 0 xdut.xu1.xddcc.gp dc 0 ac 0
igp2 0 xdut.xu2.xddcc.gp dc 0 ac 0
igp3 0 xdut.xu3.xddcc.gp dc 0 ac 0

.control
set num_threads=1

echo "warm-up operating point"
op
echo "measured operating point"
op
let ratio1 = @m.xdut.xu1.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xu1.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id]
let ratio2 = @m.xdut.xu2.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xu2.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id]
let ratio3 = @m.xdut.xu3.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xu3.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id]
set ratio1 = "$&ratio1"
set ratio2 = "$&ratio2"
set ratio3 = "$&ratio3"
set shifts = ( )

foreach cell 1 2 3
  alter @igp{$cell}[acmag] = 1
  ac lin 1 1m 1m
  let resistance = mag(v(xdut.xu{$cell}.xddcc.gp))
  let shift = 100 * 10f * resistance * abs($ratio{$cell})
  echo "cell u$cell gp resistance $&resistance ohm, current shift $&shift %"
  set shifts = ( $shifts $&shift )
  alter @igp{$cell}[acmag] = 0
end

compose shift_list values $shifts
let gp_shift_pct = vecmax(shift_list)
print gp_shift_pct
.endc
.end
