.. --------------------------------------------------------------------------
.. datasheet.rst  plume-biquad datasheet
.. --------------------------------------------------------------------------

===========================================
plume-biquad: tunable 10 kHz biquad, SKY130
===========================================

1. Description
==============

plume-biquad is a voltage-mode second-order filter for the front end of a
machine-vibration sensor readout. One input gives low-pass (lp), band-pass
(bp), high-pass (hp) and notch outputs. The centre is 10 kHz at the nominal
code and is tuned from about 0.5 kHz to 30 kHz by two 6-bit static codes, one
for f0 and one for Q, which switch mirror legs of a bank fed by a 100 nA
reference. The filter runs from 1.6 V to 1.95 V and from -40 C to 85 C on
well under 100 uW at 1.8 V.

Three DDCCTAs and two grounded 10 pF MIM capacitors form a gm-C
two-integrator loop, as figure 1 shows. Each DDCCTA is a DDCC followed by a
transconductor (TA). The DDCC sums voltages on a multiple-input bulk-driven
PMOS pair inside a flipped voltage follower with a class-AB output stage. Each
y input reaches the n-well of its input device through a 1.0 pF MIM capacitor
shunted by two antiparallel cut-off PMOS devices, and each input device has
its own n-well. A static settle pin closes a low-Vt PMOS switch across every
cut-off device, which sets the wells at power-up. The pull-up gate of the
class-AB stage is held at its bias through a weak-inversion PMOS of about
100 MOhm to 270 MOhm. The TA is a weak-inversion low-Vt PMOS pair linearised
by triode degeneration, with an op output and an on output of -4 times op.

.. code-block:: text

    vin ──┬─────────────────────────────────┐
          ▼                                 ▼
      U1 summer: hp = vin + r - lp      U2 summer: notch = vin + r
          │ TA1 (g_f) reads hp, op → a
          ▼
      node a (C1) = bp ──► U3 buffer: bp
          │ TA2 (g_f) reads a
          ├─ op → node b (C2) = lp
          └─ on (x4) → r = -(g_f / g_q) bp,   TA3 (g_q) reads r, on (x4) → r

      w0 = g_f / C,   Q = g_q / g_f = (q + 1) / 24,   g_f = (f + 1) I_LSB * 6.65 V^-1

Figure 1. Block diagram. U1, U2 and U3 are the DDCCs, TA1 to TA3 their
transconductors.

2. Pins
=======

Table 1 lists the pins of the biquad cell.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 12 30 40

   * - Pin
     - Direction
     - Range and bias
     - Function
   * - vin
     - input
     - DC level near vdd / 2
     - signal input
   * - lp, bp, hp, notch
     - output
     - around vcm, 0.5 pF load at most
     - filter outputs; lp is the C2 node, the others are DDCC x terminals
   * - vcm
     - output
     - vdd / 2
     - buffered half supply, the reference of every output
   * - iref
     - input
     - 100 nA, sunk by the pin from a source tied to vdd; the pin sits at
       least 0.3 V below vdd at every corner (row iref_headroom), so the
       source must work with 0.3 V across it
     - reference current of the tune bank
   * - f0 ... f5
     - input
     - static CMOS levels
     - f0 code f, f0 is the LSB
   * - q0 ... q5
     - input
     - static CMOS levels
     - Q code q, q0 is the LSB
   * - settle
     - input
     - static CMOS level
     - high ties every pair well to its inputs and enables every leg of
       both banks, low is normal operation
   * - vdd, vss
     - supply
     - 1.6 V to 1.95 V
     - supply and ground

3. Operating conditions
=======================

Every figure of this datasheet holds under the conditions of table 2, which
are also those of the benches.

.. list-table:: Table 2. Operating conditions
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current iref
     -
     - 100
     -
     - nA
   * - Load on each output
     -
     -
     - 0.5
     - pF
   * - Sensor source resistance, in series with vin
     -
     - 10
     -
     - kOhm
   * - Sensor capacitance to ground
     -
     - 20
     -
     - pF
   * - settle held high each time vdd comes within range
     - 1
     -
     -
     - ms

