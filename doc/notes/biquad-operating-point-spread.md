# Biquad operating point: the solve is slow and its answer depends on the solver path

## 1. What was seen

In the clean-clone run of ec8750e (extracted DDCC and TA) the whole of .ci/run took 59 minutes on 8 cores. The loop bench took 23 to 30 minutes a corner and passed its time limit at typical; noise, noise47 and bank_codes took 10 to 14 minutes each. Almost all of it is operating-point solving: every `op`, `ac`, `noise` and `tran` of a deck solves its own point again, and each solve needs 3,000 to 7,000 Newton iterations (dynamic or true gmin stepping), 20 to 70 s.

The power deck of that commit at typical, saved by `signoff sim` and solved again by hand with ngspice 45:

| solver settings | iterations | lp (V) |
|---|---|---|
| Sparse, itl1 = 1000 (the configuration's setting) | 4,061 | 0.896 |
| Sparse, itl1 = 1000, gminfactor = 3 | 5,967 | 0.897 |
| Sparse, noopiter | 6,813 | 0.111 |
| KLU, itl1 = 1000 | 3,404 | 0.904 |

With every node set by a nodeset to the values of the noopiter solve and itl1 = 300, plain Newton still did not converge, and ngspice went on to gmin stepping.

## 2. What it means

The same deck gives lp from 0.111 V to 0.904 V. Either the filter has more than one DC solution, or a node of very high impedance (the wells and the pull-up gates, 1e13 Ohm and more against gmin of 1e-15 S) stops where the convergence test is met and not at its solution. Both explain why mismatch samples and the f = 63 code at typical fall back to a transient point while the other corners solve.

The parse of the deck is not the cost: without the hs compatibility mode it took 57 s (the sky130 models copied for each of about 1,500 devices), with it 4 s, and signoff's runs use it.

The node voltages of the noopiter solve and the KLU solve, written out and compared node by node, show two different states, not one state stopped short. The KLU state draws 29 uA from the supply, with vcm at 0.900 V, vbg at 0.357 V and the iset pins at 1.02 V. The noopiter state draws 842 uA, with vcm at 1.440 V, vbg at 1.472 V, the bank's fsum mirror at 1.69 V, the iset pins at 1.72 V, the TA pull-up gates near 1.73 V and lp at 0.111 V. This is the state that the pending row bias_second_point describes, and it is a second DC solution of the circuit, with more current and not less.

## 3. Fix



None adopted yet. The circuit needs a start-up path that makes the high-current state impossible, and a start-up bench from a supply ramp at every corner that shows it, before the solver settings matter. KLU halves the time of a solve but gave yet another lp; it is not adopted until the spread is understood. The item stands in signoff/pending as op_solver_path, with the loop rows at typical that the slow solves leave without a figure.
