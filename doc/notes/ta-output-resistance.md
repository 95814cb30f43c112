# TA: NMOS self-cascode held op to 0.34 GOhm

## 1. Cause

The NMOS mirror units were first self-cascodes (12/5 under 24/1). At 120 nA the output resistance at op was 0.34 GOhm at typical and 0.25 GOhm at slow_cold, against the 1 GOhm that each integrator node needs. A self-cascode multiplies the upper device's ro by about (1 + m), and the kit NMOS keeps a low early voltage even at L = 2 um, so raising L of the upper device did not help. A ratio m of 100 (6/10 under 60/1) reached 3.6 GOhm, but its gate area lowered the op mirror pole and the phase at 10 kHz went from -0.8 to -1.4 degrees.

## 2. Fix

Every NMOS unit is a 16/4 device under a 40/2 cascode whose gate is ncas. One bias unit feeds a 1/20 diode for ncas, so the bottom devices hold about 4.5 n UT (0.11 V to 0.16 V from slow_cold to fast_hot). A 1/10 diode left them at 0.09 V, not saturated, and gave 1.6 GOhm. The PMOS DC source of op stays a self-cascode.

Table 1 gives the output resistance at Iset = 100 nA after the fix.

| Corner | rout_gohm (op) | rout_on_gohm |
|---|---|---|
| typical | 2.36 | 1.31 |
| slow_cold | 1.86 | 0.93 |
| fast_hot | 2.92 | 1.59 |

## 3. Run

A mirror characterisation deck (diode and output unit, output swept from 0.6 V to 1.2 V) and scratch decks of the cell through signoff sim, then ta_block at each corner.