The benches feed the supply through 1 Ohm and drive the code pins through
1 kOhm.

4. Operation
============

The f0 code sets the two integrator transconductors to g_f = (f + 1) I_LSB
times 6.65 per volt at typical (ta_block bench, Iset 100 nA), with I_LSB =
iref / 19 = 5.26 nA, so f = 19 gives 10 kHz. The Q code sets the damping
transconductor to g_q = g_f (q + 1) / 24, so Q = (q + 1) / 24: q = 16 gives
0.708 and q = 47 gives 2.00. Each bank keeps one unit leg on, so no code
turns a transconductor off.

.. code-block:: text

   D(s)  = s^2 C^2 + s C g_f^2 / g_q + g_f^2
   lp    = g_f^2 / D         bp = s C g_f / D
   hp    = s^2 C^2 / D       notch = (s^2 C^2 + g_f^2) / D

At power-up settle is held high while vdd ramps and for at least 1 ms after
vdd is within its range, and then driven low. While settle is high the
switches tie every pair well to the mean of its inputs, and every leg of both
banks is enabled, so the three TAs run at their top currents (337 nA, 337 nA
and 900 nA) and their bias nodes charge within microseconds at any code. The
recovery bench reads 82.6 uW at typical, 62.8 uW at slow_cold and 116.5 uW at
fast_hot over the last 0.2 ms of the hold (figure hold_supply_uw, clean-clone
.ci/run of commit 8d33760). These figures hold only from the node voltages
that the bench fixture presets, which ngspice takes as the initial state of
the transient. From discharged capacitors the supply draws more, and is still
falling at the end of a 1 ms hold. When settle falls the wells keep the charge
that the switches gave them, for hours when cold, and the TAs settle to the
currents of the codes within about 1 ms. The cut-off devices take over as the
wells warm. While settle is high the DDCCs sum through the switches, so vcm
and the outputs are not valid. Settle must be held high again for at least
1 ms whenever vdd has dipped below 1.6 V, because the wells otherwise keep the
charge that the dip left and the outputs stay off vcm.

At f0 code 0 with Q code 0 (TA3 at 0.22 nA) the filter oscillates near
2 kHz on transistors, whatever the hold. That pair of codes is not usable.

5. Performance
==============

Table 3 gives every row of the specification and the project's own rows on
transistors: the DDCC and the TA extracted from their drawn layout in all
three places, the tune bank and the bias on their schematics.

.. results: begin

