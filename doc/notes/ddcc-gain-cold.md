# ddcc_gain at slow_cold: a gmin-set bias, then unequal settle switches

## 1. Cause

Below 0 C the simulator's gmin (1e-15 S on each of some 20 junctions) outweighs the pseudo-resistors, so an operating point sets the well DC by gmin. With yn1 alone at 1.1 V, x sat at 0.20 V instead of 0.5 V, so the AC figure was taken at a bias the circuit never has. A gmin of 1e-18 S or 1e-21 S did not converge. The first transient fix held settle with the inputs already at their DC levels: a PMOS switch has more V_SG on a high input, so the well settled nearer that input and x sat at 0.16 V, and the tracking error read 124 %.

## 2. Fix

Below 0 C each run starts with every input at vcm and settle held, releases settle at 20 us, moves the inputs to their DC levels from 30 us to 40 us and drives one input with a 20 mV tone at 1 kHz. The post takes the complex gain from the last two periods. x then reaches 0.48 V to 1.12 V as it should, and the worst error at slow_cold is 0.44 %.

## 3. Run

`signoff sim signoff/biquad.toml ddcc_gain --corner slow_cold` with each version of the deck.
