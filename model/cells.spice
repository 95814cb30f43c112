* ----------------------------------------------------------------------------
* cells.spice  model subcircuits in place of the biquad's blocks
* ----------------------------------------------------------------------------
* Same names and ports as the transistor cells, so cells/biquad.spice and the
* bench fixture take them unchanged. The .model lines come from the fit of
* the model bench at the corner of the run.

.subckt ddccta yp1 yp2 yn1 yn2 x tp tn op on ib iset vbg vcm settle vdd vss
ncell yp1 yp2 yn1 yn2 x tp tn op on ib iset vcm vdd vss ddccta_model
.ends ddccta

.subckt tune_bank iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3
+ iset1 iset2 iset3 ibias settle vdd vss
ncell iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 ib1 ib2 ib3
+ iset1 iset2 iset3 ibias vdd vss tune_bank_model
.ends tune_bank

.subckt bias_loops ibias vcm vbg vdd vss
ncell ibias vcm vbg vdd vss bias_model
.ends bias_loops