.. list-table:: Table 3. Performance on transistors
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typical
     - Max
     - Worst at
     - Source
     - Status
   * - f0_reach_low
     - at most 4 kHz
     - 0.5287
     - 0.5336
     - 0.5619
     - slow_cold
     - schematic
     - met on the schematic
   * - f0_reach_high
     - at least 16 kHz
     - 29.4
     - 29.72
     - 30
     - slow_cold
     - schematic
     - met on the schematic
   * - f0_shift_with_q
     - at most 5 %
     - 3.105
     - 3.218
     - 3.293
     - slow_cold
     - schematic
     - met on the schematic
   * - q_mismatch
     - 1.8 to 2.2
     - 1.87
     - 1.87 to 2.107
     - 2.107
     - typical, sample 25
     - schematic
     - met on the schematic
   * - ddcc_gain
     - at most 3 %
     - 0.5995
     - 0.682 to 0.8155
     - 2.289
     - fast_hot
     - extracted
     - met
   * - well_forward_bias
     - -2 to 0.3 V
     - 0.04403
     - 0.04495
     - 0.04589
     - fast_hot
     - schematic
     - met on the schematic
   * - thd_lp
     - at most 2 %
     - 0.0121
     - 0.01678
     - 0.02552
     - fast_hot
     - schematic
     - met on the schematic
   * - thd_lp_stretch
     - at most 0.5 % (stretch)
     - 0.0121
     - 0.01678
     - 0.02552
     - fast_hot
     - schematic
     - met on the schematic (stretch)
   * - noise_lp
     - at most 300 uVrms
     - 176.8
     - 198.3
     - 269.7
     - fast_hot
     - schematic
     - met on the schematic
   * - noise_lp_stretch
     - at most 200 uVrms (stretch)
     - 176.8
     - 198.3
     - 269.7
     - fast_hot
     - schematic
     - missed on the schematic (stretch)
   * - power
     - at most 100 uW
     - 52.49
     - 52.49
     - 52.49
     - typical
     - schematic
     - met on the schematic
   * - centre_typical
     - 9.5 to 10.5 kHz
     - 9.945
     - 9.945
     - 9.945
     - typical
     - schematic
     - met on the schematic
   * - function_lp_gain
     - -1 to 1 dB
     - -0.08332
     - -0.0753
     - -0.0651
     - fast_hot
     - schematic
     - met on the schematic
   * - ddcc_phase_margin
     - at least 45 deg
     - 54.86
     - 58.61
     - 61.04
     - fast_hot
     - schematic
     - met on the schematic
   * - local_loop_phase_margin
     - at least 45 deg
     - 50.22
     - 53.7
     - 58.73
     - fast_hot
     - schematic
     - met on the schematic
   * - model_f0_agreement
     - at most 5 %
     - 0.7762
     - 0.7762
     - 0.9311
     - fast_hot
     - model
     - met on the schematic
   * - bank_f_ratio
     - at most 1 %
     - 0.09546
     - 0.1293
     - 0.4843
     - fast_hot
     - schematic
     - met on the schematic
   * - bank_q_ratio
     - at most 1 %
     - 0.03252
     - 0.04174
     - 0.2951
     - fast_hot
     - schematic
     - met on the schematic
   * - bank_load_f_ratio
     - at most 1 %
     - 0.08896
     - 0.1284
     - 0.4836
     - fast_hot
     - schematic
     - met on the schematic
   * - bank_load_q_ratio
     - at most 1 %
     - 0.04186
     - 0.1276
     - 4.81
     - fast_hot
     - schematic
     - missed on the schematic
   * - iref_headroom
     - at least 0.3 V
     - 0.3735
     - 0.7585
     - 1.073
     - slow_cold
     - schematic
     - met on the schematic
   * - iset_pin_low
     - at least 0.45 V
     - 0.5485
     - 0.9037
     - 1.182
     - slow_cold
     - schematic
     - met on the schematic
   * - iset_pin_high
     - at least 0.25 V
     - 0.3946
     - 0.5525
     - 0.7326
     - fast_hot
     - schematic
     - met on the schematic
   * - kick_decay
     - at most 0.1
     - 0.005517
     - 0.005517
     - 0.01953
     - fast_hot
     - schematic
     - met on the schematic
   * - well_x_offset
     - at most 30 mV
     - 0.2444
     - 0.2444
     - 0.3261
     - slow_cold
     - schematic
     - met on the schematic
   * - well_dc_corner
     - at most 10 mV
     - 23.83
     - 23.83
     - 87.6
     - slow_cold
     - schematic
     - missed on the schematic
   * - well_x_offset_corner
     - at most 30 mV
     - 0.2882
     - 2.51
     - 16.43
     - slow_cold
     - schematic
     - met on the schematic
   * - ddcc_gain_x_swing
     - at most 3 %
     - 0.7295
     - 0.757
     - 3.882
     - fast_hot
     - extracted
     - missed
   * - gp_leakage
     - at most 20 %
     - 0.004032
     - 0.00614
     - 0.01331
     - slow_cold
     - schematic
     - met on the schematic
   * - recovery_nodes
     - at most 300 mV
     - 1.706
     -
     - 1.706
     - slow_cold
     - schematic
     - met on the schematic
   * - recovery_lp_gain
     - -1 to 1 dB
     - -0.06675
     -
     - -0.06675
     - slow_cold
     - schematic
     - met on the schematic
   * - recovery_nodes_mismatch
     - at most 300 mV
     - 14.89
     -
     - 42.21
     - slow_cold, sample 2
     - schematic
     - met on the schematic
   * - recovery_lp_gain_mismatch
     - -1 to 1 dB
     - -0.1076
     -
     - -0.05858
     - slow_cold, sample 3
     - schematic
     - met on the schematic
   * - recovery_code_ends
     - at most 30 mV
     - 1.135
     -
     - 1.404
     - fast_hot
     - schematic
     - met on the schematic
   * - startup_power
     - at most 100 uW
     - 45.5
     - 52.48
     - 57.98
     - fast_hot
     - schematic
     - met on the schematic
   * - startup_vcm
     - at most 20 mV
     - 0.001505
     - 0.01294
     - 0.03376
     - fast_hot
     - schematic
     - met on the schematic
   * - ddcc_x_offset
     - at most 30 mV, standard deviation of 10 samples
     - 23.09
     - 28.96
     - 28.96
     - typical
     - extracted
     - met
   * - noise_lp_q2
     - at most 300 uVrms (stretch)
     - 211
     - 247.3
     - 322
     - fast_hot
     - schematic
     - missed on the schematic (stretch)
   * - low_code_nodes
     - at most 300 mV
     -
     - no figure
     -
     -
     -
     - not measured
   * - q_high_code
     - 1.8 to 2.2
     - 2.026
     -
     - 2.026
     - slow_cold
     - schematic
     - met on the schematic
   * - bp_thd_at_f0
     - at most 2 % (stretch)
     - 2.279
     -
     - 2.279
     - slow_cold
     - schematic
     - missed on the schematic (stretch)
   * - hp_notch_peak
     - -1 to 1 dB
     - 3.331
     - 3.578
     - 3.733
     - fast_hot
     - schematic
     - missed on the schematic
   * - lp_stopband
     - at least 40 dB
     - 29.62
     - 29.62
     - 29.68
     - slow_cold
     - schematic
     - missed on the schematic
   * - model_f0_monotonic
     - at least 0.5 %
     - 1.454
     - 1.474
     - 1.496
     - slow_cold
     - model
     - met on the schematic
   * - model_q_error
     - at most 10 %
     - 1.625
     - 3.898
     - 5.839
     - fast_hot
     - model
     - met on the schematic
   * - powerup_lp_gain
     - -1 to 1 dB
     - -0.08208
     -
     - -0.08208
     - fast_hot
     - schematic
     - met on the schematic

