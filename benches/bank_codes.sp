bank_codes: tune_bank currents over every f0 and Q code
* bank_codes.sp
* ----------------------------------------------------------------
* tune_bank ratio errors over all f0 and Q codes
* ----------------------------------------------------------------

.param vdd = {vdd}
.csparam vddc = {vdd}

* ---------------------------------------------------------------- supply and reference
VDD   vdd   0     {vdd}
VBANK vdd   vbank 0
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
* Every output pin is held by a source that the control loop sets to each end
* of the pin range (0.45 V and vdd - 0.25 V). The TA iset pins stay inside
* this range at every code, which the bank_load rows check.
VI1  iset1 0 0.45
VI2  iset2 0 0.45
VI3  iset3 0 0.45
VB1  ib1   0 0.45
VB2  ib2   0 0.45
VB3  ib3   0 0.45
VBB  ibias 0 0.45

XDUT iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3 iset1 iset2 iset3 ibias
+ 0 vbank 0 tune_bank

.control
set num_threads=1
let vddv = vddc
set vhigh = "$&vddv"
let vtop = vddv - 0.25
set ptop = "$&vtop"

set f_worst = 0
set q_worst = 0
set f_count = 0
set q_count = 0

foreach pin 0.45 $ptop
  alter VI1 dc = $pin
  alter VI2 dc = $pin
  alter VI3 dc = $pin
  alter VB1 dc = $pin
  alter VB2 dc = $pin
  alter VB3 dc = $pin
  alter VBB dc = $pin

* f0 sweep with q = 16; I_LSB is iref over the 19 reference units of the bank
  alter VQ0 dc = 0
  alter VQ1 dc = 0
  alter VQ2 dc = 0
  alter VQ3 dc = 0
  alter VQ4 dc = $vhigh
  alter VQ5 dc = 0
  set code = 0
  repeat 64
    let c = $code
    let b0 = (c - 2*floor(c/2)) * vddv
    let b1 = (floor(c/2) - 2*floor(c/4)) * vddv
    let b2 = (floor(c/4) - 2*floor(c/8)) * vddv
    let b3 = (floor(c/8) - 2*floor(c/16)) * vddv
    let b4 = (floor(c/16) - 2*floor(c/32)) * vddv
    let b5 = floor(c/32) * vddv
    alter VF0 dc = $&b0
    alter VF1 dc = $&b1
    alter VF2 dc = $&b2
    alter VF3 dc = $&b3
    alter VF4 dc = $&b4
    alter VF5 dc = $&b5
    op
    let ideal = ($code + 1) * 100e-9 / 19
    let e1 = abs(-i(VI1) / ideal - 1) * 100
    let e2 = abs(-i(VI2) / ideal - 1) * 100
    if e1 > $f_worst
      set f_worst = "$&e1"
    end
    if e2 > $f_worst
      set f_worst = "$&e2"
    end
    let n = $f_count + 1
    set f_count = "$&n"
    destroy all
    let next = $code + 1
    set code = "$&next"
  end

* Q sweep with f = 19
  alter VF0 dc = $vhigh
  alter VF1 dc = $vhigh
  alter VF2 dc = 0
  alter VF3 dc = 0
  alter VF4 dc = $vhigh
  alter VF5 dc = 0
  set code = 0
  repeat 64
    let c = $code
    let b0 = (c - 2*floor(c/2)) * vddv
    let b1 = (floor(c/2) - 2*floor(c/4)) * vddv
    let b2 = (floor(c/4) - 2*floor(c/8)) * vddv
    let b3 = (floor(c/8) - 2*floor(c/16)) * vddv
    let b4 = (floor(c/16) - 2*floor(c/32)) * vddv
    let b5 = floor(c/32) * vddv
    alter VQ0 dc = $&b0
    alter VQ1 dc = $&b1
    alter VQ2 dc = $&b2
    alter VQ3 dc = $&b3
    alter VQ4 dc = $&b4
    alter VQ5 dc = $&b5
    op
    let e3 = abs(i(VI3) / (i(VI1) * ($code + 1) / 24) - 1) * 100
    if e3 > $q_worst
      set q_worst = "$&e3"
    end
    let n = $q_count + 1
    set q_count = "$&n"
    destroy all
    let next = $code + 1
    set code = "$&next"
  end
end

echo "f_codes_run = $f_count"
echo "q_codes_run = $q_count"
echo "f_ratio_err_pct = $f_worst"
echo "q_ratio_err_pct = $q_worst"

* ---------------------------------------------------------------- nominal codes
* Pins at the middle of their range from here on.
let vmid = vddv / 2 + 0.1
alter VI1 dc = $&vmid
alter VI2 dc = $&vmid
alter VI3 dc = $&vmid
alter VB1 dc = $&vmid
alter VB2 dc = $&vmid
alter VB3 dc = $&vmid
alter VBB dc = $&vmid

* f = 19, q = 16
alter VQ0 dc = 0
alter VQ1 dc = 0
alter VQ2 dc = 0
alter VQ3 dc = 0
alter VQ4 dc = $vhigh
alter VQ5 dc = 0
alter VF0 dc = $vhigh
alter VF1 dc = $vhigh
alter VF2 dc = 0
alter VF3 dc = 0
alter VF4 dc = $vhigh
alter VF5 dc = 0
op
let iset1_na = -i(VI1) * 1e9
let iset2_na = -i(VI2) * 1e9
let iset3_na = -i(VI3) * 1e9
let ib1_ua   = -i(VB1) * 1e6
let ib2_ua   = -i(VB2) * 1e6
let ib3_ua   = -i(VB3) * 1e6
let ibias_ua = -i(VBB) * 1e6
let viref_v  = v(iref)
let iref_headroom_v = vddv - v(iref)
print iset1_na iset2_na iset3_na ib1_ua ib2_ua ib3_ua ibias_ua viref_v iref_headroom_v
destroy all

* f = 19, q = 47, the mismatch point
alter VQ0 dc = $vhigh
alter VQ1 dc = $vhigh
alter VQ2 dc = $vhigh
alter VQ3 dc = $vhigh
alter VQ4 dc = 0
alter VQ5 dc = $vhigh
op
let q47_err_pct   = (i(VI3) / (2 * i(VI1)) - 1) * 100
let iset2_err_pct = (i(VI2) / i(VI1) - 1) * 100
print q47_err_pct iset2_err_pct
destroy all

* ---------------------------------------------------------------- idle supply
* Bank branches only, f = 19, q = 16. The reference and the outputs are fed
* by their own sources.
alter VQ0 dc = 0
alter VQ1 dc = 0
alter VQ2 dc = 0
alter VQ3 dc = 0
alter VQ4 dc = $vhigh
alter VQ5 dc = 0
tran 1u 200u
meas tran bank_supply avg i(VBANK) from=100u to=200u
let ibank_ua = bank_supply * 1e6
print ibank_ua
.endc
.end
