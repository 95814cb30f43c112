Input network and bias of the DDCC
==================================

This amendment to the architecture sets the DC of the pair wells, the
noise they add at 85 C, the class-AB bias of the x stage and the settle pin.
Its hand numbers come from the operating points and the noise bench named in
each section. The review of the amendment is kept in the design review
record, section 4.

1. Well DC at 85 C
------------------

Each input device sits in its own n-well, which reaches its three inputs
only through 1.0 pF MIM capacitors (CB) and cut-off pseudo-resistors. At
85 C the n-well to substrate diode leaks more than anything else on the
well, and the well falls until the p+ junctions that face it (the pair
sources and the input-side diffusion of each pseudo-resistor) conduct the
same current forward. The table below gives the balance of one well of U1
at fast_hot, read from the operating point of the first circuit (commit
f520f2e, noise bench through ``signoff sim``).

.. list-table:: Currents of one pair well at fast_hot
   :header-rows: 1

   * - Path
     - Bias
     - Current
   * - n-well diode, 160 um2 and 60 um of edge
     - 0.93 V reverse
     - 1.57 pA out (0.88 pA area, 0.69 pA edge)
   * - four pair drains
     - 0.52 V reverse
     - 0.08 pA out
   * - four pair sources
     - 36 mV forward
     - 0.83 pA in
   * - six pseudo-resistor diffusions at the inputs
     - 42 mV forward
     - 0.77 pA in

The well therefore sits about 42 mV below the mean of its inputs, the same
in both wells of a cell, so the x offset that it gives is 0.1 mV without
mismatch. The junctions are also the DC path of the well. Their small-signal
conductance is about 63 pS (sources 34 pS, three inputs 29 pS), so x has a
DC weight of about 0.15 in well B instead of 1/3, and a pair or sink offset
reaches x about 6.5 times over instead of 3 times. With ideal linear
resistors in place of the pseudo-resistors the transistor offset alone gave
an x offset sigma of 22 mV over ten samples at typical, so the 30 mV sigma
between the wells is not expected to hold with the junctions in the DC path.
The x offset is printed over ten samples at typical and fast_hot and stays
listed with its best figure where it misses.

2. Well DC at -40 C
-------------------

At -40 C the junction currents fall below 1e-19 A and a pseudo-resistor
reaches 1e17 Ohm, so the well keeps the charge that it was given for hours
(three pseudo-resistors and 3 pF give a time constant near 1e5 s). The
simulator puts gmin (1e-15 S) across each of the 20 or so junctions of a
well, which outweighs the pseudo-resistors 1e4 times, so every cold
operating point shows a well DC set by gmin (the well of U1 sits 92 mV below
vcm at slow_cold). The settle pin of section 5 gives the wells their charge
at power-up in silicon, and the cold recovery bench shows that charge held
through a transient, where gmin drifts the wells by less than 0.1 mV in
10 ms.

3. Noise at 85 C
----------------

A noise current i at a well reaches x as i / (2 pi f CB), whatever the
other capacitors of the well, because x must move the well back through its
own CB. Each junction of the well gives 2 q I coth(V / 2 n U_T), so the
forward junctions at 40 mV count about twice their current and the
reverse-biased well diode once. For one well at fast_hot this is about
2 q 4.8 pA, and from 10 Hz

    v_x = sqrt(2 q I / f_low) / (2 pi CB) = 173 uVrms at CB = 0.5 pF

for each of the two wells of U1, as the noise bench of the first circuit
printed it. That figure also counted the well-side diffusion of each
pseudo-resistor, whose two terminals are both the well, so it read high (the
formula with 2 q 4.8 pA gives 132 uVrms). The noise bench now takes, for
each well, the current of its n-well diode at the source-to-well bias, which
is what the forward junctions carry at DC. The wells of U2 and U3 do not
reach lp.
The table below gives the LP noise at fast_hot from the noise bench against
CB, with the first circuit otherwise unchanged, and the f0 shift of the
qstep bench at slow_cold, its worst corner, because CB also loads node r.

.. list-table:: LP noise and f0 shift against CB
   :header-rows: 1

   * - CB
     - .noise, fast_hot
     - junction shot noise, fast_hot
     - LP noise, fast_hot
     - f0 shift with Q, slow_cold
   * - 0.5 pF
     - 256 uVrms
     - 245 uVrms
     - 354 uVrms
     - 1.5 %
   * - 1.0 pF
     - 229 uVrms
     - 124 uVrms
     - 261 uVrms
     - 3.3 %
   * - 1.25 pF
     - 224 uVrms
     - 100 uVrms
     - 245 uVrms
     - 4.1 %