Generated by doc/results.py from the clean-clone .ci/run of commit 8d33760
(2026-12-25, 8 cores). Min and Max are the least and the greatest figure over
the corners, the mismatch samples and the conditions of the row, and Typical
gives the figures at the typical corner. A row whose limit names a statistic
has one figure a corner, taken over its samples, so its Max is not the worst
single sample. Worst at names the corner, and the sample, of the figure with
the least margin to the limit. The status is signoff's. Source 'schematic'
means that the bench holds cells simulated from their netlists (the tune bank
and the bias), 'extracted' that every cell of the bench was extracted from its
layout, and 'model' marks the Verilog-A model against the transistors.

.. results: end

The LP noise at fast_hot holds the estimated shot noise of the six pair
wells, added in quadrature to the .noise result (section 8). Figure 2 shows
the four responses at typical. Above 100 kHz hp and notch rise about 3.6 dB
near 270 kHz, from a resonance of node r, which TA3 alone holds, and lp comes
back to about -30 dB there, fed by U1's well B through its 1.0 pF input
capacitor. The rows hp_notch_peak and lp_stopband hold them and are pending.
The band of the sensor ends at 20 kHz.

5.1 f0 against temperature
--------------------------

The transconductors run in weak inversion, so g_f follows Iset over n U_T
and f0 falls as the temperature rises with a constant reference current.
Table 4 gives f0 and Q at the nominal codes over the temperature range.

