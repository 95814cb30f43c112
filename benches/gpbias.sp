gpbias: pull-up current against leakage into the pull-up gate
* ----------------------------------------------------------------------------
* gpbias.sp  class-AB stage current with 10 fA into or out of gp
* ----------------------------------------------------------------------------
.param fcode = 19
.param qcode = 16
vsig vsig vsrc_dc dc 0
.include fixture.sp
.include ../cells/ddccta.spice
.include ../cells/biquad.spice

* leakage stand-ins, one a pull-up gate
igp1 0 xdut.xu1.xddcc.gp dc 0
igp2 0 xdut.xu2.xddcc.gp dc 0
igp3 0 xdut.xu3.xddcc.gp dc 0

.control
set num_threads=1

echo "warm-up operating point"
op
echo "measured operating point"
op
let base1 = @m.xdut.xu1.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id]
let base2 = @m.xdut.xu2.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id]
let base3 = @m.xdut.xu3.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id]
set base1 = "$&base1"
set base2 = "$&base2"
set base3 = "$&base3"
set shifts = ( )

foreach level 10f -10f
  alter @igp1[dc] = $level
  alter @igp2[dc] = $level
  alter @igp3[dc] = $level
  op
  let shift1 = 100 * abs(@m.xdut.xu1.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id] / $base1 - 1)
  let shift2 = 100 * abs(@m.xdut.xu2.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id] / $base2 - 1)
  let shift3 = 100 * abs(@m.xdut.xu3.xddcc.xm9a.msky130_fd_pr__pfet_01v8_lvt[id] / $base3 - 1)
  echo "gp current $level shifts $&shift1 $&shift2 $&shift3 %"
  set shifts = ( $shifts $&shift1 $&shift2 $&shift3 )
end

compose shift_list values $shifts
let gp_shift_pct = vecmax(shift_list)
print gp_shift_pct
.endc
.end
