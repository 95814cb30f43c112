# Loop bench: with node a held, lp floats and U1's x loop resonates near 1 Hz

## 1. Cause

At typical, once the operating point solved (KLU, see "Biquad operating point: the solve is slow and its answer depends on the solver path"), the post refused U1's x loop: its return ratio was -36 deg at 10 Hz, the sweep's first point, and the sign test allows 30 deg. A sweep from 1 mHz showed why: the return ratio of U1's x loop passes through a resonance near 1 Hz (|T| near 4500, phase from +113 deg at 0.3 Hz to -155 deg at 1 Hz) and sits at +80 deg at 1 mHz. U2's and U3's x loops are flat there (647, within 1 deg from 0.3 Hz to 30 Hz).

The hold on node a opens the filter loop, so TA2, whose input is a, no longer sets lp: lp is left on C2 and the output resistance of TA2, a pole near 1 Hz. lp is U1's yn1 input, and U1's well couples back into it through CB, so U1's x loop gained a second loop through that floating node. The closed filter has no such node: there the filter loop holds lp.

## 2. Fix

lp is held as well (1 F to ground, like a), and both holds drop to 1 fF for the bias loops. At the x crossing near 800 kHz the 10 pF of C2 already puts lp at AC ground, so the hold changes the loads only below the band. The sweeps of the DDCC loops stay at 10 Hz and up: a sweep from 1 mHz, tried first, reached the pole and zero of the wells, which at slow_cold lift the phase of every x loop to +52 deg at 1 mHz (|T| 90 there, 309 from 0.1 Hz up), so the sign test would read the wells and not the loop.

## 3. Run

signoff sim of the loop bench at typical with KLU: first with the sweep from 10 Hz (x_u1 refused at -36 deg), then from 1 mHz (refused at +80 deg, the resonance above), then with lp held: pm_deg 58.6 deg (x_u1 at 824 kHz), pm_local_deg 53.7 deg (the vcm buffer at 299 kHz), x_u1 at 1 mHz 443 at +3 deg and at 10 Hz 649 at -0.3 deg. With lp held and the sweep from 1 mHz, fast_hot gave 54.9 deg and 50.2 deg, and a whole signoff run refused slow_cold at +52 deg (the wells); read from 10 Hz up, the same slow_cold tables give 61.0 deg for x_u1 at 879 kHz and every x loop starts at 0.0 deg.