The .noise part above still holds the shot noise of the well diodes
themselves (113 uVrms at 0.5 pF). Of the rest, the three TAs give about
185 uVrms and the pair and sinks of U1 about 126 uVrms, and neither depends
on CB. CB = 1.0 pF is chosen: it meets the 270 uVrms target with the shot
noise counted and keeps the f0 shift below 5 % with K = 4. The drawn pair
wells came out larger than this estimate (484 um2 and 152 um of edge, two
islands a device, against 160 um2 and 60 um), which raises the well leakage
about 2.7 times and the shot term about 1.6 times. Node r then
carries two CB in series with their wells (about 1.3 pF) plus about 0.3 pF
of TA devices, about 1.6 pF against the 1 pF of the first budget. By hand
the f0 shift is C_r / (2 K C) (1 / Q1^2 - 1 / Q2^2) = 3.5 %, so the budget
for node r is 1.6 pF and the qstep bench is run at the crossings too. A smaller well would cut the leakage too, but the pair area
is held by its flicker noise and by the vbg replica.

4. Class-AB bias
----------------

The pull-up gate gp is driven from d2 through CC1 (0.97 pF), and its DC is
now held at the ib diode through MR, two stacked 0.9/20 low-Vt PMOS devices
whose gate comes from a replica diode (MRD, 8/1 low-Vt, fed from ib into a
0.5/80 sink on nb). MR carries no DC current, so gp equals ib and the
pull-up copies the ib diode exactly. The table below gives the gp path of
the two stacked devices, from the operating point of the repaired cell
(commit 42bc40a, an operating-point deck at each corner), and what 10 fA
into gp does.

.. list-table:: Pull-up gate path
   :header-rows: 1

   * - Corner
     - MR, both devices
     - high-pass corner with CC1
     - gp shift for 10 fA
     - MRD current, share of ib
   * - slow_cold
     - 267 MOhm
     - 0.61 kHz
     - 2.7 uV
     - 42 nA, 3.8 %
   * - typical
     - 159 MOhm
     - 1.0 kHz
     - 1.6 uV
     - 61 nA, 5.7 %
   * - fast_hot
     - 124 MOhm
     - 1.3 kHz
     - 1.2 uV
     - 69 nA, 6.1 %

A shift of 2.7 uV moves the pull-up current by well under 0.1 %, against
the 20 % allowed. At slow_cold the four sink devices run in triode (46 mV
across the top one), which is why MRD takes less there. Every copy of ib
in the cell scales with the MRD share, by 0.3 % a unit at slow_cold and
4.7 % at fast_hot. The typical supply current is 25.1 uA (45 uW at 1.8 V),
and no bench needs a shunt to converge at the three corners.

5. Settle pin
-------------

Each pseudo-resistor has a low-Vt PMOS switch across it, in the pair well
with its bulk on the well, driven by the static pin settle through a local
inverter. While settle is high every well sits at the mean of its three
inputs through three equal switches, and the x loop of each DDCC stays
closed through the switch of its own branch, so the charge on each CB is
the one that the filter needs. When settle falls the wells keep that charge.
The pin table is given below.

.. list-table:: Settle pin
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - settle
     - input
     - static CMOS, vss or vdd
     - high: every pair well is tied to its inputs; low: normal operation

At power-up settle is held high while vdd ramps and for at least 1 ms after
vdd is within its range, so that vcm, vbg and the filter nodes have settled,
and is then driven low with an ordinary CMOS edge. Settle must be held high
again for at least 1 ms whenever vdd has dipped below 1.6 V, because the wells
otherwise keep the charge that the dip left and the outputs stay off vcm.

The inputs sit near mid-supply, so a switch has about 0.8 V of V_SG when
it is on and is 0.7 V past off when it is open. Its diffusions are p+ in the
pair well: the one on the well is at no bias, and the one on the input joins
the forward junctions of section 1, so the switch brings no leakage of its
own. A first version with transmission gates put an n+ diffusion on each
well, which leaked 0.3 pA to the substrate at 85 C (0.74 pA net for a well,
47 % of the well diode) and would have added about 44 uVrms of shot noise at
lp. The charge injected when a switch opens moved the two wells of U1 apart
by less than 4 uV at slow_cold and fast_hot, and the outputs by less than
0.5 mV.

While settle is high the DDCCs sum through the switches instead of the
capacitors, so vcm and every output are not valid: with 150 mVpp at 1 kHz
and settle high for 50 us at slow_cold, vcm swung from 0.27 V to 0.86 V and
hp and lp moved by more than 600 mV. After settle falls the outputs return
within the recovery time of the filter, with less than 1 mV of lasting
shift. At slow_cold a switch is near 100 kOhm, so in mismatch the three
switches of a well are not equal within a few %, and the well settles at a
slightly unequal mean of its inputs. That spread adds an offset only where
the DC levels of the inputs differ, which in the biquad is by tens of mV at
most. It is not quantified yet.