.. temperature table: begin

.. list-table:: Table 4. f0 and Q against temperature
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Temperature
     - f0, transistors (kHz)
     - Q, transistors
     - f0, model (kHz)
     - Q, model
   * - -40 C
     - 10.934
     - 0.696
     - 10.877
     - 0.698
   * - 27 C
     - 9.945
     - 0.692
     - 9.881
     - 0.694
   * - 85 C
     - 9.024
     - 0.690
     - 8.966
     - 0.692

Written by doc/plots.py from make model-records at commit 8d33760: the resp
bench on transistors (extracted DDCCTA) and the model bench, typical process,
1.8 V, a constant 100 nA iref, f0 code 19 and Q code 16.

.. temperature table: end

The TA's transconductance over its bias current, from the model bench's fit
at 100 nA (make model-records at commit 8d33760), is 7.32 per volt at
-40 C, 6.64 per volt at 27 C and 6.02 per volt at 85 C. A reference current
that rises in inverse proportion, from 90.7 nA at -40 C through 100 nA at
27 C to 110.2 nA at 85 C (about 0.15 % per kelvin, half the slope of a
current proportional to absolute temperature), holds f0 at its 27 C value
to the extent that C1 and C2 do not move. A current proportional to
absolute temperature over-corrects: it would put f0 about 14 % low at
-40 C and 8 % high at 85 C.

6. Curves
=========

Figures 2 to 7 are drawn by the project's plot scripts. The sentence under
each names the record or the run that the curve comes from.

.. figure:: response.png

   Figure 2. Gain of the four outputs at typical, f0 code 19 and Q code 16.

.. plot response: begin

Drawn by doc/plots.py from the four responses of the resp bench, the
clean-clone .ci/run of commit 8d33760, typical.

.. plot response: end

.. figure:: f0_q_codes.png

   Figure 3. f0 against the f0 code at Q code 16, and Q against the Q code at
   f0 code 19, at the three corners, with the ideal (q + 1) / 24 dashed.

.. plot codes: begin

Drawn by doc/plots.py from the code sweeps of the model at the three corners,
make model-records at commit 8d33760.

.. plot codes: end

.. figure:: thd.png

   Figure 4. LP THD at 1 kHz (f0 code 19, Q code 16) and BP THD at f0 (Q codes
   16 and 47) against the peak input amplitude, on the model and on
   transistors, with the 1 % line. The BP output of the transistors reaches
   1 % at about 50 mV peak in with Q 0.708, almost all of it second harmonic
   (0.99 % against 0.04 % third at 50 mV, bpthd bench at typical in make
   model-records at commit 8d33760). The
   model's TA curve is fitted to the odd-order compression and carries little
   of that even-order term, so its BP THD is far lower.

.. plot thd: begin

Drawn by doc/plots.py from the THD sweeps of the model, make model-records at
commit 8d33760.

.. plot thd: end

.. figure:: f0_temperature.png

   Figure 5. f0 and Q against temperature at f0 code 19 and Q code 16, model
   and transistors, constant 100 nA iref.

.. plot temperature: begin

Drawn by doc/plots.py from the temperature sweeps of the model and of the resp
bench on transistors, make model-records at commit 8d33760.

.. plot temperature: end

.. figure:: noise.png

   Figure 6. LP output noise density from .noise, f0 code 19 and Q code 16.
   The shot noise of the well junctions, which the noise_lp figure adds, is
   not in this curve.

.. plot noise: begin

Drawn by doc/plots.py from the LP noise spectrum of the noise bench, make
model-records at commit 8d33760.

.. plot noise: end

.. figure:: ddccta_layout.png
   :width: 80%

   Figure 7. The drawn DDCC (left) and TA (right), with the front-end layers
   and the first two metals.

Drawn by layout/plot.py from the cells of the layout script (`make layout`).

7. Behavioural model
====================

