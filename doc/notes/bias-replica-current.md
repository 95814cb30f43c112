# bulk_bias: replica current drifted over the corners

## 1. Cause

The first replica was diode-connected (gate and drain on vbg), with its source on a vcm copy and a 250 nA NMOS sink (5/2 units) from vbg to vss, fed through 2/4 low-Vt PMOS mirrors. At slow_cold vbg is 72 mV, so the sink had 3.6 U_T across it against 0.55 V on its diode, and at fast_hot it had 0.61 V. These short weak-inversion mirrors move by about 25 % per volt, and the PMOS copy to the NMOS line added 3 % to 8 %. Table 1 gives the current of a four-finger pair copy with source and well on vcm, gate on vbg and drain at 0.4 V.

| Corner | Pair copy current, first cut | After the fix |
|---|---|---|
| typical | 1.035 uA | 1.005 uA |
| slow_cold | 0.864 uA | 1.010 uA |
| fast_hot | 1.136 uA | 1.005 uA |

## 2. Fix

The replica current now enters at the source. Five long strong-inversion PMOS units (0.5/8, low-Vt) push 250 nA into the replica source and well (sr), and the drain goes into a low-Vt diode of the DDCC FVF shunt density. A two-stage amplifier compares sr with vcm and drives vbg, whose output stage (a PMOS over a 100 nA sink) reaches down to the 63 mV needed at slow_cold. The ibias diode uses the same 0.5/8 units, which also keeps the ibias pin between 0.78 V and vdd - 0.44 V.

## 3. Run

bias_block through signoff sim at the three corners before and after, and an operating-point probe of the NMOS line and sink currents with --schematic.
