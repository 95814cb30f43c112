# Pull-up gate: a cut-off path, then a slow model bin, then a starved replica

## 1. Cause

The pull-up gate gp was held at the ib diode by a cut-off pseudo-resistor (1e13 Ohm to 1e17 Ohm), so a 1e-15 S convergence shunt moved it by 160 mV and the typical power from 43 uW to 68 uW. Its first replacement, a long PMOS kept in weak inversion by a replica diode, failed in three ways. A standard-Vt replica needed about 0.9 V of V_SG at slow_cold, more than the 0.77 V that the ib diode leaves, so its gate sat at vss and MR was 17 GOhm there. Devices of W = 0.42 um and L = 20 um fall in a bin whose slow models ngspice refuses (Pclm is not positive). A 0.5/40 sink took 130 nA to 150 nA from ib, 13 % to 15 % of the ib diode.

## 2. Fix

MR is two stacked 0.9/20 low-Vt PMOS devices and MRD an 8/1 low-Vt diode, over a 0.5/80 sink of four stacked 0.5/20 devices (42 nA to 69 nA). MR is 134, 79 and 62 MOhm at slow_cold, typical and fast_hot, gp equals ib within a microvolt, and 10 fA into gp moves the pull-up current by far less than 1 %. A nodeset on the replica gate (vdd - 1.1 V) keeps the operating point at every corner without a shunt.

## 3. Run

An operating-point deck of the whole biquad at the three corners (ngspice with the headers that signoff writes), and gpbias through signoff sim.