model/ddccta.va is a Verilog-A DDCCTA and model/tune_bank.va a model of the
tune bank and of the bias, both compiled by OpenVAF for ngspice. The model
bench fits them at each corner from block runs of the very netlist that the
sign-off simulates, the DDCC and the TA extracted from their layout, and so
follows every change of the cells. Table 5 lists what the model carries and
the block run that sets it.

.. list-table:: Table 5. Model parameters
   :header-rows: 1
   :widths: 25 40 35

   * - Part
     - Model
     - Taken from
   * - DDCC tracking
     - x = vcm plus each y input against vcm times its own gain, with the
       sign of its port
     - AC gain from each y input to x at 1 kHz, in the fixture of the
       ddcc_gain row (x loaded by the TA and 0.5 pF)
   * - Follower
     - one pole, and the output resistance of x
     - phase of x at 100 kHz, AC current into x at 1 kHz
   * - Input network
     - each y input and x reach a well at vcm plus 0.29 (yp1 + yp2 against
       vcm) through CB
     - input admittance of yp1 at 10 kHz and the well over yp1 at 1 kHz
   * - x range
     - soft clip at 0.8 of half the supply
     - not characterised
   * - TA g, op and on resistance, gm pole, on pole, on over op
     - quadratics in ln(Iset / 100 nA)
     - AC runs at Iset from 2 nA to 1.2 uA, the phase taken at the f0 that
       each Iset gives
   * - TA large signal
     - g vl tanh((v + e v^2) / vl)
     - DC sweep of tp over +-0.2 V at 100 nA
   * - op compliance
     - exponential currents within about 0.15 V of each rail
     - DC sweep of op to 50 mV from each rail at 100 nA
   * - Tune bank
     - the weight of every f0 and Q leg
     - operating points with one leg on at a time
   * - vcm
     - half the supply behind 10 kOhm
     - not characterised

The bench sweeps the model biquad over all 64 f0 codes at Q code 16 and
all 64 Q codes at f0 code 19, then runs the transistor biquad at the f0
codes whose model f0 lies nearest 4, 10 and 16 kHz. It prints the worst f0
difference (row model_f0_agreement), the smallest rise of f0 from one code
to the next (model_f0_monotonic) and the worst Q error against (q + 1) / 24
from Q code 16 up (model_q_error). Table 3 gives their figures. `make
model-records` runs the long records through the fitted model of each
corner: the f0 by Q grid, THD against amplitude and f0 against temperature
(figures 3 to 5 and doc/records).

The model has no noise. It holds the distortion of the TA, of the op
compliance and of the x clip, but not the forward conduction of the
input-side junctions of the pair wells, which sets the LP distortion of the
transistors at large inputs, so its LP THD is lower there (figure 4). The
dynamic range of table 8 is therefore taken from the thd bench on
transistors. At the lowest Q codes the pole of node r, which TA3 alone
holds, comes within a decade of f0. At f0 code 19 the model's f0 rises by
10 % at Q code 8 (Q 0.375) and by 41 % at Q code 5 (code records of make
model-records at commit 8d33760, typical), and below Q code 4 the
response of both the model and the transistors is third order, with a
band-pass peak near 45 kHz. The Q records leave those codes empty. The Q
codes that the specification covers (Q 0.707 to 2, codes 16 to 47) lie well
above them.

8. Simulation conditions
========================

Every figure is from ngspice 45 with the kit's continuous models at the
corners of table 6. The DDCC and the TA are drawn by the layout script and
simulated as Magic's capacitance extraction in all three places, with the
n-well diodes of their wells added one level up from the drawn figures. The
tune bank and the bulk bias are simulated on the schematic, with junction
areas on every MOS and estimated wire capacitance.

.. list-table:: Table 6. Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - slow_cold
     - ss
     - 1.6 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.95 V
     - 85 C
     - low

