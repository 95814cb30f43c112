ddcc gain from each y input to x at 1 kHz
* ddcc_gain.sp
* ----------------------------------------------------------------
* DDCC tracking error over its four y inputs
* ----------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the pseudo-resistor nodes need more than the default 100 DC iterations
option itl1=1000
op
let level = v(yp1s)
let middle = v(vcm)
let supply = v(vdd)
set level = "$&level"
set middle = "$&middle"
set supply = "$&supply"
set errors = ( )

* Below 0 C gmin, not the pseudo-resistors, sets the well DC of an operating
* point. There each run starts with every input at vcm and settle held,
* which sets every well at vcm, releases settle at 20 us, moves the inputs to
* their DC levels from 30 us to 40 us, as a sensor would after power-up, and
* drives one input with a 20 mV tone; the post takes the tracking error from
* the last two periods. The wells drift by microvolts in that time. The
* switches are not equal when their inputs sit at different levels, so
* settle is never held with the inputs apart. Above 0 C the operating point
* is the device's own, and the error comes from AC.
if $temp < 0
  alter @vsettle[dc] = $supply
  alter @vsettle[pwl] = [ 0 $supply 20u $supply 21u 0 ]
  alter @vsig_yp1[dc] = $middle
  alter @vsig_yp2[dc] = $middle
  alter @vsig_yn1[dc] = $middle
  alter @vsig_yn2[dc] = $middle
end

* Three DC cases: every y at vydc (x stays at vcm), yp1 alone at vydc (x
* follows it) and yn1 alone at vydc (x goes the other way), so x covers
* 0.5 V to 1.1 V on both sides of the class-AB stage. In each, the four
* inputs are measured one at a time with a complex error.

* every y at vydc
if $temp < 0
  alter @vsig_yp1[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yp2[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yn1[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yn2[pwl] = [ 0 $middle 30u $middle 40u $level ]
else
  alter @vsig_yp1[dc] = $level
  alter @vsig_yp2[dc] = $level
  alter @vsig_yn1[dc] = $level
  alter @vsig_yn2[dc] = $level
  op
  let x_dc = v(x)
  echo "case every_y_at_vydc x_dc $&x_dc"
end
foreach input yp1 yp2 yn1 yn2
  if $temp < 0
    alter @vtone_{$input}[sin] = [ 0 20m 1k 0 0 ]
    tran 2u 2.2m
    let x_end = v(x)[length(v(x)) - 1]
    echo "case every_y_at_vydc input $input x_end $&x_end"
    wrdata ddcc_gain_every_y_at_vydc_{$input}.txt v(x) v({$input})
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

* yp1 at vydc
if $temp < 0
  alter @vsig_yp1[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yp2[pwl] = [ 0 $middle 30u $middle 40u $middle ]
  alter @vsig_yn1[pwl] = [ 0 $middle 30u $middle 40u $middle ]
  alter @vsig_yn2[pwl] = [ 0 $middle 30u $middle 40u $middle ]
else
  alter @vsig_yp1[dc] = $level
  alter @vsig_yp2[dc] = $middle
  alter @vsig_yn1[dc] = $middle
  alter @vsig_yn2[dc] = $middle
  op
  let x_dc = v(x)
  echo "case yp1_at_vydc x_dc $&x_dc"
end
foreach input yp1 yp2 yn1 yn2
  if $temp < 0
    alter @vtone_{$input}[sin] = [ 0 20m 1k 0 0 ]
    tran 2u 2.2m
    let x_end = v(x)[length(v(x)) - 1]
    echo "case yp1_at_vydc input $input x_end $&x_end"
    wrdata ddcc_gain_yp1_at_vydc_{$input}.txt v(x) v({$input})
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

* yn1 at vydc
if $temp < 0
  alter @vsig_yp1[pwl] = [ 0 $middle 30u $middle 40u $middle ]
  alter @vsig_yp2[pwl] = [ 0 $middle 30u $middle 40u $middle ]
  alter @vsig_yn1[pwl] = [ 0 $middle 30u $middle 40u $level ]
  alter @vsig_yn2[pwl] = [ 0 $middle 30u $middle 40u $middle ]
else
  alter @vsig_yp1[dc] = $middle
  alter @vsig_yp2[dc] = $middle
  alter @vsig_yn1[dc] = $level
  alter @vsig_yn2[dc] = $middle
  op
  let x_dc = v(x)
  echo "case yn1_at_vydc x_dc $&x_dc"
end
foreach input yp1 yp2 yn1 yn2
  if $temp < 0
    alter @vtone_{$input}[sin] = [ 0 20m 1k 0 0 ]
    tran 2u 2.2m
    let x_end = v(x)[length(v(x)) - 1]
    echo "case yn1_at_vydc input $input x_end $&x_end"
    wrdata ddcc_gain_yn1_at_vydc_{$input}.txt v(x) v({$input})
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
.endc

.include ddcc_fixture.sp
.end
