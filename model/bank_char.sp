* ----------------------------------------------------------------------------
* bank_char.sp  tune bank leg weights
* ----------------------------------------------------------------------------
* Included after the corner header and the cells. The iset pins sit where a
* TA diode holds them at the nominal codes and the DDCC pins where the ib
* diode does, so each leg works at its own drain voltage.
.csparam supply = {vdd}

VDD   vdd   0     {vdd}
IREF  vdd   iref  100n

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

VI1  iset1 0 {vdd - 0.78}
VI2  iset2 0 {vdd - 0.78}
VI3  iset3 0 {vdd - 0.77}
VB1  ib1   0 {vdd - 0.58}
VB2  ib2   0 {vdd - 0.58}
VB3  ib3   0 {vdd - 0.58}
VBB  ibias 0 {vdd - 0.63}

XDUT iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3 iset1 iset2 iset3 ibias
+ 0 vdd 0 tune_bank

.control
set num_threads=1
let high = supply
set high = "$&high"

* ---------------------------------------------------------------- f0 legs, q = 16
alter VQ4 dc = $high
echo "measured operating point"
op
let i1 = -i(VI1)
let i2 = -i(VI2)
let ib = -i(VB1)
let ibias = -i(VBB)
echo "bank f_on $&i1"
echo "bank iset2_f0 $&i2"
echo "bank ib $&ib"
echo "bank ibias $&ibias"
foreach bit 0 1 2 3 4 5
  alter VF{$bit} dc = $high
  op
  let i1 = -i(VI1)
  echo "bank f_leg$bit $&i1"
  alter VF{$bit} dc = 0
end

* ---------------------------------------------------------------- Q legs, f = 19
alter VF0 dc = $high
alter VF1 dc = $high
alter VF4 dc = $high
alter VQ4 dc = 0
op
let i1 = -i(VI1)
let i2 = -i(VI2)
let i3 = -i(VI3)
echo "bank iset1_f19 $&i1"
echo "bank iset2_f19 $&i2"
echo "bank q_on $&i3"
foreach bit 0 1 2 3 4 5
  alter VQ{$bit} dc = $high
  op
  let i1 = -i(VI1)
  let i3 = -i(VI3)
  echo "bank q_leg$bit $&i3 $&i1"
  alter VQ{$bit} dc = 0
end
.endc
.end
