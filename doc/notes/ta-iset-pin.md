# TA: iset pin below the tune_bank sink range when cold

## 1. Cause

The bias units were first 8/4 under 16/1 standard-Vt PMOS. At slow_cold the iset pin sat at 0.54 V for Iset = 100 nA, below the 0.6 V at which the tune_bank sink is specified to work.

## 2. Fix

The unit is 24/1.5 under 64/0.5 (W/L 16). Table 1 gives the pin voltage after the fix.

| Corner | Iset | v_iset |
|---|---|---|
| typical | 100 nA | 1.02 V |
| slow_cold | 100 nA | 0.65 V |
| slow_cold | 900 nA | 0.55 V |
| fast_hot | 100 nA | 1.30 V |

A unit of W/L 32 at L = 1 um reached 0.69 V but cut the output resistance at op to 1.1 GOhm at slow_cold. The top code at slow_cold is still 50 mV short, and is open.

## 3. Run

ta_block through signoff sim at each corner, with --at iset=900n at slow_cold.
