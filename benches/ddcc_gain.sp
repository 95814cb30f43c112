ddcc gain from each y input to x at 1 kHz
* ddcc_gain.sp
* ----------------------------------------------------------------
* DDCC tracking error over its four y inputs
* ----------------------------------------------------------------

.csparam level_v  = {vydc}
.csparam middle_v = {vdd/2}
.csparam supply_v = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The pseudo-resistor nodes need far more than the default 100 DC
* iterations. At ff, -40 C and 1.95 V, 1000 ends in gmin and source stepping
* failures and a transient operating point; 10000 converges.
option itl1=10000
echo "measured operating point"
let level = level_v
let middle = middle_v
let supply = supply_v
set level = "$&level"
set middle = "$&middle"
set supply = "$&supply"
set errors = ( )

* ------------------------------------------------------------ every y at vydc
* Below 0 C gmin, not the pseudo-resistors, sets the well DC of an operating
* point. There each run starts with every input at vcm and settle held,
* which sets every well at vcm, releases settle at 20 us, moves the inputs to
* vydc from 30 us to 40 us, as a sensor would after power-up, and drives one
* input with a 20 mV tone; the post takes the tracking error from the last
* two periods. The wells drift by microvolts in that time. Above 0 C the
* operating point is the device's own, and the error comes from AC.
if $temp < 0
  alter @vsettle[dc] = $supply
  alter @vsettle[pwl] = [ 0 $supply 20u $supply 21u 0 ]
  alter @vsig_yp1[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yp2[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yn1[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yn2[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yp1[dc] = $middle
  alter @vsig_yp2[dc] = $middle
  alter @vsig_yn1[dc] = $middle
  alter @vsig_yn2[dc] = $middle
end
foreach input yp1 yp2 yn1 yn2
  if $temp < 0
    alter @vtone_{$input}[sin] = [ 0 20m 1k 0 0 ]
    tran 2u 2.2m
    wrdata ddcc_gain_{$input}.txt v(x) v({$input})
    alter @vtone_{$input}[sin] = [ 0 0 1k 0 0 ]
  else
    alter @vsig_{$input}[acmag] = 1
    ac lin 1 1k 1k
    let ratio = v(x) / v({$input})
    let plus = mag(ratio - 1)
    let minus = mag(ratio + 1)
    let error = 100 * (plus * (plus lt minus) + minus * (plus ge minus))
    echo "input $input error_pct $&error"
    set errors = ( $errors $&error )
    alter @vsig_{$input}[acmag] = 0
  end
end
if $temp > 0
  compose error_list values $errors
  let err_pct = vecmax(error_list)
  print err_pct
end

* ------------------------------------------------------------ x swing
* A 0.3 V tone on yp1, then on yn1, with every input at vcm, swings x from
* 0.5 V to 1.1 V through both halves of the class-AB stage. A DC level on one
* input alone cannot do it: the pseudo-resistors carry no more than their
* off current, so x would drift to a rail within seconds when warm.
alter @vsig_yp1[pwl] = [ 0 $middle 1 $middle ]
alter @vsig_yp2[pwl] = [ 0 $middle 1 $middle ]
alter @vsig_yn1[pwl] = [ 0 $middle 1 $middle ]
alter @vsig_yn2[pwl] = [ 0 $middle 1 $middle ]
alter @vsig_yp1[dc] = $middle
alter @vsig_yp2[dc] = $middle
alter @vsig_yn1[dc] = $middle
alter @vsig_yn2[dc] = $middle
foreach input yp1 yn1
  alter @vtone_{$input}[sin] = [ 0 0.3 1k 0 0 ]
  tran 2u 2.2m
  let x_low = vecmin(v(x))
  let x_high = vecmax(v(x))
  echo "swing on $input x from $&x_low to $&x_high"
  wrdata ddcc_swing_{$input}.txt v(x) v({$input})
  alter @vtone_{$input}[sin] = [ 0 0 1k 0 0 ]
end
.endc

.include ddcc_fixture.sp
.end
