bank_load: tune_bank iset outputs into three TAs
* bank_load.sp
* ----------------------------------------------------------------
* tune_bank ratio errors with TA iset pins as loads
* ----------------------------------------------------------------

.param vdd = {vdd}
.csparam vddc = {vdd}

* ---------------------------------------------------------------- supply and reference
VDD   vdd   0     {vdd}
VCM   cm    0     {vdd/2}
IREF  vdd   iref  100n

* ---------------------------------------------------------------- ratio pins
VF0 f0 0 0
VF1 f1 0 0
VF2 f2 0 0
VF3 f3 0 0
VF4 f4 0 0
VF5 f5 0 0
VQ0 q0 0 0
VQ1 q1 0 0
VQ2 q2 0 0
VQ3 q3 0 0
VQ4 q4 0 0
VQ5 q5 0 0

* ---------------------------------------------------------------- outputs
* Each iset output feeds the iset pin of its own TA through a 0 V source, so
* the pin sits where the TA's bias diode puts it. The DDCC and bulk outputs
* are held mid-range, as in the nominal part of bank_codes.
VL1  pin1  iset1 0
VL2  pin2  iset2 0
VL3  pin3  iset3 0
VB1  ib1   0 {vdd/2 + 0.1}
VB2  ib2   0 {vdd/2 + 0.1}
VB3  ib3   0 {vdd/2 + 0.1}
VBB  ibias 0 {vdd/2 + 0.1}

XDUT iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3 iset1 iset2 iset3 ibias
+ 0 vdd 0 tune_bank

* ---------------------------------------------------------------- loads
XTA1 cm cm cm cm pin1 vdd 0 ta
XTA2 cm cm cm cm pin2 vdd 0 ta
XTA3 cm cm cm cm pin3 vdd 0 ta

.control
set num_threads=1
let vddv = vddc
let lsb  = 100e-9 / 19

set f_worst   = 0
set q_worst   = 0
set pin_low   = 10
set pin_high  = 0
set codes_run = 0

* ---------------------------------------------------------------- code grid
* The pin voltage falls monotonically with the TA bias current, so the grid
* holds both ends of it (f = 0, q = 0 gives 0.22 nA into TA3 and f = 63,
* q = 63 gives 900 nA) and the nominal codes between.
echo "f  q  v_pin1  v_pin2  v_pin3  iset1_na  iset3_na  e1_pct  e2_pct  e3_pct"
foreach fcode 0 19 63
  foreach qcode 0 16 47 63
    let c  = $fcode
    let fbit0 = (c - 2*floor(c/2)) * vddv
    let fbit1 = (floor(c/2) - 2*floor(c/4)) * vddv
    let fbit2 = (floor(c/4) - 2*floor(c/8)) * vddv
    let fbit3 = (floor(c/8) - 2*floor(c/16)) * vddv
    let fbit4 = (floor(c/16) - 2*floor(c/32)) * vddv
    let fbit5 = floor(c/32) * vddv
    let c  = $qcode
    let qbit0 = (c - 2*floor(c/2)) * vddv
    let qbit1 = (floor(c/2) - 2*floor(c/4)) * vddv
    let qbit2 = (floor(c/4) - 2*floor(c/8)) * vddv
    let qbit3 = (floor(c/8) - 2*floor(c/16)) * vddv
    let qbit4 = (floor(c/16) - 2*floor(c/32)) * vddv
    let qbit5 = floor(c/32) * vddv
    alter VF0 dc = $&fbit0
    alter VF1 dc = $&fbit1
    alter VF2 dc = $&fbit2
    alter VF3 dc = $&fbit3
    alter VF4 dc = $&fbit4
    alter VF5 dc = $&fbit5
    alter VQ0 dc = $&qbit0
    alter VQ1 dc = $&qbit1
    alter VQ2 dc = $&qbit2
    alter VQ3 dc = $&qbit3
    alter VQ4 dc = $&qbit4
    alter VQ5 dc = $&qbit5
    op

    let ideal = ($fcode + 1) * lsb
    let e1 = abs(i(VL1) / ideal - 1) * 100
    let e2 = abs(i(VL2) / ideal - 1) * 100
    let e3 = abs(i(VL3) / (i(VL1) * ($qcode + 1) / 24) - 1) * 100
    if e1 > $f_worst
      set f_worst = "$&e1"
    end
    if e2 > $f_worst
      set f_worst = "$&e2"
    end
    if e3 > $q_worst
      set q_worst = "$&e3"
    end

    let v1 = v(pin1)
    let v2 = v(pin2)
    let v3 = v(pin3)
    foreach pin $&v1 $&v2 $&v3
      if $pin < $pin_low
        set pin_low = "$pin"
      end
      if $pin > $pin_high
        set pin_high = "$pin"
      end
    end

    let i1_na = i(VL1) * 1e9
    let i3_na = i(VL3) * 1e9
    echo "$fcode  $qcode  $&v1  $&v2  $&v3  $&i1_na  $&i3_na  $&e1  $&e2  $&e3"
    let n = $codes_run + 1
    set codes_run = "$&n"
    destroy all
  end
end

let top_margin = vddv - $pin_high
echo "load_codes_run = $codes_run"
echo "load_f_err_pct = $f_worst"
echo "load_q_err_pct = $q_worst"
echo "iset_pin_min_v = $pin_low"
echo "iset_pin_max_v = $pin_high"
echo "iset_pin_top_margin_v = $&top_margin"
.endc
.end
