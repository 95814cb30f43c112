ddcc gain from each y input to x at 1 kHz
* ddcc_gain.sp
* ----------------------------------------------------------------
* DDCC tracking error over its four y inputs
* ----------------------------------------------------------------

.control
set num_threads=1

* the pseudo-resistor nodes need more than the default 100 DC iterations
option itl1=1000
op
let level = v(yp1s)
let middle = v(vcm)
set level = "$&level"
set middle = "$&middle"
set errors = ( )

* Three DC cases: every y at vydc (x stays at vcm), yp1 alone at vydc (x
* follows it) and yn1 alone at vydc (x goes the other way), so x covers
* 0.5 V to 1.1 V on both sides of the class-AB stage. In each, the four
* inputs are measured one at a time with a complex error.

* every y at vydc
alter @vsig_yp1[dc] = $level
alter @vsig_yp2[dc] = $level
alter @vsig_yn1[dc] = $level
alter @vsig_yn2[dc] = $level
op
let x_dc = v(x)
echo "case every_y_at_vydc x_dc $&x_dc"
foreach input yp1 yp2 yn1 yn2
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

* yp1 at vydc
alter @vsig_yp1[dc] = $level
alter @vsig_yp2[dc] = $middle
alter @vsig_yn1[dc] = $middle
alter @vsig_yn2[dc] = $middle
op
let x_dc = v(x)
echo "case yp1_at_vydc x_dc $&x_dc"
foreach input yp1 yp2 yn1 yn2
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

* yn1 at vydc
alter @vsig_yp1[dc] = $middle
alter @vsig_yp2[dc] = $middle
alter @vsig_yn1[dc] = $level
alter @vsig_yn2[dc] = $middle
op
let x_dc = v(x)
echo "case yn1_at_vydc x_dc $&x_dc"
foreach input yp1 yp2 yn1 yn2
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

compose error_list values $errors
let err_pct = vecmax(error_list)
print err_pct
.endc

.include ddcc_fixture.sp
.end
