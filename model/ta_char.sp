* ----------------------------------------------------------------------------
* ta_char.sp  transconductor figures over its bias current
* ----------------------------------------------------------------------------
* Included after the corner header and the cells. Both outputs are held at
* vcm, as the integrating nodes and node r sit in the biquad.
.csparam supply = {vdd}

vdd    vdd  0    {vdd}
vcm    cm   0    {vdd/2}
vd     tp   cm   dc 0 ac 0
vtn    tn   cm   0
vop    op   cm   dc 0 ac 0
von    on   cm   dc 0 ac 0
iset   iset 0    100n
xdut   tp tn op on iset vdd 0 ta

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- large-signal curve
* At the nominal bias only: in weak inversion the curve's shape does not
* move with the current, and each point of the sweep costs a gmin-stepped
* solve.
echo "measured operating point"
dc vd -0.2 0.2 10m
wrdata ta_curve.txt i(vop) i(von)

* ---------------------------------------------------------------- output compliance
* op swept from 50 mV off either rail with the input at +-20 mV, at the
* nominal bias; g over the swing sets the model's output window
let edge = supply / 2 - 0.05
set low = "$&edge"
let step = edge / 15
set step = "$&step"
dc vop -$low $low $step vd -0.02 0.02 0.04
wrdata ta_window.txt i(vop)

* ---------------------------------------------------------------- small signal over the bias
* A figure is printed as soon as it is taken, because a vector lives only in
* the plot of its analysis.
* The phase is taken where a filter biased at that current has its f0
* (10 kHz at 100 nA), so each pole is fitted where it acts.
foreach current 2e-9 5e-9 20e-9 100e-9 340e-9 1.2e-6
  alter iset dc = $current
  echo "measured operating point"

* g at 1 kHz, on against op, phase at f0, input capacitance
  alter @vd[acmag] = 1
  ac lin 1 1k 1k
  let g_ac = real(i(vop))
  let k_on = -real(i(von)) / g_ac
  let probe = 1e4 * $current / 100e-9
  set probe_hz = "$&probe"
  echo "ta $current g $&g_ac"
  echo "ta $current k_on $&k_on"
  echo "ta $current probe $probe_hz"
  ac lin 1 $probe_hz $probe_hz
  let lag_op = -180 / pi * cph(i(vop))
  let lag_on = -180 / pi * cph(-i(von))
  let c_tp = -imag(i(vd)) / (2 * pi * $probe_hz)
  echo "ta $current lag_op $&lag_op"
  echo "ta $current lag_on $&lag_on"
  echo "ta $current c_tp $&c_tp"
  alter @vd[acmag] = 0

* output resistance and capacitance of each output
  alter @vop[acmag] = 1
  ac dec 1 10 100k
  let r_op = -1 / real(i(vop)[0])
  let c_op = -imag(i(vop)[4]) / (2 * pi * 100e3)
  echo "ta $current r_op $&r_op"
  echo "ta $current c_op $&c_op"
  alter @vop[acmag] = 0
  alter @von[acmag] = 1
  ac dec 1 10 100k
  let r_on = -1 / real(i(von)[0])
  let c_on = -imag(i(von)[4]) / (2 * pi * 100e3)
  echo "ta $current r_on $&r_on"
  echo "ta $current c_on $&c_on"
  alter @von[acmag] = 0
end
.endc
.end
