# tune_bank: leg switch leakage at 85 C

## 1. Cause

The first leg switch was a standard-Vt NMOS of 1/2. With its gate at 0 V and 1.55 V across it at fast_hot it leaks 2.7 pA, junction included. Six off legs then add 16 pA, which is 0.33 % of the 5 nA unit at f = 0 and about 0.4 % of one Q unit at f = 19.

## 2. Fix

The switch was made 0.42/4, which leaks 1.7 pA alone at the same bias. In the bank an off switch sits with its source near 0 V and leaks about 0.9 pA, so the f0 bank at f = 0 reads 0.1 % above its one enabled unit at fast_hot. The second inverter NMOS, whose leakage is drawn from iref while a leg is on, is 0.42/4 as well.

## 3. Run

A deck of lone switch devices at 1.55 V (typical and fast_hot), and an operating-point probe of the bank at f = 0, fast_hot, comparing the f0 bank total with the current of its always-on unit.
