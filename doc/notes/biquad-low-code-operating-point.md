# Biquad at f = 0, q = 0: three mismatch samples have no operating point

## 1. Cause

At the lowest codes TA1 and TA2 run at 5.6 nA and TA3 at 0.23 nA. In the lowcode bench at typical, samples 2, 3 and 5 of the ten fixed-seed mismatch samples fail dynamic gmin, true gmin and source stepping, and ngspice falls back to a transient point (vcm near 1.37 V, lp near 0.48 V), which the post refuses. The other seven solve with dynamic gmin stepping. The results of the run on the current cells are given in the following table.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| node_offset_mv | 145.3 | fallback | fallback | 46.2 | fallback | 92.0 | 190.9 | 110.7 | 32.3 | 83.3 |

At DC the biquad loop closes through U1, which must turn a move of lp into a move of hp. The wells of U1 are not held at the mean of their inputs at DC, because the pseudo-resistors (near 1e17 Ohm) are weaker than the source-to-well junctions of the pair and gmin. In the solved points of sample 2 below, well A of U1 sits 27 mV under the common source S and moves by less than 1 mV while lp moves by 54 mV. The DC gain from lp to hp is therefore small, and lp is held mainly by the growing conduction of the pseudo-resistors as lp moves away from the well. Mismatch shifts this balance steeply.

Sample 2 was solved with its own draws scaled by the kit's mismatch_factor (same seed, so the same draws), stepping from a solved point. The node offsets from vcm are given in the following table.

| mismatch_factor | Start | a (mV) | lp (mV) | r (mV) | hp (mV) | notch (mV) | Result |
|---|---|---|---|---|---|---|---|
| 0.5 | fixture nodesets | +1 | -47 | -45 | -1 | -17 | dynamic gmin |
| 0.6 | 0.5 point as nodesets, Newton first | +1 | -101 | -53 | -1 | -36 | Newton |
| 0.62 | 0.6 point as nodesets, Newton first | | | | | | fallback |
| 0.7 | 0.6 point as nodesets, Newton first | | | | | | fallback |
| 0.8 | fixture nodesets | | | | | | fallback |
| 1.0 | fixture nodesets | | | | | | fallback |

lp doubles its offset for a tenth more mismatch while r moves by 8 mV, and the branch could not be followed past 0.6. Either it folds there, so that sample 2 has no DC point with lp inside its range, or it turns too steeply for Newton from the neighbouring point. These runs do not decide between the two.

With r held at a fixed voltage in a scratch copy, a DC sweep of r from 0.2 V to 1.6 V solved at every step, but a and lp landed on the rails (1.69 V or 0.43 V) and changed rail from one step to the next. With r fixed, the two integrators of sample 2 found no point inside their range. The first guess of that sweep (r at 0.9 V) still fell back to the transient point. Two sweeps with lp held instead, from 0.9 V down to 0.2 V and up to 1.6 V, started on a wrong bias state (vcm at 1.29 V). They reached the right vcm only 0.3 V or more from the start, with hp and r at the upper rail, so they gave no answer. TA3's limited sink current does not appear to be the cause. r stayed within 53 mV of vcm on the solved branch, and lp, not r, is the node that runs away.

## 2. Fix

None was found. Every bench-side start that was tried on sample 2 still fell back to the transient point. They are listed in the following table.

| Attempt | Result |
|---|---|
| every circuit node of the solved sample 1 as a nodeset (device-internal nodes excepted) | fallback |
| the settle pin held at vdd | solves at once with dynamic gmin, every filter node within 35 mV of vcm |
| released solve from the held point, every node as a nodeset, Newton first (optran 1 1 1) | Newton and gmin stepping fail, fallback |
| continuation in mismatch_factor from 0.6 | fallback at 0.62 (section 1) |

With noopiter the nodesets only seed the first gmin step, and a nodeset taken from a neighbouring point did not help. The only continuation step that converged (0.5 to 0.6) did so with the plain Newton pass turned back on. The bench was not changed. Static nodesets do not reach the failing samples, and a carried warm solve needs a second load of the circuit. A circuit change that gives the wells of U1 a defined DC level against their inputs would address the cause. That change moves every bench and corner and was not tried.

The row low_code_nodes stays a miss for samples 2, 3 and 5, and the seeds stay as they are.

## 3. Run

The lowcode bench ran through `signoff sim` at typical (ten samples, 5 minutes, one thread) on the extracted DDCC and TA. It gave the first table, with samples 2, 3 and 5 falling back. The other runs were hand runs of the saved deck of sample 2, or of sample 1 for its node voltages, in scratch copies with ngspice 45 and the hs compatibility mode. The configuration's options (gmin 1e-15, KLU, itl1 1000, noopiter) were kept in each run. The sources on r and lp existed only in those copies. Samples 3 and 5 were not run by hand. The three corners were not run, because nothing in the product changed.

These runs were made with the rewired summers, which were withdrawn afterwards (design note on the summer wells, section 3). With the old summers and bank, lowcode at typical loses sample 2 alone and the other nine give 33 mV to 239 mV, notch included.
