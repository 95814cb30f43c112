# bulk_bias: vcm follower phase margin

## 1. Cause

With a 2 pF Miller capacitor the vcm follower crossed unity loop gain at 95 kHz with 51 deg of phase margin into the 4.5 pF of CB inputs. By hand estimate the output pole (400 nA stage into the load) sits near 280 kHz and the right-half-plane zero near 640 kHz, which leaves too little margin.

## 2. Fix

The Miller capacitor went to 3 pF (58 deg). Enlarging the input pair to 20/4.5 for flicker noise dropped the margin to 56 deg, so the capacitor is now 3.5 pF. With the loads also enlarged to 2/8 for offset, the loop has 57 deg at typical and fast_hot and 59 deg at slow_cold, with unity gain near 55 kHz. The margin depends on the vcm load: 68 deg at 1 pF and 45 deg at 10 pF (typical), so added decoupling on vcm must stay near 5 pF or the capacitor must grow with it. The vbg loop has 57 deg to 63 deg with 5 pF of pair gates.

## 3. Run

A copy of the cell with each loop opened at its amplifier input (1 GH in the feedback wire, AC injected through 1 F) at the three corners and at 1 pF and 10 pF loads, and the current-step ringing in bias_block (10 % on vcm and 11 % on vbg at typical).
