# DDCC input pair: standard-Vt device needs its gate below vss

## 1. Cause

The pair device was planned as four sky130_fd_pr__pfet_01v8 fingers of W = 5 um, L = 5 um, carrying 1.0 uA with source and well at vcm. Its threshold is near 1.05 V at tt (1.16 V at ss, -40 C), so the gate voltage vbg that gives 1.0 uA lies below vss at every corner. Table 1 gives vbg for a diode-connected replica of the device with source and well at vdd / 2.

| Corner | vdd | vbg, pfet_01v8 | vbg, pfet_01v8_lvt |
|---|---|---|---|
| typical | 1.8 V | -0.18 V | 0.36 V |
| typical | 1.6 V | -0.28 V | 0.26 V |
| slow_cold | 1.6 V | -0.40 V | 0.064 V |
| fast_hot | 1.95 V | -0.003 V | 0.62 V |
| fast_hot | 1.6 V | -0.18 V | 0.44 V |

No bias circuit on a 0 V to vdd supply can make the left column.

## 2. Fix

The pair uses sky130_fd_pr__pfet_01v8_lvt with the same geometry and current (four 5/5 fingers, 1.0 uA). The bulk_bias replica that makes vbg must use the same low-Vt device. At slow_cold vbg is only 64 mV above vss, so the replica's current sink there works with about 64 mV across it.

## 3. Run

A replica deck (four fingers, gate and drain tied, 1.0 uA sunk, source and well at vdd / 2) was run through signoff sim at typical, slow_cold and fast_hot, and at vdd = 1.6 V, for both device types.
