# Pseudo-resistors: a forward input diffusion in the pair well, and a chain that did not converge

## 1. Cause

Each pseudo-resistor (two antiparallel PMOS in the pair well) and each settle switch has a p+ diffusion on its input inside the pair well. When an input sits more than about 0.2 V above its well, that junction conducts forward. A DC level on one input alone cannot show this in steady state, because the pseudo-resistors pass no more than their off current and x drifts to a rail within seconds when warm (yn1 alone at 1.1 V put x at 0.03 V at typical and 0.004 V at fast_hot). A 0.3 V tone on yp1 or yn1 swings x from 0.5 V to 1.1 V and shows it: the tracking error at fast_hot is 3.7 % against 0.27 % with the junction out of the well.

## 2. Fix tried

Each pseudo-resistor became a chain of two devices meeting at a middle node: one with gate, source and bulk on the input in a small n-well of its own, one with gate, source and bulk on the pair well, with a settle switch across each half. Whichever way the input and the well differ, the device that takes the drop has its junction at the middle node reversed. The swing error at fast_hot fell to 0.27 %, and slow_cold and fast_hot converged, but every operating point at typical fell back to a transient point, with nodesets on the middle nodes, with gmin and source steps raised, and with a settle-held warm-up. With the input-side bulk moved back into the pair well the point converged, so the small input wells cause it.

## 3. State

The drawn cell keeps the antiparallel devices and the swing row (ddcc_gain_x_swing) stays listed with 3.7 % at fast_hot. The chain stands as the fix once an operating point that converges at typical is found for it.

## 4. Run

`signoff sim signoff/biquad.toml ddcc_gain --corner fast_hot` with each topology; operating-point decks of the whole biquad at typical with each variant (the chain, the chain without the small-well diodes, the chain without the settle switches, the chain with its input-side bulk in the pair well).
