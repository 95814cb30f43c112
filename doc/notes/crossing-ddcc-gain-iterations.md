# DDCC gain bench at ff, -40 C, 1.95 V: the operating point falls back to a transient one

## 1. Cause

At the crossing ff, -40 C, 1.95 V (res and cap low), the ddcc_gain run at vydc = 0.8 V failed plain Newton within 1000 iterations, then dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point. The run still printed 0.204 % and the row was judged met, because the deck has no post that reads its log. On that point x sat at 1.014 V, 39 mV above vcm, where the four inputs at one level put it on vcm.

The DC path that closes the x loop runs through the cut-off pseudo-resistors of well B, which are near 1e17 Ohm at -40 C, so x is set by the open-loop gain on two almost floating wells. Three solves of the same point that did converge (a temperature sweep from 27 C, and plain Newton with 10000 and with 100000 iterations) put x at 1.024 V, 0.985 V and 1.006 V, with the wells within 20 uV of each other. The well DC at this temperature is the subject of the open items on the well DC rows.

## 2. Fix

The deck raises the DC iteration limit from 1000 to 10000 (option itl1 in its control section). Plain Newton then converges at all three input levels (0.5 V, 0.8 V, 1.1 V) with no stepping and no fallback. At ss, -40 C, 1.6 V the figure is the same to five digits with either limit (0.19659 % at 0.8 V).

Every run of the crossings table is now also read for "Transient op started" outside the warm-up stretch, with the rule of the biquad posts, so a block bench that falls back is shown as having no operating point.

## 3. Run

The saved ngspice deck of ddcc_gain at the crossing (signoff sim with --corner fast_hot --at temp=-40 --at vdd=1.95), run again by hand with itl1 of 1000, 10000 and 100000, with nodesets on the wells, s, d1, d2, gp, gr and x, with a 27 C solve before the -40 C one, and with a DC sweep of temperature from 27 C to -40 C in 1 C steps; then ddcc_gain at every crossing by `make crossings`.
