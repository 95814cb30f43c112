# Biquad operating point: the solve is slow and its answer depends on the solver path

## 1. What was seen

In the clean-clone run of ec8750e (extracted DDCC and TA) the whole of .ci/run took 59 minutes on 8 cores. The loop bench took 23 to 30 minutes a corner and passed its time limit at typical; noise, noise47 and bank_codes took 10 to 14 minutes each. Almost all of it is operating-point solving: every `op`, `ac`, `noise` and `tran` of a deck solves its own point again, and each solve needs 3,000 to 7,000 Newton iterations (dynamic or true gmin stepping), 20 to 70 s.

The power deck of that commit at typical, saved by `signoff sim` and solved again by hand with ngspice 45:

| solver settings | iterations | lp (V) |
|---|---|---|
| Sparse, itl1 = 1000 (the configuration's setting) | 4,061 | 0.896 |
| Sparse, itl1 = 1000, gminfactor = 3 | 5,967 | 0.897 |
| Sparse, noopiter (fell back to the transient point) | 6,813 | 0.111 |
| KLU, itl1 = 1000 | 3,404 | 0.904 |

With every node set by a nodeset to the values of the noopiter solve and itl1 = 300, plain Newton still did not converge, and ngspice went on to gmin stepping.

The parse of the deck is not the cost: without the hs compatibility mode it took 57 s (the sky130 models copied for each of about 1,500 devices), with it 4 s, and signoff's runs use it.

## 2. The 0.111 V solve is a start-up snapshot, not a second state

The node voltages of the noopiter solve and the KLU solve, compared node by node, differ everywhere in the bias: the KLU solve draws 29 uA from the supply, with vcm at 0.900 V, vbg at 0.357 V and the iset pins at 1.02 V; the noopiter solve draws 842 uA, with vcm at 1.440 V, vbg at 1.472 V, the bank's fsum mirror at 1.69 V, the iset pins at 1.72 V, the TA pull-up gates near 1.73 V and lp at 0.111 V. This was first read as a second DC state (the pending item bias_second_point).

It is not one. The log of the noopiter solve shows dynamic gmin, true gmin and source stepping all failing, and then ngspice's transient operating point, a 10 us transient from the first guess: the 0.111 V row is that transient's last point, a filter still powering up. A transient of the same deck, started with uic from those node voltages (device-internal nodes excepted), drew 93 uA 4 us after the start and was back at the working point 2 ms later: vcm 0.900 V, vbg 0.357 V, lp 0.902 V.

The start-up itself is now judged at every corner: the recovery bench (100 us supply ramp started with uic from the fixture's node guesses, settle held and released) prints the supply power and vcm's distance from half the supply 10 ms after the release, as the project rows startup_power and startup_vcm.

## 3. Fix

The biquad decks solve with KLU (`.option klu`) and a DC iteration limit of 1000. Plain Newton fails on every biquad deck at every corner, and the limit is also the limit of each gmin step. With the default limit of 100 KLU was fastest at the three corners (the dynamic gmin stepping finishes in 2,000 to 2,500 iterations, about 20 s), but it lost half of the mismatch samples and, in a run of resp, power and tune at the crossings, every deck at ff with high passives (27 C, 1.8 V), which Sparse with 1000 and KLU with 1000 both solve. Two decks set more in their own control sections: qmatch (itl1 = 3000), because under mismatch one sample needs it, and the noise decks go back to Sparse for the noise analysis, which the KLU solver of this ngspice does not have.

The warm-up solves are gone from the benches. Every analysis starts its operating point afresh (each log shows a full gmin stepping after a converged warm-up), so a warm-up seeded nothing and cost one solve a deck.

## 4. Runs

All through `signoff sim` at typical unless named otherwise, on the extracted DDCC and TA:

| deck | Sparse, itl1 = 1000 | KLU, itl1 = 1000 | KLU, default itl1 |
|---|---|---|---|
| power (two solves then), p_uw | 254 s, 52.488 uW | 105 s, 52.489 uW | 56 s, 52.489 uW |
| tune | f = 63 fell back | | 123 s, 0.534 and 29.7 kHz |
| loop | 1,368 s in the ec8750e run, fell back in the b2124e1 run | | 344 s, every solve converged |
| qmatch, 30 samples | 6 fell back | 1 fell back (sample 3), which solves with itl1 = 3000 | 17 fell back |
| lowcode, 10 samples | 2 fell back | 1 fell back (sample 2), with any setting tried | 5 fell back |

The noise deck at typical with KLU for its AC solves and Sparse for the noise analysis gave 198.31 uVrms of circuit noise, the same to five digits as the Sparse run of b2124e1, in 219 s against 429 s. The spec check of a whole `signoff run` of biquad.toml took 19.5 minutes on 8 cores with KLU and the default limit (the clean-clone run of 68473fb), and 23.9 minutes with KLU and 1000 (that of c8efff4, 27 minutes for the whole of .ci/run), against 37.5 minutes in the clean-clone run of b2124e1 with Sparse. Both KLU runs solved every qmatch sample (Q from 1.864 to 2.106) and lost lowcode sample 2.

The uic transient from the noopiter solve was a hand-run copy of the power deck of b2124e1 at typical. The recovery bench at the three corners gave 52.5 uW, 58.0 uW and 45.5 uW of supply power and vcm within 0.04 mV of half the supply (typical, fast_hot, slow_cold).

With KLU the plain Newton pass is only a cost: in the last full run it reached no biquad point (every log went on to dynamic gmin stepping), and in bank_codes it solved under a fifth of the 260 points. The decks now set noopiter, which starts every solve at dynamic gmin stepping. resp at typical gave the same figures to five digits in 22 s of CPU against 44 s, bank_codes at typical the same ratio errors (0.191 % and 0.038 %) in 78 s, and ddcc_gain at typical met its rows in 29 s.
