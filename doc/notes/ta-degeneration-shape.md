# TA: gate-coupled parallel degeneration alone is expansive at the needed g

## 1. Cause

With two separate tails of It and two triode devices between the pair sources, gates on the inputs (the form of Kumngern, Khateb and Kulej, section 2.1, equation 6), the weak-inversion transfer is Iout = 4 k It sinh(z) / (1 + 2k + 2k cosh z), with z = vd / (n UT). Setting g to It / (5 n UT) needs k = 0.06, and the transfer is then sinh-like: the cubic term is positive and 1 % THD is reached at z = 0.6, about 20 mV. The optimum k = 0.5 cancels the cubic term but gives g = (2/3) It / (n UT) and reaches 1 % at z = 1.7, about 57 mV. Neither holds 100 mV peak.

## 2. Fix

A second pair of triode devices is placed in series between the sources (source_p to middle with its gate on tp, middle to source_n with its gate on tn). Its conductance falls with the signal while the parallel pair's rises, and both scale with the pair current, so g stays proportional to It. The ideal weak-inversion optimum (parallel W/L 0.09 and series W/L 0.375 of the pair) keeps THD below 1 % to z = 3.5 with g = 0.43 It / (n UT). On the kit devices the ratios settle at 0.12 and 0.56 (W/L 24 and 111 against 200 at L = 0.7 um).

The cell then gives the THD of the op current at 100 mV peak and 1 kHz in table 1.

| Corner | thd_pct | g_us |
|---|---|---|
| typical | 0.32 | 0.665 |
| slow_cold | 0.71 | 0.746 |
| fast_hot | 0.21 | 0.597 |

## 3. Run

The closed-form transfer was evaluated numerically over k for the first two paragraphs. Table 1 comes from ta_block through signoff sim at each corner.
