* ----------------------------------------------------------------------------
* fixture_circuit.sp  supply, sensor, reference, codes, filter and loads
* ----------------------------------------------------------------------------
.func bit(code, k) = floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))

* ------------------------------------------------------------ power-up
* A bench that starts from a supply ramp sets these after its include, the
* later .param being the one that counts. The defaults hold every source
* steady from time zero.
.param supply_start   = 1
.param supply_ramp    = 1n
.param settle_level   = 0
.param settle_release = 1

* ------------------------------------------------------------ supply
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd * supply_start} {supply_ramp} {vdd})
rsupply vdd_source vdd 1

* ------------------------------------------------------------ reference
* 100 nA from vdd into iref, so it counts in the supply power
iref vdd iref 100n

* ------------------------------------------------------------ sensor
* Thevenin source at half supply, 10 kOhm series, 20 pF shunt to ground
vsrc_dc vsrc_dc 0 dc {vdd / 2} pwl(0 {vdd / 2 * supply_start} {supply_ramp} {vdd / 2})
rsensor vsig    vin 10k
csensor vin     0   20p

* ------------------------------------------------------------ code pins
vf0 f0_drive 0 {vdd * bit(fcode, 0)}
vf1 f1_drive 0 {vdd * bit(fcode, 1)}
vf2 f2_drive 0 {vdd * bit(fcode, 2)}
vf3 f3_drive 0 {vdd * bit(fcode, 3)}
vf4 f4_drive 0 {vdd * bit(fcode, 4)}
vf5 f5_drive 0 {vdd * bit(fcode, 5)}
vq0 q0_drive 0 {vdd * bit(qcode, 0)}
vq1 q1_drive 0 {vdd * bit(qcode, 1)}
vq2 q2_drive 0 {vdd * bit(qcode, 2)}
vq3 q3_drive 0 {vdd * bit(qcode, 3)}
vq4 q4_drive 0 {vdd * bit(qcode, 4)}
vq5 q5_drive 0 {vdd * bit(qcode, 5)}
rf0 f0_drive f0 1k
rf1 f1_drive f1 1k
rf2 f2_drive f2 1k
rf3 f3_drive f3 1k
rf4 f4_drive f4 1k
rf5 f5_drive f5 1k
rq0 q0_drive q0 1k
rq1 q1_drive q1 1k
rq2 q2_drive q2 1k
rq3 q3_drive q3 1k
rq4 q4_drive q4 1k
rq5 q5_drive q5 1k

* ------------------------------------------------------------ settle pin
* Low throughout by default. With settle_level = 1 it follows the supply
* ramp, stays high until settle_release and falls in 1 us.
vsettle settle_drive 0 dc 0 pwl(0 0 {supply_ramp} {vdd * settle_level}
+ {settle_release} {vdd * settle_level} {settle_release + 1u} 0)
rsettle settle_drive settle 1k

* ------------------------------------------------------------ filter and loads
xdut vin lp bp hp notch vcm iref f0 f1 f2 f3 f4 f5 q0 q1 q2 q3 q4 q5 settle vdd 0 biquad
clp    lp    0 0.5p
cbp    bp    0 0.5p
chp    hp    0 0.5p
cnotch notch 0 0.5p
