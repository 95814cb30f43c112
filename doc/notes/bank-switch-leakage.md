# tune_bank: leg switch leakage at 85 C

## 1. Cause

The first leg switch was a standard-Vt NMOS of 1/2. With its gate at 0 V and 1.55 V across it at fast_hot it leaks 2.7 pA, junction included. Six off legs then add 16 pA, which is 0.33 % of the 5 nA unit at f = 0 and about 0.4 % of one Q unit at f = 19.

## 2. Fix

The switch was made 0.42/4, which leaks 1.7 pA alone at the same bias. In the bank an off switch sits with its source near 0 V and leaks about 0.9 pA, so the f0 bank at f = 0 reads 0.1 % above its one enabled unit at fast_hot. The second inverter NMOS, whose leakage is drawn from iref while a leg is on, is 0.42/4 as well.

## 3. Run

A deck of lone switch devices at 1.55 V (typical and fast_hot), and an operating-point probe of the bank at f = 0, fast_hot, comparing the f0 bank total with the current of its always-on unit.

## 4. Off legs steered to vdd (withdrawn)

With the bank loaded by real TAs (the bank_load bench), f = 0, q = 0 at fast_hot put 4.8 % more current into TA3 than iset1 (q + 1) / 24: the six off Q switches sat with their source at 0 V and 1.55 V across them, and leaked 10 pA into a 0.23 nA output. Each switched leg now has a long PMOS from vdd to its leg node, gated by the code pin. An off leg dumps its current to vdd, its node rises to within a millivolt of vdd, and the off switch then has its gate 1.55 V below its lower terminal (the output) and passes 1e-33 A in the operating point. Table 1 gives the bank_load figures at fast_hot.

| Bank | load_q_err_pct | load_f_err_pct |
|---|---|---|
| off legs at vss | 4.80 | 0.55 |
| off legs steered to vdd | 1.01 | 0.39 |
| steered, Q drains shared in pairs | 0.54 | 0.39 |

The 1.01 % that remained was the drain junction of the seven Q switches on iset3, 0.29 pA each at 85 C (the device's ibd in the operating point). Pairs of Q switches now share their iset3 drain, as they would be drawn, and each switch carries half the area and perimeter. bank_codes at fast_hot gives 0.387 % for the f0 ratios and 0.085 % for the Q ratios, against 0.554 % and 0.280 % before. The dump current of the off legs costs at most 0.9 uA at f = 63, q = 0.

With the steered legs bank_load gives 0.187 % and 0.041 % at typical and 0.129 % and 0.041 % at slow_cold (f0 and Q ratios), with the lowest iset pin at 0.546 V at slow_cold and the highest 0.395 V below vdd at fast_hot.

Runs: bank_load through signoff sim at the three corners, bank_codes at fast_hot, and a hand-run copy of the bank_load deck at f = 0, q = 0 printing each switch's drain current and junction currents.

The steered legs were taken out again. With them, and the old summers, 2 of the 30 Q-mismatch samples of q_mismatch fell back to a transient operating point, where the old bank solves all 30 (signoff sim of qmatch at typical on copies of commit af5d9f1). bank_load_q_ratio is pending again at 4.80 % at fast_hot.
