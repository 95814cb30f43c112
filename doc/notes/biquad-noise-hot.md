# LP noise at fast_hot: well-junction shot noise of U1 over the limit

## 1. Cause

At 85 C the two wells of U1 are held by their junctions, which carry pA. The shot noise of every source and drain junction in those wells, 2 q I coth(V / 2 n U_T) from the operating point, reaches lp through the well transimpedance. At fast_hot it gives about 172 uVrms a well, 243 uVrms for both, against 256 uVrms from .noise for the rest of the circuit. The total of 353 uVrms misses the 300 uVrms limit. At typical the shot term is 11 uVrms and the total is 207 uVrms.

## 2. Fix

None yet. The term falls with a larger CB (the transimpedance of a well scales as 1 / CB) or with less junction current in the wells (smaller pseudo-resistor junctions, or holding the wells nearer their input mean when hot). Either changes the DDCC input network, so the row stays in signoff/pending.

## 3. Run

The noise bench at typical, slow_cold and fast_hot through signoff sim, with the shot term printed per well.
