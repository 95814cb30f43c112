# bulk_bias: standard-Vt replica needs vbg below vss

## 1. Cause

The pair replica was first drawn as sky130_fd_pr__pfet_01v8, W = 5 um, L = 5 um, at 250 nA with source and well at vdd / 2. Its source-to-gate voltage is 1.08 V at typical and 1.20 V at slow_cold, so vbg would have to be -0.18 V, -0.40 V and -0.003 V at typical, slow_cold and fast_hot. No circuit on a 0 V to vdd supply can give that, and the replica would sit with its gate on vss.

## 2. Fix

The replica uses sky130_fd_pr__pfet_01v8_lvt with the geometry and junction areas of one DDCC pair finger, the device that the DDCC pair now uses. vbg is then 0.36 V, 0.063 V and 0.62 V at typical, slow_cold and fast_hot, so the low end of the vbg path must work with about 60 mV above vss.

## 3. Run

A diode-connected single device deck at the three corners for both device types, and bias_block at the three corners for the low-Vt replica.
