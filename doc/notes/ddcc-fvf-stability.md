# DDCC: the FVF local loop rang by itself

## 1. Cause

The flipped voltage follower loop (s, M1, d1, M3) had no compensation. A Tian probe at the gate of M3 gave -27 deg of phase margin near 30 MHz at typical, -9 deg at slow_cold and -16 deg at fast_hot. One cell in the ddcc_gain set-up grew from its operating point into a limit cycle near 10 MHz, with s swinging 0.03 V to 0.95 V. The loop probe at xs opens only the main loop and read a normal margin, and the 2 us steps of the filter transients did not excite the mode.

## 2. Fix

A 0.3 pF MIM capacitor from d1 to vss. A 20 pA, 5 ns kick into d1 now decays to below 1e-3 of its early swing at all three corners. The kick bench repeats this for all three cells in place with 0.2 ns steps, and also kicks x.

## 3. Run

A single-cell kick transient (0.1 ns steps) at typical, slow_cold and fast_hot before and after the capacitor, and Tian probes at the M3 gate with 0.03 pF to 3 pF on d1.