The decks solve with the KLU solver, and the noise analysis, which this
ngspice has only with the Sparse solver, goes back to Sparse. gmin is
1e-15 S across every junction, and no bench adds any other conductance. At
27 C and below gmin outweighs the cut-off resistors, so the well DC printed
at typical and slow_cold is an artefact of the simulator (at slow_cold the
wells sit about 90 mV below the mean of their inputs). At 85 C the pA leakage
of the junctions sets the wells and the artefact is small. Below 0 C the
ddcc_gain bench therefore starts each run with settle held and every input at
vcm, releases it, moves the inputs to their DC levels and measures the
tracking error from a 1 kHz tone, as the wells behave in silicon after a
power-up. The recovery bench runs the whole biquad through a 100 us supply
ramp with settle held for 1 ms. It starts from the node guesses of the bench
fixture (the wells, the pull-up gates and the bias and bank nodes), which
ngspice takes as initial voltages in a transient with uic, and not from
discharged capacitors.

Table 7 lists the loops that the phase-margin rows hold (ddcc_phase_margin and
local_loop_phase_margin). TA3, whose on output is tied to its own input at
node r, closes a loop of its own that is not among them, and no bench opens
it. The loop bench opens each loop of the table at a tie that the level above
its leaf cell makes. The bench defines those two wrappers again with a Tian
probe in each tie, so every return ratio is taken in place with its real
loads. For the DDCC loops node a is held to vss by 1 F, which keeps the
filter's own loop out, and lp by 1 F too, since with only a held, lp would
float on C2. For the vcm and vbg loops those holds are lowered to 1 fF,
because with a held, lp integrates every move of vcm and the supply current it
draws comes back to the buffer through the half-supply divider.

.. list-table:: Table 7. Loop break points
   :header-rows: 1

   * - Loop
     - Leaf cell ports
     - Tied in
   * - DDCC x loop (U1, U2, U3)
     - x (class-AB output) and xs (well-B capacitor of x)
     - ddccta
   * - FVF loop (U1, U2, U3)
     - d1 (pair drain) and d1s (gates of the FVF shunt M3)
     - ddccta
   * - vcm buffer
     - vcm (output) and vcms (inverting input)
     - bias_loops
   * - vbg replica loop
     - vbg (output) and vbgs (replica gate)
     - bias_loops

BSIM4 gives source and drain junctions no shot noise. At DC the forward
junctions of a well carry what its n-well diode leaks, so the noise bench
reads the current of each well's diode and the source-to-well bias at the
operating point, takes the transimpedance from each well to lp, and adds
2 q I coth(V / 2 n U_T) to the .noise result in quadrature. The diodes sit
in the DDCCTA wrapper, so the same reading serves an extracted cell.

9. Changes from the 1 V original
================================

The DDCCTA and its multiple-input bulk-driven pair follow Kumngern, Khateb
and Kulej, "1-V Mixed-Mode Universal Filter Using Differential Difference
Current Conveyor Transconductance Amplifiers" (sections 2.1 and 3), which was
designed for a 0.18 um process at 1 V. Four things were changed for this
readout in SKY130.

Supply
   The filter runs from 1.6 V to 1.95 V, the readout's supply, instead of
   +-0.5 V. The extra headroom is spent on self-cascode mirrors and on a
   low-Vt input pair whose source sits near vcm. A standard-Vt pair device
   would need its gate bias below vss at every corner.

Capacitor size
   C1 and C2 are 10 pF MIM capacitors instead of 0.26 nF, so the
   transconductors run at 100 nA instead of 5 uA for the same 10 kHz. That
   brings the filter from 374 uW to about 52 uW, and it puts the TAs in weak
   inversion, where g follows Iset to within 5 % from 5 nA to 340 nA
   (ta_block bench at typical, swept over Iset).

Well isolation
   Each input device sits in its own n-well with its three input capacitors,
   so the wells of a pair can differ. The n-well diode to the substrate is
   modelled for each well with its drawn area and perimeter.

Junction bias when hot
   At 85 C the junctions of the wells leak pA, which outweighs cut-off
   resistors of 100 GOhm, so each well is held by the source junction of its
   pair device and by the input-side junctions of its cut-off resistors. The
   pair bias keeps that forward bias near 35 mV, below the 0.3 V of the
   specification. The shot noise of those junctions is counted in the noise
   figure (section 8), and the input capacitors are 1.0 pF, not 0.5 pF, to
   keep it inside the noise limit.

