# LP noise at fast_hot: well-junction shot noise of U1 over the limit

## 1. Cause

At 85 C the two wells of U1 are held by their junctions, which carry pA. The shot noise of every source and drain junction in those wells, 2 q I coth(V / 2 n U_T) from the operating point, reaches lp through the well transimpedance, which goes as 1 / CB. With CB = 0.5 pF it gave about 173 uVrms a well, 245 uVrms for both, against 256 uVrms from .noise for the rest of the circuit (113 uVrms of that the shot noise of the two n-well diodes). The total of 354 uVrms missed the 300 uVrms limit.

## 2. Fix

CB is 1.0 pF. The noise bench at fast_hot, with CB changed in a copy of the first circuit, gave 261 uVrms (229 from .noise, 124 of shot noise). CB of 1.25 pF gave 245 uVrms but moved f0 by 4.1 % between Q 0.707 and 2 at slow_cold, against 3.3 % at 1.0 pF, because two CB load node r.

## 3. Run

`signoff sim signoff/biquad.toml noise --corner fast_hot` and `signoff sim signoff/biquad.toml qstep --corner slow_cold` in copies of commit 0972cb2 with CB of 0.5, 1.0 and 1.25 pF.