10. Comparison with the original
================================

Table 8 sets this IP beside the original. The original's figures are from
Kumngern, Khateb and Kulej, "1-V Mixed-Mode Universal Filter Using
Differential Difference Current Conveyor Transconductance Amplifiers"
(section 3 and Table 4). The figure of merit is the power over twice f0 times
the dynamic range.

.. comparison: begin

.. list-table:: Table 8. Comparison with the 1 V original
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - 1 V original
     - This IP, typical
   * - Process
     - 0.18 um CMOS
     - SKY130, 130 nm
   * - Supply
     - +-0.5 V
     - 1.8 V (1.6 V to 1.95 V)
   * - C1, C2
     - 0.26 nF
     - 10 pF
   * - f0 tuning
     - 4.36 kHz to 15 kHz (Iset 1.5 uA to 10 uA)
     - 0.534 kHz to 29.7 kHz (f0 code 0 to 63)
   * - Power at f0 of 10 kHz
     - 374 uW
     - 52.5 uW
   * - LP output noise
     - 156.5 uVrms (to 10 kHz)
     - 198.3 uVrms (10 Hz to 20 kHz)
   * - LP THD
     - 0.983 % at 170 mV input
     - 0.0168 % at 150 mVpp, 1 kHz
   * - Dynamic range (voltage mode)
     - 57.7 dB
     - 68.6 dB
   * - BP range at f0, Q 0.708
     - not given
     - 42.4 dB (50.5 mV peak in for 1 % THD)
   * - FOM = P / (2 f0 DR)
     - 24.4 pJ
     - 0.985 pJ

Generated by doc/results.py from the clean-clone .ci/run of commit 8d33760
(2026-12-25, 8 cores). The figures of this IP are at the typical corner, and
its f0 in the FOM is the centre_typical figure. DR enters the FOM as a ratio
of voltages. DR is the LP input for 1 % THD at 1 kHz on transistors, 751.5 mV
peak, over the LP noise, and the BP range the BP output at 1 % THD at 10 kHz
over the BP circuit noise, from the dynamic-range record, generated by
model/records.py from make model-records at commit 8d33760; LP input for 1 %
THD at 1 kHz from the thd bench on transistors (the model stays below it up to
800 mV), LP noise from the noise bench on transistors; BP at 10 kHz, Q code
16, from the bpthd bench, its range from the BP output at 1 % THD over the BP
circuit noise; all at typical. The model, which lacks the forward conduction
of the input-side junctions of the pair wells, stays below 1 % LP THD up to
800 mV.

.. comparison: end

11. Not provided
================

The current-mode outputs of the original are not provided, and are left for
later work. The IP has no logic. The f0 and Q pins are static levels that
switch mirror legs of the tune bank directly, and settle drives the well
switches, so there is no logic bench and no OpenROAD flow.

12. Planted faults
==================

The sign-off plants three faults, each in a copy of the project. In the
circuit, the iset pins of U2 and U3 are swapped in the biquad, so TA2 runs on
the Q current. f0 falls to about 8.25 kHz, and the centre_typical row must
fail. A swapped y input of the hp summer was tried first, but it turns the
loop to positive feedback, and the response then has no LP phase crossing to
measure. The second circuit fault builds the top leg of the f0 bank from the
16-unit leg, so f0 code 32 turns on 17 units instead of 33. The model bench
fits the bank's leg weights from the faulty netlist, its f0 then falls from
code 31 to code 32, and the model_f0_monotonic row must fail. In the layout,
the two upper islands of the input pair take each other's drain, so two
fingers of M1 sit in the well of M2 and the other way round. DRC still
passes, and LVS of the ddcc must fail.

13. Open items
==============

signoff/pending lists every row that is not met and every part that is not
built, with its reason.
